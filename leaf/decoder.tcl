# Sourced by leaf/paint.tcl, which sets the units and the leaf folder.

namespace eval decoder {
    # STAGE WIDTHS (um, n then p)
    # The input inverter, the matching inverter and the pass gate share the
    # front size. Each output stage is drawn in fingers of at most one row.
    variable front {1.0 2.0}
    variable output {2.0 6.0}
    variable length 0.15

    # RULES (um)
    variable stripe 0.29        ;# contacted diffusion stripe, licon.1 with licon.11 each side
    variable diffSpace 0.27     ;# difftap.3
    variable tapHeight 0.29     ;# tap bar, licon.1 with licon.5c each side
    variable endcap 0.13        ;# poly.8
    variable nwellOverP 0.18    ;# difftap.8
    variable nwellOverTap 0.18  ;# difftap.10
    variable nHead 0.19         ;# licon.14, poly contact to n diffusion
    variable pHead 0.235        ;# licon.9 with psdm.5a, poly contact to p diffusion
    variable cut 0.17           ;# licon.1, mcon.1
    variable diffOver 0.06      ;# licon.5c, diffusion over a contact row's ends
    variable tapOver 0.12       ;# licon.7
    variable padOver 0.05       ;# licon.8, poly over a poly contact
    variable padEnd 0.08        ;# licon.8a
    variable liOver 0.08        ;# li.5
    variable m1Width 0.14       ;# m1.1
    variable m1Over 0.03        ;# m1.4
    variable m1End 0.06         ;# m1.5
    variable contactLine 0.26   ;# metal 1 over a row of mcon
    variable padHeight 0.295    ;# D pad, m1.6 at the width of one mcon
    variable railHeight 0.48

    # DRAWING (um)
    # y = 0 is the bottom of the VSS rail. Every nfet stands on nBottom and
    # every pfet hangs from pTop, so a narrower device leaves its row short.
    # The gap between the rows holds two tracks of gate contacts: the lower
    # one with a metal 1 line for db and the outputs, the upper one with the
    # a line and the D pad. Stripes that join an nfet to a pfet cross both
    # tracks on metal 1, so gate contacts reach sideways on li.
    variable nRow 1.0
    variable pRow 2.0
    variable gap 1.2
    variable side 0.2           ;# p diffusion to the cell side, past nwellOverP
    # The pass nfet stands this far right of the pass pfet, so that each
    # gate's li tie to the far rail passes the other device's stripes.
    variable passShift 0.6

    variable tapBottom [expr {($railHeight - $tapHeight) / 2}]
    variable nBottom [expr {$tapBottom + $tapHeight + $diffSpace}]
    variable nTop [expr {$nBottom + $nRow}]
    variable pBottom [expr {$nTop + $gap}]
    variable pTop [expr {$pBottom + $pRow}]
    variable nTap [expr {$pTop + $diffSpace}]
    variable top [expr {$nTap + $tapHeight + $nwellOverTap}]
    variable pitch [expr {$stripe + $length}]

    # contact cuts of each track
    variable lower [list [expr {$nTop + $nHead}] [expr {$nTop + $nHead + $cut}]]
    variable upper [list [expr {$pBottom - $pHead - $cut}] [expr {$pBottom - $pHead}]]
}

proc decoder::um {value} {
    return [expr {round($value / [cif scale out])}]
}

proc decoder::paintUm {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc decoder::labelPort {name index x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c metal1
    port make $index
}

proc decoder::fingers {width row} {
    return [expr {max(1, int(ceil($width / $row - 1e-9)))}]
}

proc decoder::trackLine {track} {
    variable m1Over
    lassign $track y0 y1
    return [list [expr {$y0 - $m1Over}] [expr {$y1 + $m1Over}]]
}

# A diffusion island of contacted stripes and gates from x0 to the right,
# with li and metal 1 over each stripe's contacts. Returns the stripe
# centres.
proc decoder::island {diff contact x0 y0 y1 gates} {
    variable stripe
    variable pitch
    variable cut
    variable diffOver
    variable liOver
    variable contactLine
    paintUm $diff $x0 $y0 [expr {$x0 + $stripe + $gates * $pitch}] $y1
    set centres {}
    set half [expr {$cut / 2}]
    set liPast [expr {$liOver - $diffOver}]
    for {set index 0} {$index <= $gates} {incr index} {
        set x [expr {$x0 + $stripe / 2 + $index * $pitch}]
        paintUm $contact [expr {$x - $half}] [expr {$y0 + $diffOver}] [expr {$x + $half}] [expr {$y1 - $diffOver}]
        paintUm locali [expr {$x - $half}] [expr {$y0 - $liPast}] [expr {$x + $half}] [expr {$y1 + $liPast}]
        paintUm mcon [expr {$x - $half}] [expr {$y0 + $diffOver}] [expr {$x + $half}] [expr {$y1 - $diffOver}]
        paintUm metal1 [expr {$x - $contactLine / 2}] $y0 [expr {$x + $contactLine / 2}] $y1
        lappend centres $x
    }
    return $centres
}

proc decoder::gateX {x0 index} {
    variable stripe
    variable pitch
    variable length
    return [expr {$x0 + $stripe + $length / 2 + $index * $pitch}]
}

proc decoder::vertical {layer x y0 y1} {
    variable contactLine
    paintUm $layer [expr {$x - $contactLine / 2}] $y0 [expr {$x + $contactLine / 2}] $y1
}

# Poly contact on the gate at x in a track, with its poly pad and li.
proc decoder::gateContact {x track} {
    variable length
    variable padOver
    variable padEnd
    variable liOver
    variable cut
    lassign $track y0 y1
    set half [expr {$cut / 2}]
    paintUm poly [expr {$x - $half - $padOver}] [expr {$y0 - $padEnd}] [expr {$x + $half + $padOver}] [expr {$y1 + $padEnd}]
    paintUm pc [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    paintUm locali [expr {$x - $half - $liOver}] $y0 [expr {$x + $half + $liOver}] $y1
}

proc decoder::liToMetal {x track} {
    variable cut
    variable m1End
    lassign $track y0 y1
    set half [expr {$cut / 2}]
    paintUm locali [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    paintUm mcon [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    lassign [trackLine $track] m0 m1
    paintUm metal1 [expr {$x - $half - $m1End}] $m0 [expr {$x + $half + $m1End}] $m1
}

proc decoder::liRun {x0 x1 track} {
    variable cut
    lassign $track y0 y1
    paintUm locali [expr {min($x0, $x1) - $cut / 2}] $y0 [expr {max($x0, $x1) + $cut / 2}] $y1
}

proc decoder::metalRun {x0 x1 track} {
    lassign [trackLine $track] y0 y1
    paintUm metal1 [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1
}

# OUTPUT STAGE
# Fingers run outwards from the rail stripe at the inner edge (direction
# +1 to the right, -1 to the left), rail and output stripes alternating, so
# a wider stage only lengthens the cell at its own end. Every finger's gate
# is contacted on the upper track and joined there by a poly bar and li.
# Returns the x of the inner rail stripe and of the output stripes.
proc decoder::outputStage {inner direction widthN widthP} {
    variable nRow
    variable pRow
    variable stripe
    variable pitch
    variable length
    variable endcap
    variable nBottom
    variable pTop
    variable upper
    variable padOver
    variable padEnd
    variable cut
    set countN [fingers $widthN $nRow]
    set countP [fingers $widthP $pRow]
    set gates [expr {max($countN, $countP)}]
    set extent [expr {$stripe + $gates * $pitch}]
    set x0 [expr {$direction > 0 ? $inner : $inner - $extent}]

    # Stripe k counts from the inner edge.
    set stripes {}
    for {set k 0} {$k <= $gates} {incr k} {
        lappend stripes [expr {$inner + $direction * ($stripe / 2 + $k * $pitch)}]
    }
    set gateXs {}
    for {set k 0} {$k < $gates} {incr k} {
        lappend gateXs [expr {$inner + $direction * ($stripe + $length / 2 + $k * $pitch)}]
    }

    # diffusion of each row, from the inner edge over its own fingers
    set fingerN [expr {$widthN / $countN}]
    set fingerP [expr {$widthP / $countP}]
    foreach diff {ndiff pdiff} contact {ndc pdc} count [list $countN $countP] \
            y0 [list $nBottom [expr {$pTop - $fingerP}]] y1 [list [expr {$nBottom + $fingerN}] $pTop] {
        set start [expr {$direction > 0 ? $inner : $inner - $stripe - $count * $pitch}]
        island $diff $contact $start $y0 $y1 $count
    }

    # gates, the poly bar and their contacts
    lassign $upper t0 t1
    set padLow [expr {$t0 - $padEnd}]
    set padHigh [expr {$t1 + $padEnd}]
    set k 0
    foreach x $gateXs {
        set low [expr {$k < $countN ? $nBottom - $endcap : $padLow}]
        set high [expr {$k < $countP ? $pTop + $endcap : $padHigh}]
        paintUm poly [expr {$x - $length / 2}] $low [expr {$x + $length / 2}] $high
        gateContact $x $upper
        incr k
    }
    set first [lindex $gateXs 0]
    set last [lindex $gateXs end]
    set half [expr {$cut / 2 + $padOver}]
    paintUm poly [expr {min($first, $last) - $half}] $padLow [expr {max($first, $last) + $half}] $padHigh
    liRun [lindex $stripes 0] $last $upper

    # rails and outputs
    set outputs {}
    set k 0
    foreach x $stripes {
        set inN [expr {$k <= $countN}]
        set inP [expr {$k <= $countP}]
        if {$k % 2 == 0} {
            railStripe $x $inN $inP $fingerN $fingerP
        } else {
            outputStripe $x $inN $inP
            lappend outputs $x
        }
        incr k
    }
    return [list [lindex $stripes 0] $outputs [expr {$x0 + ($direction > 0 ? $extent : 0)}]]
}

# A rail stripe's nfet side goes down to VSS and its pfet side up to VDD.
proc decoder::railStripe {x inN inP fingerN fingerP} {
    variable railHeight
    variable nBottom
    variable pTop
    variable top
    if {$inN} {
        vertical metal1 $x [expr {$railHeight / 2}] [expr {$nBottom + $fingerN}]
    }
    if {$inP} {
        vertical metal1 $x [expr {$pTop - $fingerP}] [expr {$top - $railHeight / 2}]
    }
}

# An output stripe joins its nfet and pfet and the lower track's line.
proc decoder::outputStripe {x inN inP} {
    variable nBottom
    variable pTop
    variable lower
    lassign [trackLine $lower] y0 y1
    vertical metal1 $x [expr {$inN ? $nBottom : $y0}] [expr {$inP ? $pTop : $y1}]
}

proc decoder::draw {} {
    variable front
    variable output
    variable length
    variable stripe
    variable pitch
    variable diffSpace
    variable tapBottom
    variable tapHeight
    variable nwellOverP
    variable nBottom
    variable nTop
    variable pBottom
    variable pTop
    variable nTap
    variable top
    variable railHeight
    variable endcap
    variable side
    variable passShift
    variable lower
    variable upper
    variable cut
    variable diffOver
    variable tapOver
    variable liOver
    variable padEnd
    variable padHeight
    variable contactLine
    variable nRow
    variable pRow
    variable m1End
    variable m1Width
    lassign $front frontN frontP
    lassign $output outputN outputP
    foreach width [list $frontN $frontP] row [list $nRow $pRow] {
        if {$width > $row + 1e-9} {
            error "decoder: a front stage of $width um does not fit its row of $row um"
        }
    }

    cellname create dec_bit
    load dec_bit
    select clear

    # Q_B OUTPUT STAGE
    set countQB [expr {max([fingers $outputN $nRow], [fingers $outputP $pRow])}]
    set innerQB [expr {$side + $stripe + $countQB * $pitch}]
    lassign [outputStage $innerQB -1 $outputN $outputP] railQB outputsQB

    # INPUT AND MATCHING INVERTERS
    # b | matching gate (db) | shared rail | input gate (D) | db
    set frontX [expr {$innerQB + $diffSpace}]
    island ndiff ndc $frontX $nBottom [expr {$nBottom + $frontN}] 2
    set stripes [island pdiff pdc $frontX [expr {$pTop - $frontP}] $pTop 2]
    lassign $stripes b rail db
    set gateDb [gateX $frontX 0]
    set gateD [gateX $frontX 1]
    foreach x [list $gateDb $gateD] {
        paintUm poly [expr {$x - $length / 2}] [expr {$nBottom - $endcap}] [expr {$x + $length / 2}] [expr {$pTop + $endcap}]
    }
    railStripe $rail 1 1 $frontN $frontP
    vertical metal1 $b $nBottom $pTop
    vertical metal1 $db $nBottom $pTop

    # D on the upper track over the rail stripe, db's gate on the lower one
    gateContact $gateD $upper
    liRun $rail $gateD $upper
    liToMetal $rail $upper
    lassign [trackLine $upper] y0 y1
    set padX [expr {$cut / 2 + $m1End}]
    set dPad [list [expr {$rail - $padX}] [expr {$y1 - $padHeight}] [expr {$rail + $padX}] $y1]
    paintUm metal1 {*}$dPad
    gateContact $gateDb $lower
    liRun $gateDb $rail $lower
    liToMetal $rail $lower

    # b to the Q_B stage's gates
    liRun $railQB $b $upper
    paintUm mcon [expr {$b - $cut / 2}] [lindex $upper 0] [expr {$b + $cut / 2}] [lindex $upper 1]

    # PASS GATE
    # Always on: the pfet's gate is tied down to the VSS tap and the
    # nfet's up to the n-tap, each on li beside the other device.
    set passP [expr {$frontX + $stripe + 2 * $pitch + $diffSpace}]
    set passN [expr {$passP + $passShift}]
    lassign [island pdiff pdc $passP [expr {$pTop - $frontP}] $pTop 1] dbP aP
    lassign [island ndiff ndc $passN $nBottom [expr {$nBottom + $frontN}] 1] dbN aN
    set gateP [gateX $passP 0]
    set gateN [gateX $passN 0]
    lassign $upper u0 u1
    lassign $lower l0 l1
    paintUm poly [expr {$gateP - $length / 2}] [expr {$u0 - $padEnd}] [expr {$gateP + $length / 2}] [expr {$pTop + $endcap}]
    paintUm poly [expr {$gateN - $length / 2}] [expr {$nBottom - $endcap}] [expr {$gateN + $length / 2}] [expr {$l1 + $padEnd}]
    gateContact $gateP $upper
    gateContact $gateN $lower
    paintUm locali [expr {$gateP - $cut / 2}] [expr {$tapBottom + $diffOver}] [expr {$gateP + $cut / 2}] $u1
    paintUm locali [expr {$gateN - $cut / 2}] $l0 [expr {$gateN + $cut / 2}] [expr {$nTap + $tapHeight - $diffOver}]

    # db on the lower track, a on the upper one
    lassign [trackLine $lower] lowLine0 lowLine1
    lassign [trackLine $upper] highLine0 highLine1
    vertical metal1 $dbP $lowLine0 $pTop
    vertical metal1 $dbN $nBottom $lowLine1
    vertical metal1 $aP $highLine0 $pTop
    vertical metal1 $aN $nBottom $highLine1
    metalRun [expr {$rail - $padX}] [expr {$dbN + $contactLine / 2}] $lower

    # Q OUTPUT STAGE
    set innerQ [expr {$passN + $stripe + $pitch + $diffSpace}]
    lassign [outputStage $innerQ 1 $outputN $outputP] railQ outputsQ outerQ
    liToMetal $railQ $upper
    metalRun [expr {$aP - $contactLine / 2}] $railQ $upper

    # RAILS, TAPS AND WELL
    set width [expr {$outerQ + $side}]
    paintUm nwell 0 [expr {$pBottom - $nwellOverP}] $width $top
    foreach type {psd nsd} contact {psc nsc} y [list $tapBottom $nTap] {
        set y0 [expr {$y + $diffOver}]
        set y1 [expr {$y + $tapHeight - $diffOver}]
        set x0 [expr {$side + $tapOver}]
        set x1 [expr {$width - $side - $tapOver}]
        paintUm $type $side $y [expr {$width - $side}] [expr {$y + $tapHeight}]
        paintUm $contact $x0 $y0 $x1 $y1
        paintUm locali [expr {$x0 - $liOver}] $y0 [expr {$x1 + $liOver}] $y1
        paintUm mcon $x0 $y0 $x1 $y1
    }
    paintUm metal1 0 0 $width $railHeight
    paintUm metal1 0 [expr {$top - $railHeight}] $width $top

    # PORTS
    # Q and Q_B run out to the cell's sides on the lower track.
    lassign [trackLine $lower] y0 y1
    paintUm metal1 0 $y0 [lindex $outputsQB 0] $y1
    paintUm metal1 [lindex $outputsQ 0] $y0 $width $y1
    labelPort D 1 {*}$dPad
    labelPort Q 2 [expr {$width - $m1Width}] $y0 $width $y1
    labelPort Q_B 3 0 $y0 $m1Width $y1
    labelPort VDD 4 0 [expr {$top - $railHeight}] $width $top
    labelPort VSS 5 0 0 $width $railHeight

    property FIXED_BBOX "0 0 [um $width] [um $top]"
    property generated "painted by leaf/paint.tcl from leaf/decoder.tcl; do not edit"
    save [file join $::leafDir dec_bit.mag]
    return [list $width $top]
}

lassign [decoder::draw] width height
puts [format "dec_bit: %.2f um x %.2f um, %.2f um2" $width $height [expr {$width * $height}]]
