package provide ladder 0.1

# Nothing is exported, because ladder::array would shadow Tcl's own array.
namespace eval ladder {
    variable leafPath {}
}

# SETUP

proc ladder::setLeafPath {folders} {
    variable leafPath
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "ladder: leaf folder '$folder' does not exist"
        }
    }
    set leafPath [lmap folder $folders {file normalize $folder}]
    foreach folder $leafPath {
        path search +$folder
    }
}

# Creates the top cell that the other procedures draw into.
proc ladder::begin {name} {
    variable top
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "ladder::begin: bad cell name '$name'"
    }
    units internal
    snap internal
    cellname create $name
    load $name -silent
    set top $name
    variable instances [dict create]
}

# Returns the abutment box and port boxes of a leaf, loading it once. A leaf
# that is missing stops the caller, because Magic would make an empty cell.
proc ladder::leaf {name} {
    variable leafPath
    variable leafBox
    variable top
    if {[info exists leafBox($name)]} {
        return $leafBox($name)
    }
    if {![info exists top]} {
        error "ladder: no top cell, call ladder::begin first"
    }
    set found ""
    foreach folder $leafPath {
        if {[file exists [file join $folder $name.mag]]} {
            set found [file join $folder $name.mag]
            break
        }
    }
    if {$found eq ""} {
        error "ladder: leaf '$name' not found in [list $leafPath]"
    }

    # Port names come from the file, because Magic's port command needs a window.
    set channel [open $found]
    set text [read $channel]
    close $channel
    set names [regexp -all -inline -line {^rlabel \S+ (?:-?\d+ ){5}(\S+)\n(?=port )} $text]

    load $name -silent
    set bbox [property FIXED_BBOX]
    set labels {}
    foreach {match label} $names {
        box values 0 0 0 0
        findlabel $label
        dict set labels $label [box values]
    }
    load $top -silent
    select clear
    if {![ladder::integers $bbox 4]} {
        error "ladder: leaf '$name' has no FIXED_BBOX abutment box"
    }
    set leafBox($name) [dict create bbox $bbox labels $labels]
    return $leafBox($name)
}

# Merges the caller's parameters over the defaults and refuses unknown keys.
proc ladder::parameters {procName defaults given} {
    if {[llength $given] % 2 != 0} {
        error "$procName: parameters must be a dict of key value pairs, got '$given'"
    }
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            error "$procName: unknown parameter '$key'"
        }
    }
    return [dict merge $defaults $given]
}

proc ladder::integers {values count} {
    if {[catch {llength $values} length] || $length != $count} {
        return 0
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

proc ladder::requireCount {procName key value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$procName: $key must be a positive integer, got '$value'"
    }
}

# ORIENTATIONS
# Magic's names and the matrix (a b c d) that maps child (x, y) to
# (a x + b y, c x + d y) in the parent.

proc ladder::matrix {orient} {
    switch -- $orient {
        0    {return {1 0 0 1}}
        v    {return {1 0 0 -1}}
        h    {return {-1 0 0 1}}
        180  {return {-1 0 0 -1}}
        90   {return {0 1 -1 0}}
        270  {return {0 -1 1 0}}
        default {error "ladder: unknown orientation '$orient'"}
    }
}

proc ladder::mapBox {orient box dx dy} {
    lassign [ladder::matrix $orient] a b c d
    lassign $box x0 y0 x1 y1
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $dx}]
        lappend ys [expr {$c * $x + $d * $y + $dy}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Places a leaf so that its abutment box, after orientation, has its
# lower-left corner at (x, y). Returns the placed box and its port boxes.
proc ladder::place {leafName orient x y instance} {
    variable instances
    variable top
    set info [ladder::leaf $leafName]
    if {[dict exists $instances $instance]} {
        error "ladder: instance name '$instance' is already used in cell '$top'"
    }
    dict set instances $instance $leafName
    set mapped [ladder::mapBox $orient [dict get $info bbox] 0 0]
    set dx [expr {$x - [lindex $mapped 0]}]
    set dy [expr {$y - [lindex $mapped 1]}]
    select clear
    box values $dx $dy $dx $dy
    getcell $leafName $orient child 0 0 parent $dx $dy
    identify $instance
    select clear
    set ports {}
    dict for {label labelBox} [dict get $info labels] {
        dict set ports $label [ladder::mapBox $orient $labelBox $dx $dy]
    }
    return [dict create bbox [ladder::mapBox $orient [dict get $info bbox] $dx $dy] ports $ports]
}

# ARRAY
# String position k sits in row k / columns at column k % columns, rows
# running left to right. Odd columns are turned upside down, so each
# unit's B jumper meets the next unit's A jumper at their shared edge.

proc ladder::array {{given {}}} {
    set defaults {
        rows 1 columns 16 slots {} unit res_unit dummy res_dummy
        origin {0 0} prefix {}
    }
    set p [ladder::parameters ladder::array $defaults $given]
    dict with p {}
    ladder::requireCount ladder::array rows $rows
    ladder::requireCount ladder::array columns $columns
    if {$slots eq ""} {
        for {set row 0} {$row < $rows} {incr row} {lappend slots $row}
    }
    if {[catch {lsort -integer -unique $slots} sorted] || $sorted ne [ladder::range $rows] \
            || [llength $slots] != $rows} {
        error "ladder::array: slots must place each of the $rows rows once, got '$slots'"
    }
    if {![ladder::integers $origin 2]} {
        error "ladder::array: origin must be two integers, got '$origin'"
    }

    lassign [dict get [ladder::leaf $unit] bbox] ux0 uy0 ux1 uy1
    lassign [dict get [ladder::leaf $dummy] bbox] dx0 dy0 dx1 dy1
    set pitchX [expr {$ux1 - $ux0}]
    set pitchY [expr {$uy1 - $uy0}]
    if {$dx1 - $dx0 != $pitchX || $dy1 - $dy0 != $pitchY} {
        error "ladder::array: dummy '$dummy' and unit '$unit' differ in outline"
    }
    lassign $origin x0 y0

    # dummy rows and row-end dummies
    for {set column 0} {$column < $columns + 2} {incr column} {
        set x [expr {$x0 + $column * $pitchX}]
        ladder::place $dummy 0 $x $y0 ${prefix}dummy_bottom_$column
        ladder::place $dummy 0 $x [expr {$y0 + ($rows + 1) * $pitchY}] ${prefix}dummy_top_$column
    }
    for {set slot 0} {$slot < $rows} {incr slot} {
        set y [expr {$y0 + ($slot + 1) * $pitchY}]
        ladder::place $dummy 0 $x0 $y ${prefix}dummy_left_$slot
        ladder::place $dummy 0 [expr {$x0 + ($columns + 1) * $pitchX}] $y ${prefix}dummy_right_$slot
    }

    # units
    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + ([lindex $slots $row] + 1) * $pitchY}]
        for {set column 0} {$column < $columns} {incr column} {
            set position [expr {$row * $columns + $column}]
            set orient [expr {$column % 2 ? "v" : "0"}]
            set x [expr {$x0 + ($column + 1) * $pitchX}]
            lappend units [ladder::place $unit $orient $x $y ${prefix}unit_$position]
        }
    }

    set bbox [list $x0 $y0 [expr {$x0 + ($columns + 2) * $pitchX}] \
                  [expr {$y0 + ($rows + 2) * $pitchY}]]
    return [dict create bbox $bbox units $units pitch [list $pitchX $pitchY]]
}

proc ladder::range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {lappend values $i}
    return $values
}

# RING
# Segments run along each side with their lip towards the box. The box is
# grown to a whole number of segments, so the ring never cuts into it.

proc ladder::ring {{given {}}} {
    set defaults {box {} segment ring_seg corner ring_corner prefix {}}
    set p [ladder::parameters ladder::ring $defaults $given]
    dict with p {}
    if {![ladder::integers $box 4]} {
        error "ladder::ring: box must be four integers, got '$box'"
    }
    lassign $box bx0 by0 bx1 by1
    if {$bx1 <= $bx0 || $by1 <= $by0} {
        error "ladder::ring: box '$box' is empty"
    }
    lassign [dict get [ladder::leaf $segment] bbox] sx0 sy0 sx1 sy1
    lassign [dict get [ladder::leaf $corner] bbox] cx0 cy0 cx1 cy1
    set length [expr {$sx1 - $sx0}]
    set depth [expr {$sy1 - $sy0}]
    if {$cx1 - $cx0 != $depth || $cy1 - $cy0 != $depth} {
        error "ladder::ring: corner '$corner' is not a square of the segment depth $depth"
    }

    set countX [expr {($bx1 - $bx0 + $length - 1) / $length}]
    set countY [expr {($by1 - $by0 + $length - 1) / $length}]
    set x0 [expr {$bx0 - (($countX * $length - ($bx1 - $bx0)) / 2)}]
    set y0 [expr {$by0 - (($countY * $length - ($by1 - $by0)) / 2)}]
    set x1 [expr {$x0 + $countX * $length}]
    set y1 [expr {$y0 + $countY * $length}]

    ladder::place $corner 0 [expr {$x0 - $depth}] [expr {$y0 - $depth}] ${prefix}ring_corner_sw
    ladder::place $corner h $x1 [expr {$y0 - $depth}] ${prefix}ring_corner_se
    ladder::place $corner v [expr {$x0 - $depth}] $y1 ${prefix}ring_corner_nw
    ladder::place $corner 180 $x1 $y1 ${prefix}ring_corner_ne
    for {set i 0} {$i < $countX} {incr i} {
        set x [expr {$x0 + $i * $length}]
        ladder::place $segment 0 $x [expr {$y0 - $depth}] ${prefix}ring_south_$i
        ladder::place $segment v $x $y1 ${prefix}ring_north_$i
    }
    for {set i 0} {$i < $countY} {incr i} {
        set y [expr {$y0 + $i * $length}]
        ladder::place $segment 90 [expr {$x0 - $depth}] $y ${prefix}ring_west_$i
        ladder::place $segment 270 $x1 $y ${prefix}ring_east_$i
    }

    # The box is rarely a whole number of segments, so metal 1 fills the gap
    # between the lip and the box. Without it the dummy bars that end on the
    # box edge float.
    foreach {fx0 fy0 fx1 fy1} [list $x0 $y0 $x1 $by0  $x0 $by1 $x1 $y1 \
                                   $x0 $by0 $bx0 $by1  $bx1 $by0 $x1 $by1] {
        if {$fx1 > $fx0 && $fy1 > $fy0} {
            box values $fx0 $fy0 $fx1 $fy1
            paint metal1
        }
    }
    select clear

    set outer [list [expr {$x0 - $depth}] [expr {$y0 - $depth}] \
                   [expr {$x1 + $depth}] [expr {$y1 + $depth}]]
    set south [list $x0 [expr {$y0 - $depth}] $x1 $y0]
    return [dict create bbox $outer inner [list $x0 $y0 $x1 $y1] south $south]
}

# PINS
# Labels each port on metal in the edit cell, in the order given, as
# name {layer x0 y0 x1 y1} pairs.

proc ladder::pins {{given {}}} {
    if {[llength $given] % 2 != 0 || [llength $given] == 0} {
        error "ladder::pins: pins must be name {layer x0 y0 x1 y1} pairs, got '$given'"
    }
    set layers {li metal1 metal2 metal3 metal4 metal5}
    dict for {name shape} $given {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "ladder::pins: bad pin name '$name'"
        }
        lassign $shape layer x0 y0 x1 y1
        if {[llength $shape] != 5 || ![ladder::integers [lrange $shape 1 end] 4]} {
            error "ladder::pins: pin '$name' needs a layer and four integers, got '$shape'"
        }
        if {$layer ni $layers} {
            error "ladder::pins: pin '$name' is on '$layer', which is not a metal layer"
        }
    }
    set index 1
    dict for {name shape} $given {
        lassign $shape layer x0 y0 x1 y1
        box values $x0 $y0 $x1 $y1
        label $name c $layer
        port make $index
        incr index
    }
    select clear
}

# OUTPUT
# Saves the top cell under a staging folder first, so that a build that
# stops half way never leaves a layout in the output folder.

proc ladder::write {folder} {
    variable top
    if {![info exists top]} {
        error "ladder::write: no top cell, call ladder::begin first"
    }
    set stage [file join $folder .partial-$top]
    file delete -force $stage
    file mkdir $stage
    select top cell
    save [file join $stage $top]
    select clear
    file rename -force [file join $stage $top.mag] [file join $folder $top.mag]
    file delete -force $stage
    return [file join $folder $top.mag]
}
