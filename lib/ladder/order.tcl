namespace eval ladder {}

if {[info commands ladder::parameters] eq ""} {
    source [file join [file dirname [info script]] arguments.tcl]
}

# ROW ORDER
# String row r lies at slot(r), counted from the bottom of the array, and
# runs right to left when it is mirrored. Tap k is the node below unit k.

proc ladder::order {{given {}}} {
    set defaults {ordering interleaved units 256 columns 16 gradient 0.01 straps 0}
    set p [ladder::parameters ladder::order $defaults $given]
    dict with p {}

    # checks
    set orderings {sequential serpentine interleaved}
    if {$ordering ni $orderings} {
        error "ladder::order: unknown ordering '$ordering', expected sequential, serpentine or interleaved"
    }
    foreach key {units columns} {
        set value [set $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "ladder::order: $key must be a positive integer, got '$value'"
        }
    }
    if {$units % $columns != 0} {
        error "ladder::order: units $units is not a whole number of rows of $columns"
    }
    set rows [expr {$units / $columns}]
    if {![ladder::number $gradient]} {
        error "ladder::order: gradient must be a number, got '$gradient'"
    }
    if {abs($gradient) >= 2} {
        error "ladder::order: gradient $gradient gives units of zero or negative value"
    }
    set strapValues [ladder::orderStraps $straps [expr {$rows - 1}]]

    # slots and mirroring
    set slots {}
    set mirrored {}
    for {set row 0} {$row < $rows} {incr row} {
        switch -- $ordering {
            sequential {
                lappend slots $row
                lappend mirrored 0
            }
            serpentine {
                lappend slots $row
                lappend mirrored [expr {$row % 2}]
            }
            interleaved {
                lappend slots [expr {$row % 2 ? $rows - 1 - $row / 2 : $row / 2}]
                lappend mirrored [expr {$row % 2}]
            }
        }
    }

    # column of each string position
    set positionColumns {}
    for {set position 0} {$position < $units} {incr position} {
        set column [expr {$position % $columns}]
        if {[lindex $mirrored [expr {$position / $columns}]]} {
            set column [expr {$columns - 1 - $column}]
        }
        lappend positionColumns $column
    }

    # row boundaries
    set boundaries {}
    for {set row 0} {$row < $rows - 1} {incr row} {
        set ends [expr {[lindex $mirrored $row] ? "left" : "right"}]
        set starts [expr {[lindex $mirrored $row+1] ? "right" : "left"}]
        set side [expr {$ends eq $starts ? $ends : "across"}]
        set span [expr {abs([lindex $slots $row+1] - [lindex $slots $row])}]
        lappend boundaries [dict create side $side span $span]
    }

    # unit values under each gradient
    set xValues {}
    set yValues {}
    for {set position 0} {$position < $units} {incr position} {
        set slot [lindex $slots [expr {$position / $columns}]]
        lappend xValues [ladder::orderUnit $gradient [lindex $positionColumns $position] $columns]
        lappend yValues [ladder::orderUnit $gradient $slot $rows]
    }

    # The strap is counted in the last unit of the row it leaves.
    for {set row 0} {$row < $rows - 1} {incr row} {
        set last [expr {($row + 1) * $columns - 1}]
        set strap [lindex $strapValues $row]
        lset xValues $last [expr {[lindex $xValues $last] + $strap}]
        lset yValues $last [expr {[lindex $yValues $last] + $strap}]
    }

    set residual [dict create x [ladder::orderResidual $xValues] y [ladder::orderResidual $yValues]]
    return [dict create slots $slots mirrored $mirrored columns $positionColumns \
                straps $boundaries residual $residual]
}

# Returns the ordering whose worse residual, in x or in y, is least. A tie
# keeps the ordering named first.
proc ladder::bestOrder {orderings {given {}}} {
    if {[catch {llength $orderings} count] || $count == 0} {
        error "ladder::bestOrder: orderings must name at least one ordering, got '$orderings'"
    }
    if {[catch {dict exists $given ordering} named] || $named} {
        error "ladder::bestOrder: parameters must be a dict without an ordering, got '$given'"
    }

    set best {}
    foreach ordering $orderings {
        set residual [dict get [ladder::order [dict replace $given ordering $ordering]] residual]
        set worse [expr {max([dict get $residual x], [dict get $residual y])}]
        if {$best eq "" || $worse < $bestWorse} {
            set best $ordering
            set bestWorse $worse
        }
    }
    return $best
}

# HELPERS

# Returns one strap value for each of the boundaries.
proc ladder::orderStraps {straps boundaries} {
    set message "ladder::order: straps must be one number or $boundaries numbers, none negative, got '$straps'"
    if {[catch {llength $straps} count] || ($count != 1 && $count != $boundaries)} {
        error $message
    }
    foreach value $straps {
        if {![ladder::number $value] || $value < 0} {
            error $message
        }
    }
    if {$count == 1} {
        return [lrepeat $boundaries [lindex $straps 0]]
    }
    return $straps
}

# Unit value at place 0 .. count-1 of a gradient that runs across the count.
proc ladder::orderUnit {gradient place count} {
    if {$count == 1} {
        return 1.0
    }
    return [expr {1.0 + $gradient * ($place - ($count - 1) / 2.0) / ($count - 1)}]
}

# Worst |INL| in LSB of taps 0 .. N-1, V(k) being the sum of units 0 .. k-1.
proc ladder::orderResidual {values} {
    set count [llength $values]
    if {$count < 2} {
        return 0.0
    }
    set taps {0.0}
    set sum 0.0
    foreach value [lrange $values 0 end-1] {
        set sum [expr {$sum + $value}]
        lappend taps $sum
    }
    set lsb [expr {$sum / ($count - 1)}]

    set worst 0.0
    set code 0
    foreach tap $taps {
        set worst [expr {max($worst, abs($tap / $lsb - $code))}]
        incr code
    }
    return $worst
}
