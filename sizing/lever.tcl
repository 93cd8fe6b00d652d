source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval lever {
    variable target 418.0                   ;# unit at tt, ohm
    variable sigma_corners {tt ff}
}

# INPUTS
proc lever::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

proc lever::present {} {
    set child [interp create]
    set status [catch {
        $child eval [list source $::sizing::unit_file]
        dict create model [$child eval {set unit_model}] w [$child eval {set unit_w}] l [$child eval {set unit_l}]
    } result]
    interp delete $child
    if {$status} {
        error "$::sizing::unit_file: $result"
    }
    return $result
}

proc lever::setup {} {
    set kit [sizing::read_kit [kit_folder]]
    set corners [sizing::read_corners $::sizing::limits_file]
    foreach name [list $::sizing::typical {*}$::lever::sigma_corners] {
        if {![dict exists $corners $name]} {
            error "$::sizing::limits_file: no corner $name"
        }
    }
    set values [dict create]
    dict for {name corner} $corners {
        dict set values $name [sizing::corner_values $kit $corner]
    }
    return [dict create kit $kit corners $corners values $values]
}

proc lever::unit {setup width length corner} {
    return [sizing::unit [dict get $setup kit] $width $length [dict get $setup values $corner] \
        [dict get $setup corners $corner temp]]
}

proc lever::finite {value} {
    if {![string is double -strict $value]} {return 0}
    if {[catch {expr {$value == $value && abs($value) <= 1.7976931348623157e308}} ok]} {return 0}
    return $ok
}

# LENGTH SEARCH
proc lever::least {test what} {
    set first $::sizing::length_first
    set step $::sizing::length_step
    set steps [expr {round(($::sizing::length_last - $first) / $step)}]
    for {set i 0} {$i <= $steps} {incr i} {
        set length [expr {round(($first + $i * $step) * 100.0) / 100.0}]
        if {[{*}$test $length]} {
            return $length
        }
    }
    error "no length from $first to $::sizing::length_last um gives $what"
}

# The length is rounded up to the grid, so the unit is never below the target
# and its ff current is never above the figure the target implies.
proc lever::target_length {setup width target} {
    set test {{setup width target length} {
        expr {[dict get [unit $setup $width $length $::sizing::typical] r] >= $target}
    } ::lever}
    return [least [list apply $test $setup $width $target] "R >= $target ohm at $::sizing::typical"]
}

proc lever::current_length {setup width} {
    set test {{setup width length} {
        foreach name [dict keys [dict get $setup corners]] {
            set r [dict get [unit $setup $width $length $name] r]
            if {!([sizing::string_current $r] <= $::sizing::current_max)} {return 0}
        }
        return 1
    } ::lever}
    return [least [list apply $test $setup $width] "a string current within [format %.0f [expr {$::sizing::current_max * 1e6}]] uA"]
}

# FIGURES
proc lever::figures {setup width length strings} {
    variable sigma_corners
    set typical $::sizing::typical
    set names [dict keys [dict get $setup corners]]
    foreach name $names {
        set values($name) [unit $setup $width $length $name]
    }

    set result [dict create l $length]
    foreach name $names {
        dict set result r_$name [dict get $values($name) r]
    }
    foreach name $sigma_corners {
        foreach key {sigma sigma_body sigma_head} {
            dict set result ${key}_$name [dict get $values($name) $key]
        }
    }
    set currents [dict create]
    set settles [dict create]
    foreach name $names {
        dict set currents $name [sizing::string_current [dict get $values($name) r]]
        dict set settles $name [sizing::settling_time [dict get $values($name) r]]
        dict set result current_$name [dict get $currents $name]
    }
    foreach name $sigma_corners {
        dict set result inl_mc_$name [sizing::predicted_inl $strings [dict get $values($name) sigma]]
    }
    set settleCorner [sizing::greatest $settles]
    dict set result settle [dict get $settles $settleCorner]
    dict for {key value} $result {
        if {![finite $value]} {
            error "$key at l = $length um is not a finite number ($value)"
        }
    }

    dict set result settle_corner $settleCorner
    dict set result bounds [sizing::failures [dict get $result sigma_$typical] \
        [dict get $currents [sizing::greatest $currents]] [dict get $result settle]]
    return $result
}

# REPORT
proc lever::value_text {key value} {
    switch -glob -- $key {
        l {return [format "%.2f um" $value]}
        r_* {return [format "%.2f ohm" $value]}
        current_* {return [format "%.3f uA" [expr {$value * 1e6}]]}
        sigma* {return "[sizing::percent $value] %"}
        inl_mc_* {return [format "%.3f LSB" $value]}
        settle {return [format "%.0f ns" [expr {$value * 1e9}]]}
        bounds {return [expr {[llength $value] ? "fails [join $value {, }]" : "met"}]}
        default {return $value}
    }
}

proc lever::report {unit setup target strings units} {
    set names [dict keys [dict get $setup corners]]
    set typical $::sizing::typical
    set lines [list "model = [dict get $unit model]" "w = [dict get $unit w] um" \
        "target_r_$typical = [format %.1f $target] ohm" \
        "target_rounding = up (a shorter unit draws more current), the least length on the [format %.2f $::sizing::length_step] um grid with R at $typical >= [format %.1f $target] ohm" \
        "current_max = [format %.0f [expr {$::sizing::current_max * 1e6}]] uA at [join $names {, }], VREFH = $::sizing::vref V" \
        "mc_factor = [format %.3f [dict get $strings factor]] ([dict get $strings count] strings of\
[expr {2 ** $::sizing::bits}] units, sigma_e [sizing::percent [dict get $strings sigma_e]] %, seed [dict get $strings seed])"]
    dict for {label figures} $units {
        lappend lines ""
        dict for {key value} $figures {
            if {$key eq "settle_corner"} continue
            set text [value_text $key $value]
            if {$key eq "settle"} {append text " ([dict get $figures settle_corner])"}
            lappend lines "$label.$key = $text"
        }
    }

    set rows {}
    dict for {label figures} $units {
        set resistances [lmap name $names {format %.1f [dict get $figures r_$name]}]
        set currents [lmap name $names {format %.2f [expr {[dict get $figures current_$name] * 1e6}]}]
        set sigmas [lmap name $::lever::sigma_corners {sizing::percent [dict get $figures sigma_$name]}]
        lappend rows [list $label [format %.2f [dict get $figures l]] [join $resistances " / "] [join $sigmas " / "] \
            [join $currents " / "] [format %.3f [dict get $figures inl_mc_$typical]] \
            [value_text bounds [dict get $figures bounds]]]
    }
    lappend lines "" [sizing::rst_table [list unit "l (um)" "R [join $names /] (ohm)" \
        "sigma_e [join $::lever::sigma_corners /] (%)" "current [join $names /] (uA)" \
        "inl_mc $typical (LSB)" bounds] $rows]
    return [join $lines \n]
}

# MAIN
proc lever::main {arguments} {
    variable target
    if {[llength $arguments]} {
        error "usage: tclsh sizing/lever.tcl"
    }
    set setup [setup]
    set unit [present]
    set width [dict get $unit w]
    set strings [sizing::string_monte_carlo $::sizing::bits $::sizing::sigma_max \
        $::sizing::string_count $::sizing::string_seed]
    if {![finite [dict get $strings factor]]} {
        error "mc_factor is not a finite number ([dict get $strings factor])"
    }
    set units [dict create]
    foreach {label length} [list present [dict get $unit l] \
        target [target_length $setup $width $target] \
        limit [current_length $setup $width]] {
        dict set units $label [figures $setup $width $length $strings]
    }
    puts [report $unit $setup $target $strings $units]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lever::main $::argv} message]} {
        puts stderr "lever: $message"
        exit 1
    }
}
