set here [file dirname [file normalize [info script]]]

proc tap {k} {
    return [expr {$k == 0 ? "VREFL" : $k == 256 ? "VREFH" : "T$k"}]
}

set lines {}
lappend lines "* ladder256: 16 rows of 16 units from VREFL to VREFH, a dummy at each row end and a dummy row above and below"
lappend lines "* Written by netlist/ladder256.tcl (tclsh netlist/ladder256.tcl); edit the script, not this file."
lappend lines "* The layout's row order and mirroring move units only, so the string is in plain order here."
lappend lines ""
lappend lines ".include seg16.spice"
lappend lines ""
set ports {VREFH VREFL VSS}
for {set k 1} {$k < 256} {incr k} {
    lappend ports T$k
}
set header ".subckt ladder256"
set line $header
foreach port $ports {
    if {[string length "$line $port"] > 100} {
        lappend lines $line
        set line "+"
    }
    append line " $port"
}
lappend lines $line

# ROWS
for {set row 0} {$row < 16} {incr row} {
    set nodes {}
    for {set k [expr {16 * $row}]} {$k <= 16 * $row + 16} {incr k} {
        lappend nodes [tap $k]
    }
    lappend lines "Xrow_$row [join $nodes] VSS seg16"
}

# DUMMIES
lappend lines "* dummies"
for {set slot 0} {$slot < 16} {incr slot} {
    lappend lines "Xdummy_left_$slot VSS res_dummy" "Xdummy_right_$slot VSS res_dummy"
}
for {set column 0} {$column < 18} {incr column} {
    lappend lines "Xdummy_bottom_$column VSS res_dummy" "Xdummy_top_$column VSS res_dummy"
}
lappend lines ".ends ladder256"

set channel [open [file join $here ladder256.spice] w]
puts $channel [join $lines \n]
close $channel
