set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ladder

# One sorted pair in its own deep n-well, as the global tree draws it, so
# that the gate tables can be run on the extracted leaf. Magic takes no
# script arguments, so the leaf comes from PAIR_LEAF.
set leaves {mux2_sorted mux2_sorted_lp25 mux2_sorted_half}
set leaf [expr {[info exists ::env(PAIR_LEAF)] ? $::env(PAIR_LEAF) : ""}]
if {$leaf ni $leaves} {
    puts stderr "pair: PAIR_LEAF must be one of [join $leaves {, }], got '$leaf'"
    exit 1
}

ladder::build pair_$leaf [file join $root build mag] {
    ladder::setLeafPath [list [file join $root leaf]]
    set tree [ladder::tree [list depth 1 inputs {A0 A1} selects {{S S_B}} levels [list [list $leaf 1]]]]
    lassign [dict get $tree bbox] x0 y0 x1 y1
    set scale [cif scale out]
    puts [format "pair_%s: %.2f um x %.2f um" $leaf [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}]]
    ladder::pins [dict get $tree pins]
}
exit 0
