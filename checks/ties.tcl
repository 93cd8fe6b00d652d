proc fail {message} {
    puts stderr "ties: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh checks/ties.tcl NETLIST UNITS DUMMIES"
}
lassign $argv netlist units dummies
if {![string is integer -strict $units] || $units < 1} {
    fail "UNITS must be a positive integer, got '$units'"
}
if {![string is integer -strict $dummies] || $dummies < 0} {
    fail "DUMMIES must be a whole number, got '$dummies'"
}
if {[catch {open $netlist} channel]} {
    fail "cannot read $netlist"
}
set text [string map {"\n+" " "} [read $channel]]
close $channel

# DEVICES
set dummyCount 0
set pairs {}
set devices 0
foreach line [split $text \n] {
    if {![regexp -nocase {^x} $line]} continue
    if {![regexp {^(\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__res_high_po\S*) l=\S+$} $line \
            -> name head tail substrate model]} {
        fail "unreadable device line in $netlist: $line"
    }
    incr devices
    if {$substrate ne "VSS"} {
        fail "$name has its substrate on $substrate, not VSS"
    }
    if {$head eq "VSS" && $tail eq "VSS"} {
        incr dummyCount
    } elseif {$head eq "VSS" || $tail eq "VSS"} {
        fail "$name has one head on VSS ($head, $tail)"
    } else {
        lappend pairs [lsort [list $head $tail]]
    }
}
if {$devices == 0} {
    fail "no res_high_po device in $netlist"
}

# STRING ORDER
set expected {}
for {set k 0} {$k < $units} {incr k} {
    set bottom [expr {$k == 0 ? "VREFL" : "T$k"}]
    set top [expr {$k == $units - 1 ? "VREFH" : "T[expr {$k + 1}]"}]
    lappend expected [lsort [list $bottom $top]]
}
foreach pair $expected {
    if {$pair ni $pairs} {
        fail "no unit between [join $pair { and }]"
    }
}
if {[llength $pairs] != $units} {
    fail "[llength $pairs] units found, $units expected (a dummy with a floating head counts as a unit)"
}
if {$dummyCount != $dummies} {
    fail "$dummyCount dummies have both heads on VSS, $dummies expected"
}
puts "ties: $units units in one string from VREFL to VREFH, $dummyCount dummies on VSS"
