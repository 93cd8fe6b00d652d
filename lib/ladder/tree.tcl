namespace eval ladder {}

# TREE
# Places pair leaves as a binary tree, level 0 first from left to right, the
# parallel copies of a pair side by side. Every terminal runs on metal 1 from
# the pfets up to the nfets, and each net gets one metal 2 track across its
# terminals, from the left edge for an input and to the right edge for the
# output. Each level's select rows are metal 1 across its leaves, joined by
# a metal 3 line for each select net. The nfets sit in a deep n-well with its
# VDD ring. Row leaves share one p-well hole there, and every leaf's well
# taps go to the centre input. Sorted leaves bring their own n-wells and
# taps, each hole is cut where its leaf asks, and VDD and VSS take tracks to
# the leaves' taps.

proc ladder::tree {{given {}}} {
    set defaults {
        depth 4 levels {} inputs {} centre {} output Y selects {} prefix {}
        origin {0 0} vdd VDD vss VSS
    }
    set p [ladder::parameters ladder::tree $defaults $given]
    dict with p {}

    # ARGUMENTS
    if {![string is integer -strict $depth] || $depth < 1 || $depth > 8} {
        error "ladder::tree: depth must be an integer from 1 to 8, got '$depth'"
    }
    if {[catch {llength $levels} count] || $count != $depth} {
        error "ladder::tree: levels must give a leaf and a count for each of the $depth levels, got '$levels'"
    }
    foreach level $levels {
        if {[llength $level] != 2} {
            error "ladder::tree: each level is a leaf and a count, got '$level'"
        }
        lassign $level leafName copies
        if {![string is integer -strict $copies] || $copies < 1} {
            error "ladder::tree: the count of leaf '$leafName' must be a positive integer, got '$copies'"
        }
    }
    set width [expr {1 << $depth}]
    if {[catch {llength $inputs} count] || $count != $width} {
        error "ladder::tree: a tree of depth $depth takes $width inputs, got [expr {[catch {llength $inputs}] ? 0 : $count}]"
    }
    if {[llength [lsort -unique $inputs]] != $width} {
        error "ladder::tree: inputs must have distinct names, got '$inputs'"
    }
    if {$centre eq ""} {
        set centre [lindex $inputs [expr {$width / 2}]]
    }
    if {$centre ni $inputs} {
        error "ladder::tree: centre '$centre' is not one of the inputs"
    }
    if {$selects eq ""} {
        for {set level 0} {$level < $depth} {incr level} {
            lappend selects [list S$level S${level}_B]
        }
    }
    if {[catch {llength $selects} count] || $count != $depth} {
        error "ladder::tree: selects must give S and S_B for each of the $depth levels, got '$selects'"
    }
    foreach names $selects {
        if {[llength $names] != 2} {
            error "ladder::tree: each level's selects are two names, S and S_B, got '$names'"
        }
    }
    set names [concat $inputs [list $output $vdd $vss] {*}$selects]
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "ladder::tree: bad net name '$name'"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "ladder::tree: inputs, output, supplies and selects must not share names"
    }
    if {![ladder::integers $origin 2]} {
        error "ladder::tree: origin must be two integers, got '$origin'"
    }
    if {$prefix ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $prefix]} {
        error "ladder::tree: bad prefix '$prefix'"
    }
    for {set level 0} {$level < $depth - 1} {incr level} {
        for {set pair 0} {$pair < ($width >> ($level + 1))} {incr pair} {
            if {"${prefix}n${level}_$pair" in $names} {
                error "ladder::tree: '${prefix}n${level}_$pair' names a net inside the tree"
            }
        }
    }

    # LEAVES
    # Every leaf of a tree must share the rows that the tree draws across them,
    # and sorted leaves the height of their holes.
    set shape {}
    foreach level $levels {
        set leafName [lindex $level 0]
        set info [ladder::pairLeaf $leafName]
        set rows [dict remove $info bbox labels pitch]
        if {[dict get $rows kind] eq "sorted"} {
            lassign [dict get $rows hole] -> holeY0 -> holeY1
            dict set rows hole [list $holeY0 $holeY1]
            set rows [dict remove $rows nwell]
        }
        if {$shape eq ""} {
            set shape $rows
            set first $leafName
        } elseif {$rows ne $shape} {
            error "ladder::tree: leaf '$leafName' differs from leaf '$first' in its rows"
        }
    }

    # PLACEMENT
    # A sorted tree keeps room in the west for the deep n-well's VDD tap,
    # clear of the first leaf's VSS line.
    set sorted [expr {[dict get $shape kind] eq "sorted"}]
    set trackWidth [ladder::internal 0.26]
    set trackPitch [ladder::internal 0.40]
    set trackSpace [expr {$trackPitch - $trackWidth}]
    set dnwOverHole [ladder::internal 1.03]
    set ringOverDnw [ladder::internal 0.40]
    if {$sorted} {
        set firstHole [lindex [dict get [ladder::pairLeaf [lindex $levels 0 0]] hole] 0]
        set side [expr {max([ladder::internal 1.00], $ringOverDnw + $dnwOverHole - $firstHole)}]
    } else {
        set holeMargin [lindex [dict get $shape hole] 2]
        set side [expr {$holeMargin + $dnwOverHole + $ringOverDnw}]
    }
    set tapHeight [ladder::internal 0.29]
    set tapGap [ladder::internal 0.30]
    lassign $origin x0 y0
    # a sorted tree has no VSS bar below its leaves
    set leafY [expr {$y0 + ($sorted ? 0 : $tapHeight + $tapGap)}]

    set x [expr {$x0 + $side}]
    set placed {}
    set segments {}
    for {set level 0} {$level < $depth} {incr level} {
        lassign [lindex $levels $level] leafName copies
        set start $x
        for {set pair 0} {$pair < ($width >> ($level + 1))} {incr pair} {
            for {set copy 0} {$copy < $copies} {incr copy} {
                lappend placed [list $level $pair $copy $leafName $x]
                incr x [dict get [ladder::pairLeaf $leafName] pitch]
            }
        }
        lappend segments [list $start $x]
    }
    set xEnd $x
    set x1 [expr {$xEnd + ($sorted ? 0 : $side)}]
    lassign [dict get [ladder::pairLeaf [lindex $levels 0 0]] bbox] bx0 by0 bx1 by1
    if {!$sorted} {
        lassign [dict get $shape nwell] nwellX0 nwellY0 nwellX1 nwellY1
    }
    set dy [expr {$leafY - $by0}]

    # NETS
    # A pair's inputs are the outputs of the two pairs below it, or two tree
    # inputs on level 0.
    set nets [dict create]
    set bodyPorts [expr {$sorted ? {VSS VDD} : {PW}}]
    set bodyNets [expr {$sorted ? [list $vss $vdd] : [list $centre]}]
    set netName [list apply {{prefix depth output level pair} {
        if {$level == $depth - 1} {return $output}
        return ${prefix}n${level}_$pair
    }} $prefix $depth $output]
    foreach entry $placed {
        lassign $entry level pair copy leafName x
        set labels [dict get [ladder::pairLeaf $leafName] labels]
        if {$level == 0} {
            set in0 [lindex $inputs [expr {2 * $pair}]]
            set in1 [lindex $inputs [expr {2 * $pair + 1}]]
        } else {
            set in0 [{*}$netName [expr {$level - 1}] [expr {2 * $pair}]]
            set in1 [{*}$netName [expr {$level - 1}] [expr {2 * $pair + 1}]]
        }
        foreach port [list A0 A1 Y {*}$bodyPorts] net [list $in0 $in1 [{*}$netName $level $pair] {*}$bodyNets] {
            lassign [dict get $labels $port] lx0 ly0 lx1 ly1
            dict lappend nets $net [expr {$x + ($lx0 + $lx1) / 2 - $bx0}]
        }
    }

    # The ring's VDD tap of a sorted tree joins the VDD track.
    if {$sorted} {
        set ringTap [expr {$x0 + $ringOverDnw + [ladder::internal 0.2] + [ladder::internal 0.145]}]
        dict lappend nets $vdd $ringTap
    }

    # TRACKS
    # Left-edge assignment: nets in order of their left ends, each on the
    # lowest track that is free there.
    set overhang [expr {$trackWidth / 2 + [ladder::internal 0.06]}]
    set spans {}
    dict for {net xs} $nets {
        set low [expr {[tcl::mathfunc::min {*}$xs] - $overhang}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $overhang}]
        if {$net in $inputs || ($sorted && $net in [list $vss $vdd])} {set low $x0}
        if {$net eq $output} {set high $x1}
        lappend spans [list $net $low $high]
    }
    set ends {}
    set assigned {}
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $trackSpace > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set assigned $net [list $track $low $high]
    }
    # via.5a: the metal 1 must reach past each via at both ends
    lassign [dict get $shape tracks] ty0 ty1
    set reach [ladder::internal 0.03]
    incr ty0 $reach
    incr ty1 -$reach
    set available [expr {($ty1 - $ty0 - $trackWidth) / $trackPitch + 1}]
    if {[llength $ends] > $available} {
        error "ladder::tree: the nets need [llength $ends] metal 2 tracks and only $available fit between the leaves' strips"
    }

    # DRAWING
    set lineHalf [ladder::internal 0.07]
    foreach entry $placed {
        lassign $entry level pair copy leafName x
        ladder::place $leafName 0 $x $leafY ${prefix}l${level}_${pair}_$copy
        if {$sorted} continue
        lassign [dict get [ladder::pairLeaf $leafName] taps] tapX pTop nBottom
        set tapX [expr {$x + $tapX - $bx0}]
        ladder::paintBox metal1 [list [expr {$tapX - $lineHalf}] [expr {$pTop + $dy}] \
            [expr {$tapX + $lineHalf}] [expr {$nBottom + $dy}]]
    }

    # The tracks are spread over the strips' height, to keep their coupling
    # low, and each via gets a metal 1 pad on the narrow line below it.
    set pins [dict create]
    set half [expr {$trackWidth / 2}]
    set used [llength $ends]
    lassign [dict get $shape taps] tapX pTop nBottom
    set stripLow [expr {$pTop + $dy}]
    set stripHigh [expr {$nBottom + $dy}]
    set m1Space [ladder::internal 0.14]
    set spread [expr {$used > 1 ? max($trackPitch, ($ty1 - $ty0 - $trackWidth) / ($used - 1)) : $trackPitch}]
    dict for {net where} $assigned {
        lassign $where track low high
        set yc [expr {$ty0 + $dy + $half + $track * $spread}]
        ladder::paintBox metal2 [list $low [expr {$yc - $half}] $high [expr {$yc + $half}]]
        # A pad that ends short of a strip's wide line by less than m1.2
        # would leave a notch, so it is run on to the line.
        set padLow [expr {$yc - $half - $reach}]
        set padHigh [expr {$yc + $half + $reach}]
        if {$padLow > $stripLow && $padLow < $stripLow + $m1Space} {set padLow $stripLow}
        if {$padHigh < $stripHigh && $padHigh > $stripHigh - $m1Space} {set padHigh $stripHigh}
        foreach xc [dict get $nets $net] {
            ladder::paintBox metal1 [list [expr {$xc - $half}] $padLow [expr {$xc + $half}] $padHigh]
            ladder::paintBox via1 [list [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]]
        }
        if {$net in $inputs || ($sorted && $net in [list $vss $vdd])} {
            dict set pins $net [list metal2 $low [expr {$yc - $half}] [expr {$low + $trackWidth}] [expr {$yc + $half}]]
        } elseif {$net eq $output} {
            dict set pins $net [list metal2 [expr {$high - $trackWidth}] [expr {$yc - $half}] $high [expr {$yc + $half}]]
        } else {
            box values $low [expr {$yc - $half}] [expr {$low + $trackWidth}] [expr {$yc + $half}]
            label $net c metal2
        }
    }

    # SELECTS
    set lineHalf [ladder::internal 0.20]
    set viaHalf [ladder::internal 0.14]
    set top [expr {$by1 + $dy}]
    set level 0
    foreach segment $segments names $selects {
        lassign $segment sx0 sx1
        lassign $names select selectBar
        set lineX [dict create $select [expr {$sx0 + [ladder::internal 0.5]}] \
                               $selectBar [expr {$sx0 + [ladder::internal 1.3]}]]
        foreach {net ry0 ry1} [dict get $shape rows] {
            set name [expr {$net eq "S" ? $select : $selectBar}]
            set ry0 [expr {$ry0 + $dy}]
            set ry1 [expr {$ry1 + $dy}]
            ladder::paintBox metal1 [list [expr {$sx0 + [ladder::internal 0.1]}] $ry0 \
                [expr {$sx1 - [ladder::internal 0.1]}] $ry1]
            set xc [dict get $lineX $name]
            set yc [expr {($ry0 + $ry1) / 2}]
            ladder::paintBox via1 [list [expr {$xc - $half}] $ry0 [expr {$xc + $half}] $ry1]
            ladder::paintBox metal2 [list [expr {$xc - $lineHalf}] [expr {$yc - $lineHalf}] \
                [expr {$xc + $lineHalf}] [expr {$yc + $lineHalf}]]
            ladder::paintBox via2 [list [expr {$xc - $viaHalf}] [expr {$yc - $viaHalf}] \
                [expr {$xc + $viaHalf}] [expr {$yc + $viaHalf}]]
        }
        dict for {name xc} $lineX {
            set line [list [expr {$xc - $lineHalf}] $leafY [expr {$xc + $lineHalf}] $top]
            ladder::paintBox metal3 $line
            dict set pins $name [list metal3 {*}$line]
        }
        incr level
    }

    # WELLS
    # One hole for a row tree; a sorted tree cuts each leaf's own.
    lassign [dict get $shape hole] hy0 hy1
    if {$sorted} {
        set holes {}
        foreach entry $placed {
            set x [lindex $entry 4]
            lassign [dict get [ladder::pairLeaf [lindex $entry 3]] hole] hx0 -> hx1
            lappend holes [list [expr {$x + $hx0 - $bx0}] [expr {$hy0 + $dy}] [expr {$x + $hx1 - $bx0}] [expr {$hy1 + $dy}]]
        }
        set hole [list [lindex $holes 0 0] [expr {$hy0 + $dy}] [lindex $holes end 2] [expr {$hy1 + $dy}]]
        set deep [ladder::shrink $hole [expr {-$dnwOverHole}]]
        lset deep 0 [expr {$x0 + $ringOverDnw}]
        lset deep 2 [expr {max([lindex $deep 2], $xEnd - $ringOverDnw)}]
    } else {
        set hole [list [expr {$x0 + $side - $holeMargin}] [expr {$hy0 + $dy}] \
                       [expr {$xEnd + $holeMargin}] [expr {$hy1 + $dy}]]
        set holes [list $hole]
        set deep [ladder::shrink $hole [expr {-$dnwOverHole}]]
    }
    set ring [ladder::shrink $deep [expr {-$ringOverDnw}]]
    ladder::paintBox dnwell $deep
    ladder::paintBox nwell $ring
    foreach cut $holes {
        box values {*}$cut
        erase nwell
    }

    # VDD tap in the west side of the ring; a row tree's VSS tap along the
    # bottom. A sorted tree's VDD track has its pin at the west edge.
    set tapWidth [ladder::internal 0.29]
    set tapX [expr {[lindex $deep 0] + [ladder::internal 0.2]}]
    set vddBox [ladder::tapBar nsd nsc [list $tapX [lindex $hole 1] [expr {$tapX + $tapWidth}] [lindex $hole 3]]]
    if {$sorted} {
        lassign [dict get $shape tracks] trackLow trackHigh
        set half [ladder::internal 0.13]
        ladder::paintBox metal1 [list [expr {$ringTap - $half}] [expr {$trackLow + $dy}] \
            [expr {$ringTap + $half}] [expr {$trackHigh + $dy}]]
    } else {
        dict set pins $vdd [list metal1 {*}$vddBox]
        set vssBox [ladder::tapBar psd psc [list $x0 $y0 $x1 [expr {$y0 + $tapHeight}]]]
        dict set pins $vss [list metal1 {*}$vssBox]
    }
    select clear
    set x1 [expr {max($x1, [lindex $ring 2])}]

    set bbox [list $x0 $y0 $x1 [expr {max($top, [lindex $ring 3])}]]
    set order [concat $inputs [list $output] {*}$selects [list $vdd $vss]]
    set ordered [dict create]
    foreach name $order {
        dict set ordered $name [dict get $pins $name]
    }
    if {$sorted} {
        set nwell {}
        foreach entry $placed {
            set x [lindex $entry 4]
            lassign [dict get [ladder::pairLeaf [lindex $entry 3]] nwell] wx0 wy0 wx1 wy1
            lappend nwell [list [expr {$x + $wx0 - $bx0}] [expr {$wy0 + $dy}] [expr {$x + $wx1 - $bx0}] [expr {$wy1 + $dy}]]
        }
    } else {
        set nwell [list [expr {$x0 + $side + $nwellX0}] [expr {$nwellY0 + $dy}] \
                        [expr {$xEnd + $nwellX1}] [expr {$nwellY1 + $dy}]]
        set holes $hole
    }
    return [dict create bbox $bbox pins $ordered tracks [llength $ends] available $available \
                hole $holes deep $deep nwell $nwell]
}

# A tap bar with its contacts, li and metal 1; returns the metal 1 box.
# The contacts keep licon.7 along the bar and li.5 holds by the li's reach.
proc ladder::tapBar {type contact bar} {
    lassign $bar x0 y0 x1 y1
    set across [ladder::internal 0.06]
    set along [ladder::internal 0.12]
    set reach [ladder::internal 0.04]
    if {$x1 - $x0 >= $y1 - $y0} {
        set cut [list [expr {$x0 + $along}] [expr {$y0 + $across}] [expr {$x1 - $along}] [expr {$y1 - $across}]]
        set li [list [expr {$x0 + $reach}] [expr {$y0 + $across}] [expr {$x1 - $reach}] [expr {$y1 - $across}]]
    } else {
        set cut [list [expr {$x0 + $across}] [expr {$y0 + $along}] [expr {$x1 - $across}] [expr {$y1 - $along}]]
        set li [list [expr {$x0 + $across}] [expr {$y0 + $reach}] [expr {$x1 - $across}] [expr {$y1 - $reach}]]
    }
    ladder::paintBox $type $bar
    ladder::paintBox $contact $cut
    ladder::paintBox locali $li
    ladder::paintBox mcon $cut
    ladder::paintBox metal1 $bar
    return $bar
}

# The abutment box, pitch, port labels and rows of a pair leaf. The rows are
# properties that leaf/switch.tcl writes into each pair leaf.
proc ladder::pairLeaf {name} {
    variable pairLeaves
    variable top
    if {[info exists pairLeaves($name)]} {
        return $pairLeaves($name)
    }
    set info [ladder::leaf $name]
    load $name -silent
    set rows [dict create]
    foreach key {hole tracks taps rows nwell kind} {
        set value [property $key]
        if {$value eq ""} {
            load $top -silent
            error "ladder::tree: leaf '$name' is not a pair leaf (it has no '$key' property)"
        }
        dict set rows $key $value
    }
    load $top -silent
    set body [dict get $rows kind]
    if {$body ni {row sorted}} {
        error "ladder::tree: leaf '$name' is of kind '$body', not row or sorted"
    }
    foreach port [list A0 A1 Y [expr {$body eq "row" ? "PW" : "VSS"}]] {
        if {![dict exists $info labels $port]} {
            error "ladder::tree: leaf '$name' has no port $port"
        }
    }
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    set pairLeaves($name) [dict merge $rows [dict create bbox [dict get $info bbox] \
        labels [dict get $info labels] pitch [expr {$bx1 - $bx0}]]]
    return $pairLeaves($name)
}
