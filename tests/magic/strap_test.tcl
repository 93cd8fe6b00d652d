set ::argv {}
package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]
beginLadder strap_test

set scratch [scratchFolder strap-test]

proc internal {um} {
    return [expr {round($um / [cif scale out])}]
}

# Four string rows of two units in the interleaved order, as ladder256
# uses it, at slots {0 3 1 2} with rows 1 and 3 mirrored.
set order [ladder::order {ordering interleaved units 8 columns 2}]

proc interleavedArray {origin prefix} {
    return [ladder::array [list rows 4 columns 2 origin $origin prefix $prefix \
        slots [dict get $::order slots] mirrored [dict get $::order mirrored]]]
}

set probe [interleavedArray {0 0} probe_]
set probeClear [dict get $probe bbox]
set space [internal 0.5]

# STRAP ARGUMENTS
test strap-array {an array that is not ladder::array's result is refused} -body {
    errorOf {ladder::strap {array {rows 4 columns 2} clear {0 0 100 100} sheet 0.047}}
} -match glob -result "*array must be the result of ladder::array, got 'rows 4 columns 2'*"

test strap-clear-short {a clear box of three numbers is refused} -body {
    errorOf {ladder::strap [list array $probe clear {0 0 100} sheet 0.047]}
} -match glob -result "*clear must be four integers, got '0 0 100'*"

test strap-sheet-missing {a strap without a sheet resistance is refused} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear]}
} -match glob -result "*sheet must be a positive number, got ''*"

test strap-sheet-zero {a sheet resistance of zero is refused} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear sheet 0]}
} -match glob -result "*sheet must be a positive number, got '0'*"

test strap-sheet-text {a sheet resistance that is not a number is refused} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear sheet low]}
} -match glob -result "*sheet must be a positive number, got 'low'*"

test strap-resistance-negative {a negative strap resistance is refused} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear sheet 0.047 resistance -1]}
} -match glob -result "*resistance must be a positive number, got '-1'*"

# Tcl reads NaN as a double, and NaN <= 0 is false.
test strap-resistance-nan {a strap resistance of NaN is refused by name} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear sheet 0.047 resistance NaN]}
} -match glob -result "*resistance must be a positive number, got 'NaN'*"

test strap-layer-poly {a strap on poly is refused} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear sheet 0.047 layer poly]}
} -match glob -result "*layer 'poly' is not a metal with a via below it*"

test strap-layer-metal1 {a strap on metal1, which has no via below, is refused} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear sheet 0.047 layer metal1]}
} -match glob -result "*layer 'metal1' is not a metal with a via below it*"

test strap-cross-same {a crossing layer equal to the strap layer is refused} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear sheet 0.047 layer metal3 cross metal3]}
} -match glob -result "*cross 'metal3' must be another metal with a via below it*"

test strap-ends-one {ends that name only one pin are refused} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear sheet 0.047 ends VREFL]}
} -match glob -result "*ends must name the bottom and the top of the string, got 'VREFL'*"

test strap-unknown-key {an unknown parameter is named} -body {
    errorOf {ladder::strap [list array $probe clear $probeClear sheet 0.047 resistence 1.0]}
} -match glob -result "*unknown parameter 'resistence'*"

# RAIL ARGUMENTS
test rail-boxes-empty {a rail without boxes is refused} -body {
    errorOf {ladder::rail {boxes {}}}
} -match glob -result "*boxes must list at least one box*"

test rail-box-short {a box of three numbers is refused} -body {
    errorOf {ladder::rail {boxes {{0 0 100}}}}
} -match glob -result "*each box must be four integers, got '0 0 100'*"

test rail-box-empty {a box with its corners swapped is refused} -body {
    errorOf {ladder::rail {boxes {{100 100 0 0}}}}
} -match glob -result "*box '100 100 0 0' is empty*"

test rail-layer-poly {a rail on poly is refused} -body {
    errorOf {ladder::rail {boxes {{0 0 100 100}} layer poly}}
} -match glob -result "*layer 'poly' is not a metal with a via below it*"

test rail-tie {a tie other than 0 or 1 is refused} -body {
    errorOf {ladder::rail {boxes {{0 0 100 100}} tie 2}}
} -match glob -result "*tie must be 0 or 1, got '2'*"

test rail-inset-negative {a negative via inset is refused} -body {
    errorOf {ladder::rail {boxes {{0 0 100 100}} inset -1}}
} -match glob -result "*inset must be a number of um, got '-1'*"

test rail-inset-nan {a via inset of NaN is refused by name} -body {
    errorOf {ladder::rail {boxes {{0 -20000 100 -19900}} inset NaN}}
} -match glob -result "*inset must be a number of um, got 'NaN'*"

test rail-unknown-key {an unknown parameter is named} -body {
    errorOf {ladder::rail {boxes {{0 0 100 100}} layers metal2}}
} -match glob -result "*unknown parameter 'layers'*"

# SHEET RESISTANCE
test sheet-poly {a layer that is not a metal is refused} -body {
    errorOf {ladder::sheet poly}
} -match glob -result "*'poly' is not a metal layer*"

test sheet-metals {metal3 and metal2 read the typical extraction style} -body {
    list [ladder::sheet metal3] [ladder::sheet metal2]
} -result {0.047 0.125}

# STRAP LAYOUT
test strap-interleaved {straps of the interleaved array stay outside the ring, apart and wide enough} -body {
    set array [interleavedArray {100000 0} inter_]
    set ring [ladder::ring [list box [dict get $array bbox] prefix inter_]]
    set sheet [ladder::sheet metal3]
    set resistance 1.0
    set result [ladder::strap [list array $array clear [dict get $ring bbox] \
        sheet $sheet resistance $resistance spacing 0.5]]
    set straps [dict get $result straps]
    lassign [dict get $ring bbox] cx0 cy0 cx1 cy1

    # track outside the clear box
    set inside {}
    foreach strap $straps {
        lassign [dict get $strap box] x0 y0 x1 y1
        if {$x1 > $cx0 && $x0 < $cx1} {
            lappend inside [dict get $strap row]
        }
    }

    # tracks on one side apart
    set close {}
    foreach first $straps {
        foreach second $straps {
            if {[dict get $first row] >= [dict get $second row]
                    || [dict get $first side] ne [dict get $second side]} continue
            lassign [dict get $first box] ax0 ay0 ax1 ay1
            lassign [dict get $second box] bx0 by0 bx1 by1
            set apart [expr {max($bx0 - $ax1, $ax0 - $bx1, $by0 - $ay1, $ay0 - $by1)}]
            if {$apart < $space} {
                lappend close [list [dict get $first row] [dict get $second row] $apart]
            }
        }
    }

    # width against the row ends the strap joins
    set narrow {}
    set units [dict get $array units]
    foreach strap $straps {
        set row [dict get $strap row]
        set leaving [lindex [dict get [lindex $units [expr {2 * $row + 1}]] bbox] 1]
        set entering [lindex [dict get [lindex $units [expr {2 * $row + 2}]] bbox] 1]
        set needed [expr {$sheet * abs($entering - $leaving) / $resistance}]
        lassign [dict get $strap box] x0 y0 x1 y1
        if {$x1 - $x0 < $needed - 1} {
            lappend narrow [list $row [expr {$x1 - $x0}] $needed]
        }
    }
    list [llength $straps] $inside $close $narrow
} -result {3 {} {} {}}

test strap-sequential {an array without mirrored rows asks for every other row mirrored} -body {
    set array [ladder::array {rows 2 columns 2 origin {200000 0} prefix sequential_}]
    errorOf {ladder::strap [list array $array clear [dict get $array bbox] sheet 0.047]}
} -match glob -result "*mirror every other row*"

proc longestWidth {straps} {
    set longest [lindex [lsort -integer -decreasing -index 1 [lmap strap $straps {
        list [dict get $strap box] [dict get $strap length]
    }]] 0 0]
    return [expr {[lindex $longest 2] - [lindex $longest 0]}]
}

test strap-resistance-halved {half the strap resistance doubles the longest strap's width} -body {
    set sheet [ladder::sheet metal3]
    set array [interleavedArray {300000 0} full_]
    set full [ladder::strap [list array $array clear [dict get $array bbox] sheet $sheet resistance 1.0]]
    set array [interleavedArray {400000 0} half_]
    set half [ladder::strap [list array $array clear [dict get $array bbox] sheet $sheet resistance 0.5]]
    set narrow [longestWidth [dict get $full straps]]
    set wide [longestWidth [dict get $half straps]]
    list [expr {$narrow > [internal 0.5]}] [expr {abs($wide - 2 * $narrow) <= 1}]
} -result {1 1}

# Straps at slots 0-2 and 1-3 on one side cross, so no track is free for
# the second. The case runs in its own Magic under a timeout, so that a
# search that never ends fails instead of stopping the suite.
test strap-crossing {straps that cross on one side are refused, not searched for ever} -body {
    set script [makeFile [string map [list @ROOT@ $root] {
        lappend auto_path [file join @ROOT@ lib]
        package require ladder
        ladder::setLeafPath [list [file join @ROOT@ leaf]]
        ladder::begin crossing
        set array [ladder::array {rows 4 columns 2 slots {0 2 1 3} mirrored {0 1 0 1}}]
        if {[catch {ladder::strap [list array $array clear [dict get $array bbox] sheet 0.047]} message]} {
            puts "crossing: $message"
            exit 1
        }
        exit 0
    }] crossing.tcl]
    set status [catch {
        exec timeout 60 magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1
    } output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    list $code [string match "*crossing: ladder::strap: *" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
exit
