package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]
source [file join $root sizing sizing.tcl]

set scratch [scratchFolder gradient-test]

set gradient 0.01
set unitCount 256

# LAYOUT
# ladder256 is built once from a copy of the sources, so that the test
# never writes into build/ of the working tree.
proc builtLayout {} {
    if {[info exists ::layout]} {
        return $::layout
    }
    set copy [sourceCopy source]
    lassign [runMagic $copy [file join $copy designs ladder256 build.tcl]] code output
    if {$code != 0} {
        error "ladder256 build failed: [lindex [split [string trim $output] \n] end]"
    }
    set ::layout [file join $copy build mag ladder256.mag]
    return $::layout
}

# Returns the centre {x y} of each res_unit use, by string position, in
# internal units. Magic maps child (x, y) to (a x + b y + c, d x + e y + f)
# and writes the use's box in child coordinates.
proc unitCentres {path count} {
    if {[catch {readText $path} text]} {
        error "gradient: cannot read '$path'"
    }
    set transforms [dict create]
    set boxes [dict create]
    set position ""
    foreach line [split $text \n] {
        if {[regexp {^use\s+res_unit\s+unit_(\d+)(?:\s+\S+)?\s*$} $line -> number]} {
            set position [scan $number %d]
            if {[dict exists $transforms $position] || [dict exists $boxes $position]} {
                error "gradient: '$path' places unit_$position twice"
            }
            continue
        }
        if {[regexp {^(use|<<)} $line]} {
            set position ""
            continue
        }
        if {$position eq ""} continue
        if {[string match "transform*" $line]} {
            if {![regexp {^transform((?:\s+-?\d+){6})\s*$} $line -> values]} {
                error "gradient: '$path' has a garbled transform for unit_$position: '$line'"
            }
            dict set transforms $position $values
        } elseif {[string match "box*" $line]} {
            if {![regexp {^box((?:\s+-?\d+){4})\s*$} $line -> values]} {
                error "gradient: '$path' has a garbled box for unit_$position: '$line'"
            }
            dict set boxes $position $values
        }
    }

    set centres {}
    for {set p 0} {$p < $count} {incr p} {
        if {![dict exists $transforms $p] || ![dict exists $boxes $p]} {
            error "gradient: '$path' has no placed unit_$p"
        }
        lassign [dict get $transforms $p] a b c d e f
        lassign [dict get $boxes $p] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        lappend centres [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
    }
    if {[dict size $transforms] != $count} {
        error "gradient: '$path' places [dict size $transforms] units, $count expected"
    }
    return $centres
}

# UNIT VALUES
proc gradientValues {centres axis gradient} {
    set index [dict get {x 0 y 1} $axis]
    set places [lmap centre $centres {lindex $centre $index}]
    set low [tcl::mathfunc::min {*}$places]
    set high [tcl::mathfunc::max {*}$places]
    if {$high <= $low} {
        error "gradient: all units share one $axis, so a gradient in $axis cannot be applied"
    }
    set middle [expr {($low + $high) / 2.0}]
    return [lmap place $places {expr {1.0 + $gradient * ($place - $middle) / ($high - $low)}}]
}

# NGSPICE
proc writeDeck {path values} {
    set count [llength $values]
    set lines [list "Gradient string of $count units in series, each 1000 ohms times its unit value"]
    lappend lines "vlow t0 0 0"
    set k 0
    foreach value $values {
        lappend lines [format "r%d t%d t%d %.12g" $k $k [expr {$k + 1}] [expr {1000.0 * $value}]]
        incr k
    }
    lappend lines "vref t$count 0 1" "" ".control" "set num_threads=1" "set numdgt=12" "op"
    for {set first 0} {$first < $count} {incr first 16} {
        set taps {}
        for {set k $first} {$k < min($first + 16, $count)} {incr k} {
            lappend taps v(t$k)
        }
        lappend lines "print [join $taps]"
    }
    lappend lines ".endc" ".end" ""
    writeText $path [join $lines \n]
}

proc tapVoltages {deck count} {
    set output [sizing::ngspice $deck]
    set printed [dict create]
    foreach {-> k value} [regexp -all -line -inline {^v\(t(\d+)\)\s*=\s*(\S+)\s*$} $output] {
        dict set printed $k $value
    }
    set voltages {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $printed $k] || ![string is double -strict [dict get $printed $k]]} {
            error "ngspice -b $deck printed no v(t$k)"
        }
        lappend voltages [dict get $printed $k]
    }
    return $voltages
}

# Worst |INL| in LSB over the taps, from the line through the first and last.
proc worstInl {voltages} {
    set last [expr {[llength $voltages] - 1}]
    set bottom [lindex $voltages 0]
    set lsb [expr {([lindex $voltages end] - $bottom) / $last}]
    if {$lsb <= 0} {
        error "gradient: the taps do not rise, LSB is $lsb V"
    }
    set worst 0.0
    for {set k 0} {$k <= $last} {incr k} {
        set worst [expr {max($worst, abs(([lindex $voltages $k] - $bottom) / $lsb - $k))}]
    }
    return $worst
}

proc residual {centres axis name} {
    set deck [file join $::scratch $name.sp]
    writeDeck $deck [gradientValues $centres $axis $::gradient]
    return [worstInl [tapVoltages $deck [llength $centres]]]
}

proc builtResidual {axis} {
    return [residual [unitCentres [builtLayout] $::unitCount] $axis built_$axis]
}

# Copies the built layout with one substitution made, which must apply once.
proc alteredLayout {name pattern replacement} {
    set text [readText [builtLayout]]
    if {[regsub -line $pattern $text $replacement altered] != 1} {
        error "alteredLayout: '$pattern' does not occur once in the built layout"
    }
    set path [file join $::scratch $name]
    writeText $path $altered
    return $path
}

# READER
test gradient-grid {the built ladder256 places 256 units on 16 columns and 16 rows} -body {
    set centres [unitCentres [builtLayout] $unitCount]
    list [llength $centres] \
        [llength [lsort -unique -real [lmap centre $centres {lindex $centre 0}]]] \
        [llength [lsort -unique -real [lmap centre $centres {lindex $centre 1}]]]
} -result {256 16 16}

test gradient-missing-mag {a layout that is not there fails by name} -body {
    errorOf {unitCentres [file join $scratch nosuch.mag] $unitCount}
} -match glob -result "*cannot read '*nosuch.mag'*"

test gradient-garbled-transform {a unit with a garbled transform fails by name} -body {
    set path [alteredLayout garbled.mag {^(use res_unit\s+unit_37\n(?:timestamp .*\n)?)transform .*$} {\1transform 1 0 x 0 1}]
    errorOf {unitCentres $path $unitCount}
} -match glob -result "*'*garbled.mag' has a garbled transform for unit_37*"

test gradient-missing-unit {a layout with one unit missing fails by name} -body {
    set path [alteredLayout short.mag {^use res_unit\s+unit_200\n(?:(?:timestamp|transform|box) .*\n)*} {}]
    errorOf {unitCentres $path $unitCount}
} -match glob -result "*'*short.mag' has no placed unit_200*"

test gradient-flat {units that share one row cannot take a gradient in y} -body {
    errorOf {gradientValues {{0 5} {1 5} {2 5}} y $gradient}
} -match glob -result "*all units share one y*"

# RESIDUALS
test gradient-chosen-y {the built ordering leaves under 0.1 LSB for a 1 % gradient in y} -body {
    set value [builtResidual y]
    list [expr {$value < 0.1}] [near $value 0.0800 1e-3]
} -result {1 ok}

test gradient-chosen-x {the built ordering leaves under 0.1 LSB for a 1 % gradient in x} -body {
    set value [builtResidual x]
    list [expr {$value < 0.1}] [near $value 0.0259 1e-3]
} -result {1 ok}

test gradient-order-agrees {the layout and ngspice agree with ladder::order for interleaved} -body {
    source [file join $root lib ladder order.tcl]
    set expected [dict get [ladder::order {ordering interleaved}] residual]
    list [near [builtResidual x] [dict get $expected x] 1e-3] \
        [near [builtResidual y] [dict get $expected y] 1e-3]
} -result {ok ok}

# The sequential positions are written out here rather than taken from
# ladder::order, so that a fault shared by the two calculations cannot hide.
test gradient-sequential {rows in sequential order leave over 0.1 LSB in y} -body {
    set centres {}
    for {set p 0} {$p < $unitCount} {incr p} {
        lappend centres [list [expr {$p % 16}] [expr {$p / 16}]]
    }
    set value [residual $centres y sequential_y]
    list [expr {$value > 0.1}] [near $value 0.339 1e-3] [near [residual $centres x sequential_x] 0.0212 1e-3]
} -result {1 ok ok}

# NGSPICE FAILURES
test gradient-ngspice-broken {a deck that ngspice cannot read fails} -body {
    errorOf {worstInl [tapVoltages [file join $root tests cases gradient_broken.sp] 4]}
} -match glob -result "ngspice -b *gradient_broken.sp*"

test gradient-ngspice-missing {a deck that is not there fails} -body {
    errorOf {worstInl [tapVoltages [file join $scratch nosuch.sp] $unitCount]}
} -match glob -result "ngspice -b *nosuch.sp failed*"

test gradient-no-rise {taps that do not rise fail rather than read as zero} -body {
    errorOf {worstInl {0.0 0.0 0.0}}
} -match glob -result "*taps do not rise*"

file delete -force $scratch
cleanupTests
