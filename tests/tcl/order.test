package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]
source [file join $root lib ladder order.tcl]

# HELPERS
proc residual {axis given} {
    return [dict get [ladder::order $given] residual $axis]
}

# Worst |INL| of a string, measured from the end-point line, written apart
# from ladder::order so that the two can be held to each other.
proc worstInl {values} {
    set last [expr {[llength $values] - 1}]
    set taps [list 0.0]
    foreach value [lrange $values 0 end-1] {
        lappend taps [expr {[lindex $taps end] + $value}]
    }
    set full [lindex $taps end]
    set worst 0.0
    for {set k 0} {$k <= $last} {incr k} {
        set deviation [expr {([lindex $taps $k] - $k * $full / $last) * $last / $full}]
        set worst [expr {max($worst, abs($deviation))}]
    }
    return $worst
}

# Unit values of 16 rows of 16 with a gradient in y, string row r at slot
# slots(r) and a strap after each row.
proc yUnits {slots gradient {strap 0.0}} {
    set values {}
    set row 0
    foreach slot $slots {
        set value [expr {1.0 + $gradient * ($slot - 7.5) / 15.0}]
        lappend values {*}[lrepeat 15 $value]
        lappend values [expr {$row < 15 ? $value + $strap : $value}]
        incr row
    }
    return $values
}

set interleavedSlots {0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8}

# DIRECTION
test order-direction-slots {interleaved places string row r at slot [0 15 1 14 ...](r)} -body {
    dict get [ladder::order] slots
} -result $interleavedSlots

test order-direction-residual {the chosen reading leaves 0.080 LSB in y, the opposite reading 0.193} -body {
    set opposite [lrepeat 16 {}]
    for {set slot 0} {$slot < 16} {incr slot} {
        lset opposite [lindex $interleavedSlots $slot] $slot
    }
    list [near [residual y {}] 0.07998] \
        [near [worstInl [yUnits $interleavedSlots 0.01]] 0.07998] \
        [near [worstInl [yUnits $opposite 0.01]] 0.1931]
} -result {ok ok ok}

# RESIDUALS
test order-residuals {each ordering leaves the reference residuals for a 1 % gradient} -body {
    set table {
        sequential  0.02118 0.33883
        serpentine  0.02588 0.33883
        interleaved 0.02588 0.07998
    }
    set found {}
    foreach {ordering x y} $table {
        lappend found [near [residual x [list ordering $ordering]] $x] \
            [near [residual y [list ordering $ordering]] $y]
    }
    set found
} -result {ok ok ok ok ok ok}

test order-residual-sequential-check {sequential agrees with the independent sum} -body {
    near [residual y {ordering sequential}] \
        [worstInl [yUnits {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0.01]] 1e-9
} -result ok

# COMPARISONS
test order-compare {interleaved leaves less in y than sequential, and sequential more than interleaved} -body {
    set interleaved [residual y {ordering interleaved}]
    set sequential [residual y {ordering sequential}]
    list [expr {$interleaved < $sequential}] [expr {$sequential > $interleaved}]
} -result {1 1}

test order-best {bestOrder picks interleaved whichever order the names come in} -body {
    list [ladder::bestOrder {sequential serpentine interleaved}] \
        [ladder::bestOrder {interleaved serpentine sequential}]
} -result {interleaved interleaved}

test order-best-tie {sequential and serpentine tie in y, and the first named is kept} -body {
    list [ladder::bestOrder {sequential serpentine}] [ladder::bestOrder {serpentine sequential}]
} -result {sequential serpentine}

test order-best-empty {an empty list of orderings is refused} -body {
    errorOf {ladder::bestOrder {}}
} -match glob -result "ladder::bestOrder: orderings must name at least one ordering*"

test order-best-ordering-key {an ordering among the shared parameters is refused} -body {
    errorOf {ladder::bestOrder {sequential} {ordering serpentine}}
} -match glob -result "ladder::bestOrder: parameters must be a dict without an ordering*"

# The tap at V(N-1) leaves out the top unit, so the two signs differ in
# the fifth decimal.
test order-gradient-sign {a gradient of -1 % leaves the residuals of +1 %} -body {
    set found {}
    foreach ordering {sequential serpentine interleaved} {
        foreach axis {x y} {
            lappend found [near [residual $axis [list ordering $ordering gradient -0.01]] \
                               [residual $axis [list ordering $ordering gradient 0.01]]]
        }
    }
    set found
} -result {ok ok ok ok ok ok}

# STRAPS
test order-straps-staircase {15 straps of 0.005 alone leave 15 x 15 straps over the full scale} -body {
    set strap 0.005
    set staircase [expr {15 * 15 * $strap / (255 + 15 * $strap)}]
    list [near [residual y {gradient 0 straps 0.005}] $staircase 1e-9] \
        [near [residual x {gradient 0 straps 0.005}] $staircase 1e-9] \
        [near $staircase 0.0044105 1e-7]
} -result {ok ok ok}

test order-straps-gradient {straps of 0.005 move the interleaved y residual by less than their staircase} -body {
    set plain [residual y {}]
    set rising [residual y {straps 0.005}]
    set falling [residual y {straps 0.005 gradient -0.01}]
    set staircase [expr {15 * 15 * 0.005 / (255 + 15 * 0.005)}]
    list [near $rising [worstInl [yUnits $interleavedSlots 0.01 0.005]] 1e-9] \
        [near $falling [worstInl [yUnits $interleavedSlots -0.01 0.005]] 1e-9] \
        [near $rising 0.079662 1e-6] [near $falling 0.080249 1e-6] \
        [expr {abs($rising - $plain) < $staircase && abs($falling - $plain) < $staircase}]
} -result {ok ok ok ok 1}

test order-straps-list {15 equal straps in a list match one strap for all} -body {
    near [residual y [list straps [lrepeat 15 0.005]]] [residual y {straps 0.005}] 1e-12
} -result ok

test order-straps-long {16 straps for 15 boundaries are refused} -body {
    errorOf {ladder::order [list straps [lrepeat 16 0.005]]}
} -match glob -result "ladder::order: straps must be one number or 15 numbers*"

test order-straps-short {14 straps for 15 boundaries are refused} -body {
    errorOf {ladder::order [list straps [lrepeat 14 0.005]]}
} -match glob -result "ladder::order: straps must be one number or 15 numbers*"

test order-straps-negative {a negative strap is refused} -body {
    errorOf {ladder::order {straps -0.005}}
} -match glob -result "ladder::order: straps must be * none negative, got '-0.005'"

# ERRORS
test order-unknown-ordering {an unknown ordering is named} -body {
    errorOf {ladder::order {ordering spiral}}
} -result "ladder::order: unknown ordering 'spiral', expected sequential, serpentine or interleaved"

test order-units-rows {250 units do not fill rows of 16} -body {
    errorOf {ladder::order {units 250}}
} -result "ladder::order: units 250 is not a whole number of rows of 16"

test order-units-text {a unit count that is not a number is refused} -body {
    errorOf {ladder::order {units many}}
} -result "ladder::order: units must be a positive integer, got 'many'"

test order-columns-zero {zero columns is refused} -body {
    errorOf {ladder::order {columns 0}}
} -result "ladder::order: columns must be a positive integer, got '0'"

test order-gradient-text {a gradient that is not a number is refused} -body {
    errorOf {ladder::order {gradient abc}}
} -result "ladder::order: gradient must be a number, got 'abc'"

test order-gradient-nan {NaN is not taken for a gradient} -body {
    errorOf {ladder::order {gradient NaN}}
} -result "ladder::order: gradient must be a number, got 'NaN'"

test order-gradient-large {a gradient of 2 would give a unit of zero} -body {
    errorOf {ladder::order {gradient 2}}
} -match glob -result "ladder::order: gradient 2 gives units of zero or negative value*"

test order-unknown-key {an unknown parameter is named} -body {
    errorOf {ladder::order {colums 16}}
} -result "ladder::order: unknown parameter 'colums'"

test order-odd-dict {parameters that are not pairs are refused} -body {
    errorOf {ladder::order {units}}
} -match glob -result "ladder::order: parameters must be a dict*"

# MIRRORING AND STRAP SIDES
test order-mirrored {interleaved runs odd string rows right to left} -body {
    set order [ladder::order]
    list [dict get $order mirrored] [lrange [dict get $order columns] 0 31]
} -result {{0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}}

test order-sides-interleaved {interleaved puts 8 straps on the right and 7 on the left} -body {
    set sides {right {} left {} across {}}
    foreach strap [dict get [ladder::order] straps] {
        dict lappend sides [dict get $strap side] [dict get $strap span]
    }
    set sides
} -result {right {15 13 11 9 7 5 3 1} left {14 12 10 8 6 4 2} across {}}

test order-sides-sequential {sequential crosses the array at each of its 15 boundaries} -body {
    set straps [dict get [ladder::order {ordering sequential}] straps]
    list [llength $straps] [lsort -unique $straps]
} -result {15 {{side across span 1}}}

test order-sides-serpentine {serpentine alternates right and left, one pitch each} -body {
    lrange [dict get [ladder::order {ordering serpentine}] straps] 0 1
} -result {{side right span 1} {side left span 1}}

cleanupTests
