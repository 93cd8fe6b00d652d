set here [file dirname [file normalize [info script]]]

# Levels 4 to 7 of the tree as the switch study chose them (doc/study/choice.json).
set leaves {mux2_sorted mux2_sorted mux2_sorted_lp25 mux2_sorted_half}

set lines {}
lappend lines "* global16: the global 16:1 tree of sorted pairs, levels 4 to 7 of rstring8"
lappend lines "* Written by netlist/global16.tcl (tclsh netlist/global16.tcl); edit the script, not this file."
lappend lines "* Each pair's nfets sit in its own p-well hole on A0 and its pfets in its own n-well on A1."
lappend lines ""
lappend lines ".include ../leaf/leaf.spice"
lappend lines ""
set ports {}
for {set tree 0} {$tree < 16} {incr tree} {
    lappend ports Y$tree
}
lappend ports OUT
for {set level 4} {$level < 8} {incr level} {
    lappend ports S$level S${level}_B
}
lappend lines ".subckt global16 [join $ports] VDD VSS"

# PAIRS
# Inner nets are named by the tree's own levels, n0_0 being a level 4 output.
for {set level 0} {$level < 4} {incr level} {
    for {set pair 0} {$pair < (8 >> $level)} {incr pair} {
        if {$level == 0} {
            set inputs [list Y[expr {2 * $pair}] Y[expr {2 * $pair + 1}]]
        } else {
            set below [expr {$level - 1}]
            set inputs [list n${below}_[expr {2 * $pair}] n${below}_[expr {2 * $pair + 1}]]
        }
        set output [expr {$level == 3 ? "OUT" : "n${level}_$pair"}]
        set select S[expr {$level + 4}]
        lappend lines "Xl${level}_$pair [join $inputs] $output $select ${select}_B VDD VSS [lindex $leaves $level]"
    }
}
lappend lines ".ends global16"

set channel [open [file join $here global16.spice] w]
puts $channel [join $lines \n]
close $channel
