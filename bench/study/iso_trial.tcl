set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc fail {message} {
    puts stderr "iso_trial: $message"
    exit 1
}

# OUTPUT FOLDER
set target [lindex $argv end]
if {[string match *.tcl $target] || [string match -* $target]} {
    set target [expr {[info exists ::env(ISO_TRIAL_DIR)] ? $::env(ISO_TRIAL_DIR) : ""}]
}
if {$target eq ""} {
    fail "give a scratch folder after the script or in ISO_TRIAL_DIR"
}
set target [file normalize $target]
if {$target eq $root || [string match $root/* $target]} {
    fail "$target lies inside the repository; draw the trial cells elsewhere"
}
file mkdir $target
cd $target

units internal
snap internal

# RULES (um)
set endStripe 0.265      ;# licon.11, licon.1, licon.5a; licon.5c holds along the finger
set innerStripe 0.28     ;# licon.11 on both sides
set endcap 0.13          ;# poly.8
set diffSpace 0.27       ;# difftap.3
set tapWidth 0.17        ;# licon.1; licon.7 holds along the stripe
set nToNwell 0.34        ;# difftap.9
set nwellOverP 0.18      ;# difftap.8, difftap.10
set nwellWidth 0.84      ;# nwell.1
set nwellSpace 1.27      ;# nwell.2a
set ringOverDnw 0.40     ;# nwell.5
set dnwOverHole 1.03     ;# nwell.6
set nwellToDnw 4.50      ;# nwell.7
set dnwWidth 3.00        ;# dnwell.2
set dnwSpace 6.30        ;# dnwell.3

# Gate heads are strapped: one poly bar with one contact bar over all the
# fingers of a device.  The pfet head is longer because its poly contact
# keeps 0.235 from the p+ diffusion (licon.9 with psdm.5a) against 0.19.
set heads {nfet {0.19 0.44} pfet {0.235 0.485}}   ;# contact to diffusion, head length

# DEVICES
set nfet {type nfet fingers 2 finger 2.0 length 0.15}
set pfet {type pfet fingers 4 finger 2.0 length 0.15}

proc internal {um} {
    return [expr {round($um / [cif scale out])}]
}

proc paintBox {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

proc eraseBox {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    erase $layer
}

proc fetWidth {device} {
    set fingers [dict get $device fingers]
    return [expr {2 * $::endStripe + $fingers * [dict get $device length] + ($fingers - 1) * $::innerStripe}]
}

proc rowWidth {device} {
    return [expr {2 * [fetWidth $device] + 2 * $::diffSpace + $::tapWidth}]
}

# Paints one multi-finger fet from the lower left corner of its diffusion,
# with the gate head to the north or south and the end caps opposite.
# The kit generator is not used: below L = 0.185 it alternates the gate
# contacts between the ends and widens the finger pitch to 0.48 um to clear
# poly.2, where a strapped head keeps the 0.43 um pitch of licon.11.
proc drawFet {device x0 y0 side} {
    set type [dict get $device type]
    set fingers [dict get $device fingers]
    set finger [dict get $device finger]
    set length [dict get $device length]
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "nfet" ? "ndc" : "pdc"}]
    lassign [dict get $::heads $type] gap head
    set pitch [expr {$length + $::innerStripe}]
    set x1 [expr {$x0 + [fetWidth $device]}]
    set y1 [expr {$y0 + $finger}]
    set first [expr {$x0 + $::endStripe}]
    set last [expr {$first + ($fingers - 1) * $pitch + $length}]

    # diffusion and contacted stripes
    paintBox $diff $x0 $y0 $x1 $y1
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set left [expr {$first + $stripe * $pitch - 0.225}]
        paintBox $contact $left [expr {$y0 + 0.06}] [expr {$left + 0.17}] [expr {$y1 - 0.06}]
        paintBox locali $left [expr {$y0 - 0.02}] [expr {$left + 0.17}] [expr {$y1 + 0.02}]
    }

    # gates
    if {$side eq "n"} {
        set bottom [expr {$y0 - $::endcap}]
        set top [expr {$y1 + $head}]
        set barLow [expr {$y1 + $gap - 0.08}]
        set cutLow [expr {$y1 + $gap}]
    } else {
        set bottom [expr {$y0 - $head}]
        set top [expr {$y1 + $::endcap}]
        set barLow [expr {$y0 - $head}]
        set cutLow [expr {$y0 - $gap - 0.17}]
    }
    for {set gate 0} {$gate < $fingers} {incr gate} {
        set left [expr {$first + $gate * $pitch}]
        paintBox poly $left $bottom [expr {$left + $length}] $top
    }

    # gate strap
    paintBox poly [expr {$first - 0.06}] $barLow [expr {$last + 0.06}] [expr {$barLow + 0.33}]
    paintBox pc [expr {$first - 0.01}] $cutLow [expr {$last + 0.01}] [expr {$cutLow + 0.17}]
    paintBox locali [expr {$first - 0.09}] $cutLow [expr {$last + 0.09}] [expr {$cutLow + 0.17}]
}

proc drawTap {type x0 y0 height} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    set x1 [expr {$x0 + $::tapWidth}]
    paintBox $type $x0 $y0 $x1 [expr {$y0 + $height}]
    set inset [expr {($::tapWidth - 0.17) / 2}]
    paintBox $contact [expr {$x0 + $inset}] [expr {$y0 + 0.12}] [expr {$x1 - $inset}] [expr {$y0 + $height - 0.12}]
    paintBox locali [expr {$x0 + $inset}] [expr {$y0 + 0.04}] [expr {$x1 - $inset}] [expr {$y0 + $height - 0.04}]
}

# Two fets of one type with their body tap between them.
proc drawRow {device x0 y0 side} {
    set tap [expr {[dict get $device type] eq "nfet" ? "psd" : "nsd"}]
    set width [fetWidth $device]
    drawFet $device $x0 $y0 $side
    drawTap $tap [expr {$x0 + $width + $::diffSpace}] $y0 [dict get $device finger]
    drawFet $device [expr {$x0 + $width + 2 * $::diffSpace + $::tapWidth}] $y0 $side
}

# WELLS
proc holeSize {} {
    return [list [expr {[rowWidth $::nfet] + 2 * $::nToNwell}] \
        [expr {[dict get $::nfet finger] + 2 * $::nToNwell}]]
}

proc pWellSize {} {
    return [list [expr {[rowWidth $::pfet] + 2 * $::nwellOverP}] \
        [expr {[dict get $::pfet finger] + 2 * $::nwellOverP}]]
}

# The nfets of one pair in a hole of the ring's n-well; the heads face north.
proc drawHole {x0 y0} {
    lassign [holeSize] width height
    eraseBox nwell $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
    drawRow $::nfet [expr {$x0 + $::nToNwell}] [expr {$y0 + $::nToNwell}] n
}

# The pfets of one pair in their own n-well, tied to y; the heads face south,
# over the gap to the deep n-well.
proc drawPWell {x0 y0} {
    lassign [pWellSize] width height
    paintBox nwell $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
    drawRow $::pfet [expr {$x0 + $::nwellOverP}] [expr {$y0 + $::nwellOverP}] s
}

# Deep n-well from its lower left corner, with the n-well over it and its
# ring, and an n-tap in the west side of the ring.  Holes are cut afterwards.
proc drawDeepWell {x0 y0 width height} {
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y0 + $height}]
    paintBox dnwell $x0 $y0 $x1 $y1
    paintBox nwell [expr {$x0 - $::ringOverDnw}] [expr {$y0 - $::ringOverDnw}] \
        [expr {$x1 + $::ringOverDnw}] [expr {$y1 + $::ringOverDnw}]
    set tapX [expr {$x0 + ($::dnwOverHole - $::ringOverDnw - $::tapWidth) / 2}]
    drawTap nsd $tapX [expr {$y0 + $::dnwOverHole}] [expr {$height - 2 * $::dnwOverHole}]
}

proc startCell {name} {
    cellname create $name
    load $name -silent
    select clear
}

# SHARED DEEP N-WELL
# Both holes sit in one deep n-well, split by an n-well web; the two pfet
# wells stand side by side north of it, centred on it.
proc drawShared {} {
    lassign [holeSize] holeX holeY
    lassign [pWellSize] wellX wellY
    set dnwX [expr {max($::dnwWidth, 2 * $holeX + $::nwellWidth + 2 * $::dnwOverHole)}]
    set dnwY [expr {max($::dnwWidth, $holeY + 2 * $::dnwOverHole)}]

    startCell iso_shared_trial
    drawDeepWell 0 0 $dnwX $dnwY
    drawHole $::dnwOverHole $::dnwOverHole
    drawHole [expr {$::dnwOverHole + $holeX + $::nwellWidth}] $::dnwOverHole

    set row [expr {2 * $wellX + $::nwellSpace}]
    set left [expr {($dnwX - $row) / 2}]
    set bottom [expr {$dnwY + $::nwellToDnw}]
    drawPWell $left $bottom
    drawPWell [expr {$left + $wellX + $::nwellSpace}] $bottom
}

# DEEP N-WELL ISLANDS
# One island per pair at dnwell.3 from the next, each pfet well north of
# its own island.
proc drawIslands {} {
    lassign [holeSize] holeX holeY
    lassign [pWellSize] wellX wellY
    set dnwX [expr {max($::dnwWidth, $holeX + 2 * $::dnwOverHole)}]
    set dnwY [expr {max($::dnwWidth, $holeY + 2 * $::dnwOverHole)}]
    set pitch [expr {max($dnwX + $::dnwSpace, $wellX + $::nwellSpace)}]

    startCell iso_islands_trial
    foreach pair {0 1} {
        set x0 [expr {$pair * $pitch}]
        drawDeepWell $x0 0 $dnwX $dnwY
        drawHole [expr {$x0 + $::dnwOverHole}] $::dnwOverHole
        drawPWell [expr {$x0 + ($dnwX - $wellX) / 2}] [expr {$dnwY + $::nwellToDnw}]
    }
}

# CHECK
proc check {name} {
    load $name -silent
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    set scale [cif scale out]
    set width [expr {($x1 - $x0) * $scale}]
    set height [expr {($y1 - $y0) * $scale}]

    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    puts [format "%s drc_errors = %d width_um = %.3f height_um = %.3f area_um2 = %.3f" \
        $name $errors $width $height [expr {$width * $height}]]
    # Magic states rule values in internal units, here turned back into um.
    foreach {reason boxes} [drc listall why] {
        if {[regexp {< (\d+) } $reason -> value]} {
            set reason [string map [list "< $value " [format "< %g um " [expr {$value * $scale}]]] $reason]
        }
        puts "    $reason: [llength $boxes]"
    }
    save $name
    return $errors
}

set status [catch {
    drawShared
    drawIslands
    set errors 0
    foreach name {iso_shared_trial iso_islands_trial} {
        incr errors [check $name]
    }
} message]
if {$status} {
    fail $message
}
exit [expr {$errors > 0}]
