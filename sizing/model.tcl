# UNIT MODEL
proc sizing::unit {kit width length values temp} {
    set names [dict create w $width l $length sw_polycd [dict get $values polycd]]
    set path [file join [dict get $kit folder] continuous/models_resistors.spice]
    foreach name {rbody_dw weff leff} {
        dict set names $name [evaluate [dict get $kit $name] $names $path $name]
    }
    foreach part {head body} {
        set w [evaluate [dict get $kit ${part}_w] $names $path "w of r$part"]
        set l [evaluate [dict get $kit ${part}_l] $names $path "l of r$part"]
        set delta [expr {$temp - [dict get $kit ${part}_tnom]}]
        set thermal [expr {1.0 + [dict get $kit ${part}_tc1] * $delta + [dict get $kit ${part}_tc2] * $delta ** 2}]
        if {$part eq "head"} {
            set sheet [expr {[dict get $kit rhead_ps] * [dict get $values head_res]}]
        } else {
            set sheet [dict get $values rs]
        }
        set r($part) [expr {$sheet * $l / $w * $thermal}]
    }
    variable mismatch_section
    set factor [dict get $kit section $mismatch_section mismatch_factor]
    set s_body [expr {[dict get $kit mm_body] * $factor / sqrt($width * $length)}]
    set s_head [expr {[dict get $kit mm_head] * $factor / sqrt($width)}]
    set total [expr {$r(head) + $r(body)}]
    return [dict create r $total r_head $r(head) r_body $r(body) \
        sigma [expr {hypot($s_body * $r(body), $s_head * $r(head)) / $total}] \
        sigma_body [expr {$s_body * $r(body) / $total}] \
        sigma_head [expr {$s_head * $r(head) / $total}]]
}

# BOUNDS
proc sizing::string_current {r} {
    variable vref
    variable bits
    return [expr {$vref / (2 ** $bits * $r)}]
}

# Mid-scale tap source R * k * (N - k) / N at k = N/2, with the tree, settling a
# half-scale step to 0.5 LSB.
proc sizing::settling_time {r} {
    variable bits
    variable tree_resistance
    variable load
    set size [expr {2 ** $bits}]
    return [expr {log($size) * ($r * $size / 4.0 + $tree_resistance) * $load}]
}

proc sizing::failures {sigma current settle} {
    variable sigma_max
    variable current_max
    variable settle_max
    set result {}
    if {!($sigma <= $sigma_max)} {lappend result sigma_e}
    if {!($current <= $current_max)} {lappend result current}
    if {!($settle <= $settle_max)} {lappend result settling}
    return $result
}

proc sizing::greatest {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {set best $key}
    }
    return $best
}

proc sizing::pick {candidates} {
    set best ""
    foreach candidate $candidates {
        if {[llength [dict get $candidate failures]]} continue
        if {$best eq "" || [dict get $candidate area] < [dict get $best area]} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "no unit width meets every bound"
    }
    return $best
}

# SWEEP
proc sizing::least_length {kit width typicalValues temp} {
    variable sigma_max
    variable length_first
    variable length_step
    variable length_last
    set steps [expr {round(($length_last - $length_first) / $length_step)}]
    for {set i 0} {$i <= $steps} {incr i} {
        set length [expr {round(($length_first + $i * $length_step) * 100.0) / 100.0}]
        if {[dict get [unit $kit $width $length $typicalValues $temp] sigma] <= $sigma_max} {
            return $length
        }
    }
    return ""
}

proc sizing::candidate {kit model width corners cornerValues} {
    variable typical
    set temp [dict get $corners $typical temp]
    set length [least_length $kit $width [dict get $cornerValues $typical] $temp]
    set result [dict create model $model w $width l $length]
    if {$length eq ""} {
        dict set result failures sigma_e
        return $result
    }
    set currents [dict create]
    set settles [dict create]
    dict for {name corner} $corners {
        set values [unit $kit $width $length [dict get $cornerValues $name] [dict get $corner temp]]
        dict set result corner $name $values
        dict set currents $name [string_current [dict get $values r]]
        dict set settles $name [settling_time [dict get $values r]]
    }
    set typicalUnit [dict get $result corner $typical]
    foreach key {sigma sigma_body sigma_head} {
        dict set result $key [dict get $typicalUnit $key]
    }
    set currentCorner [greatest $currents]
    set settleCorner [greatest $settles]
    dict set result current [dict get $currents $currentCorner]
    dict set result current_corner $currentCorner
    dict set result settle [dict get $settles $settleCorner]
    dict set result settle_corner $settleCorner
    dict set result area [expr {$width * $length}]
    dict set result failures [failures [dict get $result sigma] [dict get $result current] [dict get $result settle]]
    return $result
}

proc sizing::design {kit corners} {
    variable typical
    if {![dict exists $corners $typical]} {
        error "limits have no corner $typical"
    }
    set cornerValues [dict create]
    dict for {name corner} $corners {
        dict set cornerValues $name [corner_values $kit $corner]
    }
    set candidates {}
    dict for {model width} [dict get $kit widths] {
        lappend candidates [candidate $kit $model $width $corners $cornerValues]
    }
    return [dict create corners $corners corner_values $cornerValues candidates $candidates pick [pick $candidates]]
}
