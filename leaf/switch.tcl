# Sourced by leaf/paint.tcl, which sets the units and the leaf folder.

# RULES (um)
set stripe 0.29         ;# contacted diffusion stripe, licon.1 with licon.11 each side
set tapWidth 0.29
set diffToTap 0.27      ;# difftap.3
set edge 0.135          ;# half of difftap.3 at each side of the leaf
set pToNwell 0.18       ;# difftap.8
set nToNwell 0.34       ;# difftap.9, the edge of the p-well hole
set nwellToDnw 4.50     ;# nwell.7
set dnwOverHole 1.03    ;# nwell.6
set endcap 0.13         ;# poly.8
set stagger 0.50        ;# second head of a strip, past the first one's pad and poly.2
set busHeight 0.26      ;# metal 1 select row, wide enough for via1
set busSpace 0.14       ;# m1.2
set contactLine 0.26    ;# metal 1 over a row of mcon, as wide as a via1 pad
set gapLine 0.14        ;# m1.1, between the strips

# The heads are (licon to diffusion, pad beyond diffusion): licon.14 for the
# nfet, licon.9 with psdm.5a for the pfet.
set heads {nfet {0.19 0.11} pfet {0.235 0.155}}

# DRAWING (um)
# y = 0 is the bottom of the pfet diffusion. The nfets sit above, where the
# local tree cuts their p-well hole in its deep n-well.
set pWidth 2.0
set nWidth 1.0
set nBottom [expr {$pWidth + $pToNwell + $nwellToDnw + $dnwOverHole + $nToNwell}]
set nTop [expr {$nBottom + $nWidth}]

proc um {value} {
    return [expr {round($value / [cif scale out])}]
}

proc paintUm {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc labelUm {name layer x0 y0 x1 y1 {index 0}} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# One diffusion strip: A0, gate 0, Y, gate 1, A1, each stripe with its
# contacts and li. A stripe listed in short keeps its mcon in the last
# 0.40 um at the end given by side (-1 bottom, +1 top). Returns nothing; the
# gates are drawn apart.
proc diffusionStrip {diff contact x0 x1 y0 y1 centres {short {}} {side 0}} {
    paintUm $diff $x0 $y0 $x1 $y1
    foreach centre $centres {
        paintUm $contact [expr {$centre - 0.085}] [expr {$y0 + 0.06}] [expr {$centre + 0.085}] [expr {$y1 - 0.06}]
        paintUm locali [expr {$centre - 0.085}] [expr {$y0 - 0.02}] [expr {$centre + 0.085}] [expr {$y1 + 0.02}]
        set low [expr {$y0 + 0.06}]
        set high [expr {$y1 - 0.06}]
        if {$centre in $short} {
            if {$side < 0} {
                set high [expr {$low + $::shortContact}]
            } else {
                set low [expr {$high - $::shortContact}]
            }
        }
        paintUm mcon [expr {$centre - 0.085}] $low [expr {$centre + 0.085}] $high
    }
}

proc tapStrip {type contact x0 y0 y1} {
    set x1 [expr {$x0 + $::tapWidth}]
    set centre [expr {($x0 + $x1) / 2}]
    paintUm $type $x0 $y0 $x1 $y1
    paintUm $contact [expr {$centre - 0.085}] [expr {$y0 + 0.12}] [expr {$centre + 0.085}] [expr {$y1 - 0.12}]
    paintUm locali [expr {$centre - 0.085}] [expr {$y0 + 0.04}] [expr {$centre + 0.085}] [expr {$y1 - 0.04}]
    paintUm mcon [expr {$centre - 0.085}] [expr {$y0 + 0.12}] [expr {$centre + 0.085}] [expr {$y1 - 0.12}]
    paintUm metal1 [expr {$centre - $::contactLine / 2}] $y0 [expr {$centre + $::contactLine / 2}] $y1
}

# The gates of one device from their far end caps to one strapped head at
# the given distance past the diffusion (sign -1 below the strip, +1 above),
# with li from the head to the select row at busY, run at x = run. Returns
# the pad's metal 1 box.
proc gate {centres length y0 y1 side offset busY run} {
    lassign $offset cut pad
    set half [expr {$length / 2}]
    set first [tcl::mathfunc::min {*}$centres]
    set last [tcl::mathfunc::max {*}$centres]
    if {$side > 0} {
        set edge $y1
        set capEnd [expr {$y0 - $::endcap}]
    } else {
        set edge $y0
        set capEnd [expr {$y1 + $::endcap}]
    }
    set cutNear [expr {$edge + $side * $cut}]
    set cutFar [expr {$cutNear + $side * 0.17}]
    set padNear [expr {$edge + $side * $pad}]
    set padFar [expr {$padNear + $side * 0.33}]

    foreach centre $centres {
        paintUm poly [expr {$centre - $half}] [expr {min($capEnd, $padFar)}] [expr {$centre + $half}] [expr {max($capEnd, $padFar)}]
    }
    paintUm poly [expr {$first - $half - 0.06}] [expr {min($padNear, $padFar)}] [expr {$last + $half + 0.06}] [expr {max($padNear, $padFar)}]
    paintUm pc [expr {$first - $half - 0.01}] [expr {min($cutNear, $cutFar)}] [expr {$last + $half + 0.01}] [expr {max($cutNear, $cutFar)}]
    paintUm locali [expr {$first - $half - 0.09}] [expr {min($cutNear, $cutFar)}] [expr {$last + $half + 0.09}] [expr {max($cutNear, $cutFar)}]

    # li down or up to the select row, and a contact under its metal 1
    set busLow [expr {$busY - $::busHeight / 2}]
    set busHigh [expr {$busY + $::busHeight / 2}]
    paintUm locali [expr {$run - 0.085}] [expr {min($cutNear, $busY - 0.085)}] [expr {$run + 0.085}] [expr {max($cutNear, $busY + 0.085)}]
    paintUm mcon [expr {$run - 0.085}] [expr {$busY - 0.085}] [expr {$run + 0.085}] [expr {$busY + 0.085}]
    set box [list [expr {$run - 0.165}] $busLow [expr {$run + 0.165}] $busHigh]
    paintUm metal1 {*}$box
    return $box
}

# Centres of the select rows, nearest first: south S then S_B below the
# pfets, north S_B then S above the nfets, whose top is at nTop.
proc selectRows {nTop} {
    set rowStep [expr {$::busHeight + $::busSpace}]
    set pHeadFar [expr {[lindex [dict get $::heads pfet] 1] + 0.33 + $::stagger}]
    set southS [expr {-$pHeadFar - 0.06 - $::busHeight / 2 - 0.17}]
    set nHeadFar [expr {[lindex [dict get $::heads nfet] 1] + 0.33 + $::stagger}]
    set northSB [expr {$nTop + $nHeadFar + 0.21 + $::busHeight / 2}]
    return [list $southS [expr {$southS - $rowStep}] $northSB [expr {$northSB + $rowStep}]]
}

# The abutment box, from half a row spacing past the outer select rows, and
# the rows (net and y range of each pad, north S_B and S, south S and S_B)
# of a pair leaf, then the leaf is saved.
proc finishPair {name pitch nTop pads} {
    lassign [selectRows $nTop] southS southSB northSB northS
    set low [expr {$southSB - $::busHeight / 2 - $::busSpace / 2}]
    set high [expr {$northS + $::busHeight / 2 + $::busSpace / 2}]
    property FIXED_BBOX "0 [um $low] [um $pitch] [um $high]"
    set rows {}
    foreach net {S_B S S S_B} padBox $pads {
        lappend rows $net [um [lindex $padBox 1]] [um [lindex $padBox 3]]
    }
    property rows $rows
    property generated "painted by leaf/paint.tcl from leaf/switch.tcl; do not edit"
    save [file join $::leafDir $name.mag]
}

# PAIR LEAF
# A transmission-gate pair in one column: the pfets (2 um) at the bottom in
# their n-well, the nfets (1 um) above in the tree's p-well hole, each kind
# as two gates on a shared Y stripe with its well tap to the left. Metal 1
# runs A0, Y and A1 from the pfet stripes up to the nfet stripes, so that
# the tree's metal 2 tracks can take each terminal anywhere along it. The
# nfets keep L 0.15 on the pfets' stripe pitch.
proc pairLeaf {name pLength} {
    set nLength 0.15
    set pitch [expr {2 * $::edge + $::tapWidth + $::diffToTap + 3 * $::stripe + 2 * $pLength}]
    set tapX $::edge
    set diffX [expr {$tapX + $::tapWidth + $::diffToTap}]
    set diffEnd [expr {$pitch - $::edge}]
    set gate0 [expr {$diffX + $::stripe + $pLength / 2}]
    set gate1 [expr {$gate0 + $::stripe + $pLength}]
    set stripes [list [expr {$diffX + $::stripe / 2}] [expr {$gate0 + $pLength / 2 + $::stripe / 2}] \
        [expr {$diffEnd - $::stripe / 2}]]
    set tapCentre [expr {$tapX + $::tapWidth / 2}]
    set pWidth $::pWidth
    set nBottom $::nBottom
    set nTop $::nTop

    lassign [selectRows $nTop] southS southSB northSB northS

    cellname create $name
    load $name
    select clear

    # PFETS
    set nwell [list -0.05 [expr {-$::pToNwell}] [expr {$pitch + 0.05}] [expr {$pWidth + $::pToNwell}]]
    paintUm nwell {*}$nwell
    diffusionStrip pdiff pdc $diffX $diffEnd 0 $pWidth $stripes
    tapStrip nsd nsc $tapX 0 $pWidth
    set pHead [dict get $::heads pfet]
    set farHead [list [expr {[lindex $pHead 0] + $::stagger}] [expr {[lindex $pHead 1] + $::stagger}]]
    set sPad [gate $gate0 $pLength 0 $pWidth -1 $pHead $southS $gate0]
    set sbPad [gate $gate1 $pLength 0 $pWidth -1 $farHead $southSB $gate1]

    # NFETS
    diffusionStrip ndiff ndc $diffX $diffEnd $nBottom $nTop $stripes
    tapStrip psd psc $tapX $nBottom $nTop
    set nHead [dict get $::heads nfet]
    set farHead [list [expr {[lindex $nHead 0] + $::stagger}] [expr {[lindex $nHead 1] + $::stagger}]]
    set nsbPad [gate $gate0 $nLength $nBottom $nTop 1 $nHead $northSB $gate0]
    set nsPad [gate $gate1 $nLength $nBottom $nTop 1 $farHead $northS $gate1]

    # TERMINALS
    # Between the strips the lines are at least width, to keep their
    # coupling low; the tree widens them under its vias.
    foreach centre $stripes {
        paintUm metal1 [expr {$centre - $::contactLine / 2}] 0 [expr {$centre + $::contactLine / 2}] $pWidth
        paintUm metal1 [expr {$centre - $::gapLine / 2}] 0 [expr {$centre + $::gapLine / 2}] $nTop
        paintUm metal1 [expr {$centre - $::contactLine / 2}] $nBottom [expr {$centre + $::contactLine / 2}] $nTop
    }
    set middle [expr {($pWidth + $nBottom) / 2}]
    foreach port {A0 Y A1} index {1 3 2} centre $stripes {
        labelUm $port metal1 [expr {$centre - 0.07}] [expr {$middle - 0.07}] [expr {$centre + 0.07}] [expr {$middle + 0.07}] $index
    }
    labelUm S metal1 {*}$nsPad 4
    labelUm S_B metal1 {*}$nsbPad 5
    labelUm PW metal1 [expr {$tapCentre - 0.07}] $nBottom [expr {$tapCentre + 0.07}] $nTop 6
    labelUm NW metal1 [expr {$tapCentre - 0.07}] 0 [expr {$tapCentre + 0.07}] $pWidth 7

    # The tree reads its rows from these: the hole that the nfets need, the
    # span of the terminals' metal 1, and the select rows (net and y range).
    property hole "[um [expr {$nBottom - $::nToNwell}]] [um [expr {$nTop + $::nToNwell}]] [um [expr {$::nToNwell - $::edge}]]"
    property tracks "0 [um $nTop]"
    property taps "[um $tapCentre] [um $pWidth] [um $nBottom]"
    # the n-well's right side is given past the pitch, so that leaves of
    # different pitch share the property
    property nwell "[um -0.05] [um [expr {-$::pToNwell}]] [um 0.05] [um [expr {$pWidth + $::pToNwell}]]"
    property kind row
    finishPair $name $pitch $nTop [list $nsbPad $nsPad $sPad $sbPad]
}

# SORTED PAIR LEAF
# The global tree's pair in the same column as the row pair, with 2 um
# fingers, its pfets in their own n-well on A1 and its nfets in their own
# p-well hole on A0, which the tree cuts in its deep n-well. Each kind is one
# strip with Y in the middle and the gates' fingers either side of it
# (Y A0 Y A0 Y A1 Y A1 Y for four fingers a gate, A0 Y A1 for one). A comb on
# the heads' side joins the Y stripes, and bars on the other side join the
# A0 and the A1 stripes to their well taps. The nets run up the gap on
# lines at the nfet stripes nearest the middle.
set finger 2.0
set nwellSpace 1.27     ;# nwell.2a, half of it each side of the leaf
set combSpace 0.14      ;# m1.2
set combHeight 0.26
set vssTapX 0.20        ;# substrate tap in the gap, left of the n-well
set vddTapGap 0.155     ;# deep n-well tap right of the pfets' n-well, its line 0.30 from the leaf edge
set shortContact 0.40   ;# mcon of an outer Y stripe, at its comb end

proc stripeNet {index fingers} {
    if {$index == $fingers || abs($index - $fingers) % 2 == 0} {
        return Y
    }
    return [expr {$index < $fingers ? "A0" : "A1"}]
}

# Centres of a strip's stripes by net, and its gates' centres by device.
proc stripPlan {centre fingers pitch} {
    set plan [dict create A0 {} Y {} A1 {} gate0 {} gate1 {}]
    for {set index 0} {$index <= 2 * $fingers} {incr index} {
        dict lappend plan [stripeNet $index $fingers] [expr {$centre + ($index - $fingers) * $pitch}]
    }
    for {set index 0} {$index < 2 * $fingers} {incr index} {
        set device [expr {$index < $fingers ? "gate0" : "gate1"}]
        dict lappend plan $device [expr {$centre + ($index - $fingers + 0.5) * $pitch}]
    }
    return $plan
}

# Y stripes other than the middle one, where a comb joins them.
proc outerStripes {plan centre} {
    set ys [dict get $plan Y]
    if {[llength $ys] < 2} {
        return {}
    }
    return [lsearch -all -inline -not -exact $ys $centre]
}

proc bar {x0 x1 y0 y1} {
    paintUm metal1 [expr {$x0 - $::contactLine / 2}] $y0 [expr {$x1 + $::contactLine / 2}] $y1
}

proc sortedLeaf {name nFingers pFingers pLength} {
    set nLength 0.15
    set pPitch [expr {$::stripe + $pLength}]
    set nPitch [expr {$::stripe + $nLength}]
    set pTop $::finger
    set nBottom [expr {$pTop + $::pToNwell + $::nwellToDnw + $::dnwOverHole + $::nToNwell}]
    set nTop [expr {$nBottom + $::finger}]
    set reach [expr {$::combSpace + $::combHeight}]
    set pBar [expr {$pTop + $reach}]
    set nBar [expr {$nBottom - $reach}]

    # x from the left: n-well, pfet strip, its A1 tap, n-well, half spacing
    set nwellX0 [expr {$::nwellSpace / 2}]
    set pDiffX0 [expr {$nwellX0 + $::pToNwell}]
    set centre [expr {$pDiffX0 + $::stripe / 2 + $pFingers * $pPitch}]
    set pDiffX1 [expr {$centre + $pFingers * $pPitch + $::stripe / 2}]
    set nTapX [expr {$pDiffX1 + $::diffToTap}]
    set nwellX1 [expr {$nTapX + $::tapWidth + $::pToNwell}]
    set pitch [expr {$nwellX1 + $::nwellSpace / 2}]
    set nDiffX0 [expr {$centre - $nFingers * $nPitch - $::stripe / 2}]
    set nDiffX1 [expr {$centre + $nFingers * $nPitch + $::stripe / 2}]
    set pTapX [expr {$nDiffX0 - $::diffToTap - $::tapWidth}]
    set hole [list [expr {$pTapX - $::nToNwell}] [expr {$nBottom - $::nToNwell}] \
                   [expr {$nDiffX1 + $::nToNwell}] [expr {$nTop + $::nToNwell}]]
    set vddTapX [expr {$nwellX1 + $::vddTapGap}]
    set vssLow [expr {$pTop + $::pToNwell + $::nToNwell}]
    set vssHigh [expr {[lindex $hole 1] - $::dnwOverHole - 0.40 - $::nToNwell}]
    set pPlan [stripPlan $centre $pFingers $pPitch]
    set nPlan [stripPlan $centre $nFingers $nPitch]
    set lines [dict create A0 [expr {$centre - $nPitch}] Y $centre A1 [expr {$centre + $nPitch}]]

    lassign [selectRows $nTop] southS southSB northSB northS

    cellname create $name
    load $name
    select clear

    # PFETS
    set nwell [list $nwellX0 [expr {-$::pToNwell}] $nwellX1 [expr {$pTop + $::pToNwell}]]
    paintUm nwell {*}$nwell
    diffusionStrip pdiff pdc $pDiffX0 $pDiffX1 0 $pTop [concat {*}[dict values [dict remove $pPlan gate0 gate1]]] \
        [outerStripes $pPlan $centre] -1
    tapStrip nsd nsc $nTapX 0 $pTop
    set pHead [dict get $::heads pfet]
    set farHead [list [expr {[lindex $pHead 0] + $::stagger}] [expr {[lindex $pHead 1] + $::stagger}]]
    set gate0 [dict get $pPlan gate0]
    set gate1 [dict get $pPlan gate1]
    set sPad [gate $gate0 $pLength 0 $pTop -1 $pHead $southS [lindex $gate0 0]]
    set sbPad [gate $gate1 $pLength 0 $pTop -1 $farHead $southSB [lindex $gate1 end]]

    # NFETS
    diffusionStrip ndiff ndc $nDiffX0 $nDiffX1 $nBottom $nTop [concat {*}[dict values [dict remove $nPlan gate0 gate1]]] \
        [outerStripes $nPlan $centre] 1
    tapStrip psd psc $pTapX $nBottom $nTop
    set nHead [dict get $::heads nfet]
    set farHead [list [expr {[lindex $nHead 0] + $::stagger}] [expr {[lindex $nHead 1] + $::stagger}]]
    set gate0 [dict get $nPlan gate0]
    set gate1 [dict get $nPlan gate1]
    set nsbPad [gate $gate0 $nLength $nBottom $nTop 1 $nHead $northSB [lindex $gate0 0]]
    set nsPad [gate $gate1 $nLength $nBottom $nTop 1 $farHead $northS [lindex $gate1 end]]

    # STRIPES
    # Every stripe carries metal 1 over its contacts. A0 and A1 stripes and
    # the middle Y stripe reach the bars on the gap side. The other Y stripes
    # join the comb on the heads' side from a short contact at that end, and
    # li carries them along the fingers, which keeps their metal 1 away from
    # the inputs' stripes.
    foreach {plan low high bars comb} [list $pPlan 0 $pTop $pBar [expr {-$reach}] \
                                            $nPlan $nBottom $nTop $nBar [expr {$nTop + $reach}]] {
        set outer [outerStripes $plan $centre]
        foreach net {A0 Y A1} {
            foreach x [dict get $plan $net] {
                set y0 $low
                set y1 $high
                if {$x in $outer} {
                    if {$comb < $low} {
                        set y1 [expr {$low + 0.06 + $::shortContact + 0.06}]
                    } else {
                        set y0 [expr {$high - 0.06 - $::shortContact - 0.06}]
                    }
                }
                if {$net ne "Y" || $x == $centre} {
                    set y0 [expr {min($y0, $bars)}]
                    set y1 [expr {max($y1, $bars)}]
                }
                if {$net eq "Y" && [llength [dict get $plan Y]] > 1} {
                    set y0 [expr {min($y0, $comb)}]
                    set y1 [expr {max($y1, $comb)}]
                }
                paintUm metal1 [expr {$x - $::contactLine / 2}] $y0 [expr {$x + $::contactLine / 2}] $y1
            }
        }
        set ys [dict get $plan Y]
        if {[llength $ys] > 1} {
            set combLow [expr {$comb < $low ? $comb : $comb - $::combHeight}]
            bar [lindex $ys 0] [lindex $ys end] $combLow [expr {$combLow + $::combHeight}]
        }
    }

    # BARS
    # The A1 bar over the pfets takes in the n-well tap, the A0 bar under
    # the nfets the p-well tap.
    set nTapCentre [expr {$nTapX + $::tapWidth / 2}]
    set pTapCentre [expr {$pTapX + $::tapWidth / 2}]
    paintUm metal1 [expr {$nTapCentre - $::contactLine / 2}] $pTop [expr {$nTapCentre + $::contactLine / 2}] $pBar
    paintUm metal1 [expr {$pTapCentre - $::contactLine / 2}] $nBar [expr {$pTapCentre + $::contactLine / 2}] $nBottom
    set pLow [expr {$pBar - $::combHeight}]
    set nHigh [expr {$nBar + $::combHeight}]
    set a0 [dict get $pPlan A0]
    bar [tcl::mathfunc::min {*}$a0] [tcl::mathfunc::max {*}$a0] $pLow $pBar
    set a1 [dict get $pPlan A1]
    bar [tcl::mathfunc::min {*}$a1] $nTapCentre $pLow $pBar
    set a0 [dict get $nPlan A0]
    bar $pTapCentre [tcl::mathfunc::max {*}$a0] $nBar $nHigh
    set a1 [dict get $nPlan A1]
    bar [tcl::mathfunc::min {*}$a1] [tcl::mathfunc::max {*}$a1] $nBar $nHigh

    # GAP
    # Lines from bar to bar, the deep n-well's tap at the leaf's right edge
    # with a line for the VDD track, and a substrate tap on VSS between the
    # n-well and the deep n-well.
    dict for {net x} $lines {
        paintUm metal1 [expr {$x - $::gapLine / 2}] $pTop [expr {$x + $::gapLine / 2}] $nBottom
    }
    tapStrip nsd nsc $vddTapX $nBottom $nTop
    set vddCentre [expr {$vddTapX + $::tapWidth / 2}]
    paintUm metal1 [expr {$vddCentre - $::contactLine / 2}] 0 [expr {$vddCentre + $::contactLine / 2}] $nTop
    tapStrip psd psc $::vssTapX $vssLow $vssHigh
    set vssCentre [expr {$::vssTapX + $::tapWidth / 2}]
    paintUm metal1 [expr {$vssCentre - $::contactLine / 2}] 0 [expr {$vssCentre + $::contactLine / 2}] $nTop

    # PORTS
    set middle [expr {($pTop + $nBottom) / 2}]
    foreach port {A0 A1 Y} index {1 2 3} {
        set x [dict get $lines $port]
        labelUm $port metal1 [expr {$x - 0.07}] [expr {$middle - 0.07}] [expr {$x + 0.07}] [expr {$middle + 0.07}] $index
    }
    labelUm S metal1 {*}$nsPad 4
    labelUm S_B metal1 {*}$nsbPad 5
    labelUm VDD metal1 [expr {$vddCentre - 0.07}] [expr {$middle - 0.07}] [expr {$vddCentre + 0.07}] [expr {$middle + 0.07}] 6
    labelUm VSS metal1 [expr {$vssCentre - 0.07}] [expr {$middle - 0.07}] [expr {$vssCentre + 0.07}] [expr {$middle + 0.07}] 7

    # The tree reads these: the hole it cuts, the span of the tracks, the
    # bars that a track's pad may run on to, the select rows and the n-well.
    property kind sorted
    property hole [lmap value $hole {um $value}]
    property tracks "0 [um $nTop]"
    property taps "[um $vssCentre] [um $pBar] [um $nBar]"
    property nwell [lmap value $nwell {um $value}]
    finishPair $name $pitch $nTop [list $nsbPad $nsPad $sPad $sbPad]
}

pairLeaf mux2_row 0.15
pairLeaf mux2_row_lp18 0.18
sortedLeaf mux2_sorted 2 4 0.18
sortedLeaf mux2_sorted_lp25 2 4 0.25
sortedLeaf mux2_sorted_half 1 2 0.18
