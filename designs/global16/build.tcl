set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ladder

# Levels 4 to 7 as the switch study chose them (doc/study/choice.json).
ladder::build global16 [file join $root build mag] {
    ladder::setLeafPath [list [file join $root leaf]]
    set inputs {}
    for {set tree 0} {$tree < 16} {incr tree} {
        lappend inputs Y$tree
    }
    set tree [ladder::tree [list depth 4 inputs $inputs output OUT \
        selects {{S4 S4_B} {S5 S5_B} {S6 S6_B} {S7 S7_B}} \
        levels {{mux2_sorted 1} {mux2_sorted 1} {mux2_sorted_lp25 1} {mux2_sorted_half 1}}]]
    lassign [dict get $tree bbox] x0 y0 x1 y1
    set scale [cif scale out]
    puts [format "global16: %.2f um x %.2f um, %d of %d metal 2 tracks" \
        [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}] [dict get $tree tracks] [dict get $tree available]]
    lassign [dict get $tree deep] wx0 wy0 wx1 wy1
    puts [format "global16: deep n-well %.2f um x %.2f um" [expr {($wx1 - $wx0) * $scale}] [expr {($wy1 - $wy0) * $scale}]]
    ladder::pins [dict get $tree pins]
}
exit 0
