set leafDir [file dirname [file normalize [info script]]]
source [file join [file dirname $leafDir] sizing unit.tcl]

units internal
snap internal

# SPACINGS (um)
set gapX 0.48           ;# resistor body to body across a row, the kit generator's own
set gapY 0.52           ;# head to head between rows
set barWidth 0.50       ;# dummy's tie bar
set ringDepth 0.34      ;# ptap stripe
set ringLip 0.30        ;# metal lip between stripe and array
set ringLength 1.00     ;# one segment along the ring

proc internal {um} {
    return [expr {round($um / [cif scale out])}]
}

proc startCell {name} {
    cellname create $name
    load $name
    select clear
}

proc finishCell {name x0 y0 x1 y1} {
    property FIXED_BBOX "$x0 $y0 $x1 $y1"
    property generated "painted by leaf/paint.tcl from sizing/unit.tcl; do not edit"
    save [file join $::leafDir $name.mag]
}

proc paintBox {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# The kit's generator draws the bare resistor centred on the origin and
# returns nothing useful, so its extent is read back from the paint.
proc drawResistor {} {
    set model [string map {. p} [format %.2f $::unit_w]]
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_${model}_defaults] \
        [list l $::unit_l w $::unit_w m 1 nx 1 guard 0]]
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_${model}_draw $parameters
    select top cell
    set extent [box values]
    select clear
    return $extent
}

proc metalIn {x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select area metal1
    set extent [select bbox]
    select clear
    return $extent
}

# RESISTOR LEAVES
foreach name {res_unit res_dummy} {
    startCell $name
    lassign [drawResistor] rx0 ry0 rx1 ry1
    set halfX [expr {($rx1 - $rx0 + [internal $gapX]) / 2}]
    set halfY [expr {($ry1 - $ry0 + [internal $gapY]) / 2}]

    lassign [metalIn $rx0 $ry0 $rx1 0] bx0 by0 bx1 by1
    lassign [metalIn $rx0 0 $rx1 $ry1] tx0 ty0 tx1 ty1

    if {$name eq "res_unit"} {
        # jumpers to the cell edges
        paintBox metal1 -$halfX $by0 $bx0 $by1
        paintBox metal1 $tx1 $ty0 $halfX $ty1
        box values -$halfX $by0 $bx0 $by1
        label A c metal1
        port make 1
        box values $tx1 $ty0 $halfX $ty1
        label B c metal1
        port make 2
    } else {
        # tie bar over both heads, edge to edge
        set half [expr {[internal $barWidth] / 2}]
        paintBox metal1 -$half -$halfY $half $halfY
        box values -$half -$halfY $half $halfY
        label VSS c metal1
        port make 1
    }

    finishCell $name -$halfX -$halfY $halfX $halfY
}

# RING LEAVES
set depth [internal $ringDepth]
set lip [internal $ringLip]
set length [internal $ringLength]
set cut [internal 0.17]
set inset [expr {($depth - $cut) / 2}]
set total [expr {$depth + $lip}]

# A segment runs along x with the stripe at the bottom and the lip on top,
# the side that faces the array.
# The contacts stop 0.10 um short of the segment ends, so that the cuts of
# two abutting segments keep their spacing.
startCell ring_seg
paintBox psd 0 0 $length $depth
paintBox li 0 0 $length $depth
paintBox psc [internal 0.10] $inset [expr {$length - [internal 0.10]}] [expr {$inset + $cut}]
paintBox mcon [internal 0.10] $inset [expr {$length - [internal 0.10]}] [expr {$inset + $cut}]
paintBox metal1 0 0 $length $total
box values 0 0 $length $total
label VSS c metal1
port make 1
finishCell ring_seg 0 0 $length $total

# A corner joins a segment on its right and one rotated above it, with the
# inner corner at the upper right.
startCell ring_corner
paintBox psd 0 0 $total $depth
paintBox psd 0 0 $depth $total
paintBox li 0 0 $total $depth
paintBox li 0 0 $depth $total
paintBox metal1 0 0 $total $total
box values 0 0 $total $total
label VSS c metal1
port make 1
finishCell ring_corner 0 0 $total $total

# SWITCH LEAVES
source [file join $leafDir switch.tcl]

# DECODER BIT
source [file join $leafDir decoder.tcl]

quit -noprompt
