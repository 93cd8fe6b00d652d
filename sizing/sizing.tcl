namespace eval sizing {
    # INPUTS
    variable bits 8
    variable vref 1.8                       ;# VREFH - VREFL, V
    variable sigma_max 0.01                 ;# unit mismatch target
    variable current_max 20e-6              ;# string_current row, A
    variable settle_max 500e-9              ;# half of the settling row, s
    variable tree_resistance [expr {8 * 4e3}] ;# eight 4/8 um gates at ss, 125 C, 1.62 V, ohm
    variable load 1e-12                     ;# on OUT, F
    variable length_first 0.50              ;# drawn length sweep, um
    variable length_step 0.01
    variable length_last 50.00
    variable typical tt                     ;# corner that sigma_e is judged at
    variable mismatch_section tt_mm         ;# kit section of the Monte Carlo deck
    variable string_seed 1
    variable string_count 4000
    variable deck_instances 1000
    variable deck_seed 7

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits_file [file join $root signoff rstring8.limits.toml]
    variable doc_file [file join $root doc sizing.rst]
    variable unit_file [file join $root sizing unit.tcl]
    variable deck_file [file join $root tests cases sizing_unit_mc.sp]

    variable body_model sky130_fd_pr__res_high_po
    variable body_card sky130_fd_pr__res_generic_pobody
    variable files {
        global     continuous/models_global.spice
        resistors  continuous/models_resistors.spice
        widths     rescap/sky130_fd_pr__model__res.model.spice
        library    sky130.lib.spice
    }
}

# DOCUMENT TABLE
proc sizing::document_bits {} {
    return {2 4 8 12 16 20 24}
}

proc sizing::inl_ratio {bits} {
    return [expr {0.5 * 2.0 ** ($bits / 2.0)}]
}

proc sizing::sqnr {bits} {
    return [expr {1.76 + 6.02 * $bits}]
}

# DAC Error Simulation prints its numbers from JavaScript, which drops trailing zeros.
proc sizing::js_number {value} {
    set text [format %.2f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {set text 0}
    return $text
}

proc sizing::document_rows {} {
    set bits {}
    set ratios {}
    set sqnrs {}
    foreach b [document_bits] {
        append bits $b
        append ratios [js_number [inl_ratio $b]]
        append sqnrs [js_number [sqnr $b]]
    }
    return [list bits $bits ratio $ratios sqnr $sqnrs]
}

# Solves 3 * sigma_INLmax <= 0.5 LSB for sigma_e.
proc sizing::sigma_bound {bits} {
    return [expr {0.5 / (3.0 * [inl_ratio $bits])}]
}

# STRING MONTE CARLO
proc sizing::normal {} {
    return [expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}]
}

proc sizing::tap_voltages {units} {
    set total 0.0
    foreach r $units {set total [expr {$total + $r}]}
    set taps {}
    set sum 0.0
    foreach r $units {
        lappend taps [expr {$sum / $total}]
        set sum [expr {$sum + $r}]
    }
    return $taps
}

# INL with the endpoint fit through the first and last tap, in LSB.
proc sizing::inl {taps} {
    set last [expr {[llength $taps] - 1}]
    set first [lindex $taps 0]
    set lsb [expr {([lindex $taps end] - $first) / $last}]
    set result {}
    set code 0
    foreach v $taps {
        lappend result [expr {($v - $first) / $lsb - $code}]
        incr code
    }
    return $result
}

proc sizing::max_abs {values} {
    set worst 0.0
    foreach v $values {
        if {abs($v) > $worst} {set worst [expr {abs($v)}]}
    }
    return $worst
}

proc sizing::mean_sigma {values} {
    set n [llength $values]
    set sum 0.0
    foreach v $values {set sum [expr {$sum + $v}]}
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values {set squares [expr {$squares + ($v - $mean) ** 2}]}
    return [list $mean [expr {sqrt($squares / ($n - 1))}]]
}

# Largest |INL| of strings of 2^bits units with relative sigma sigma_e, against the mid-scale
# sigma 0.5 * 2^(B/2) * sigma_e of DAC Error Simulation, section DAC Theory.
proc sizing::string_monte_carlo {bits sigma_e count seed} {
    set size [expr {2 ** $bits}]
    set mid [expr {$size / 2}]
    expr {srand($seed)}
    set worst {}
    set middle {}
    for {set s 0} {$s < $count} {incr s} {
        set units {}
        for {set i 0} {$i < $size} {incr i} {
            lappend units [expr {1.0 + $sigma_e * [normal]}]
        }
        set profile [inl [tap_voltages $units]]
        lappend worst [max_abs $profile]
        lappend middle [lindex $profile $mid]
    }
    set reference [expr {[inl_ratio $bits] * $sigma_e}]
    lassign [mean_sigma $worst] mean sigma
    lassign [mean_sigma $middle] -> mid_sigma
    return [dict create count $count seed $seed sigma_e $sigma_e \
        mean [expr {$mean / $reference}] sigma [expr {$sigma / $reference}] \
        factor [expr {($mean + 3.0 * $sigma) / $reference}] \
        mid_sigma [expr {$mid_sigma / $sigma_e}]]
}

# SPICE FILES
proc sizing::read_text {path} {
    if {![file isfile $path]} {
        error "$path: model file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Cards with comments removed and continuation lines joined.
proc sizing::cards {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line]} continue
        regsub {;.*$} $line {} line
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $result]} {
                lset result end "[lindex $result end] $rest"
            }
            continue
        }
        if {[string trim $line] ne ""} {lappend result $line}
    }
    return $result
}

proc sizing::block {cards start end path what} {
    set inside 0
    set result {}
    foreach card $cards {
        if {!$inside && [regexp $start $card]} {
            set inside 1
        } elseif {$inside && [regexp $end $card]} {
            return $result
        }
        if {$inside} {lappend result $card}
    }
    error "$path: $what not found"
}

proc sizing::card_value {cards name path} {
    set pattern "(?:^|\\s)[string map {. \\.} $name]\\s*=\\s*(\\{\[^{}\]*\\}|\[^\\s{}\]+)"
    foreach card $cards {
        if {![regexp -nocase {^\s*\.param\M} $card]} continue
        if {[regexp -nocase $pattern $card -> value]} {return $value}
    }
    error "$path: parameter $name not found"
}

proc sizing::number {text path name} {
    if {![string is double -strict $text]} {
        error "$path: parameter $name has an unparsable value '$text'"
    }
    return [expr {double($text)}]
}

# Evaluates a kit expression with the names given, so the kit's own formula is used.
proc sizing::evaluate {expression values path name} {
    set text [string trim $expression "{} \t"]
    set tcl ""
    while {[set text [string trimleft $text]] ne ""} {
        if {[regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> token text]} {
            append tcl "double($token)"
        } elseif {[regexp {^([A-Za-z_]\w*)(.*)$} $text -> token text]} {
            if {$token in {max min sqrt abs}} {
                append tcl $token
            } elseif {[dict exists $values $token]} {
                append tcl "double([dict get $values $token])"
            } else {
                error "$path: parameter $name has an unparsable value '$expression' (unknown name $token)"
            }
        } elseif {[regexp {^([-+*/(),])(.*)$} $text -> token text]} {
            append tcl $token
        } else {
            error "$path: parameter $name has an unparsable value '$expression'"
        }
    }
    if {[catch {expr $tcl} result]} {
        error "$path: parameter $name has an unparsable value '$expression'"
    }
    return $result
}

# KIT
proc sizing::section {cards name path} {
    set body [block $cards "^\\.lib\\s+$name\\s*$" "^\\.endl" $path "section $name"]
    set result [dict create]
    foreach key {corner_factor MC_MM_SWITCH MC_PR_SWITCH mismatch_factor} {
        dict set result $key [number [card_value $body $key $path] $path "$key of section $name"]
    }
    foreach kind {fet res} {
        set found ""
        foreach card $body {
            regexp "^\\.include\\s+(continuous/parameters_${kind}_\\w+\\.spice)\\s*$" $card -> found
        }
        if {$found eq ""} {
            error "$path: section $name includes no continuous/parameters_${kind}_*.spice"
        }
        dict set result $kind $found
    }
    return $result
}

proc sizing::read_kit {folder} {
    variable files
    variable body_model
    variable body_card
    variable typical
    variable mismatch_section
    if {![file isdirectory $folder]} {
        error "$folder: model folder not found"
    }
    set kit [dict create folder $folder sources {}]
    foreach {key name} $files {
        set path [file join $folder $name]
        dict set text $key [cards [read_text $path]]
        dict set where $key $path
    }

    # mismatch coefficients
    set path [dict get $where global]
    foreach {key name} [list mm_body sw_mm_${body_model} mm_head sw_mm_sky130_fd_pr__res_generic_po_head] {
        dict set kit $key [number [card_value [dict get $text global] $name $path] $path $name]
        dict lappend kit sources $name [dict get $kit $key] [dict get $files global]
    }

    # resistor subcircuit
    set path [dict get $where resistors]
    set subckt [block [dict get $text resistors] "^\\.subckt\\s+$body_model\\s" "^\\.ends" $path "subckt $body_model"]
    foreach name {rbody_dw rhead_ps weff leff} {
        dict set kit $name [card_value $subckt $name $path]
    }
    dict set kit rhead_ps [number [dict get $kit rhead_ps] $path rhead_ps]
    dict lappend kit sources rhead_ps [dict get $kit rhead_ps] [dict get $files resistors]
    foreach name {rbody_dw weff leff} {
        dict lappend kit sources $name [string trim [dict get $kit $name] {{}}] [dict get $files resistors]
    }
    foreach {part model} {head rhead_model body rbody_model} {
        set instance ""
        foreach card $subckt {
            if {[regexp "^r$part\\s+\\S+\\s+\\S+\\s+$model\\s+w\\s*=\\s*(\\{\[^{}\]*\\}|\\S+)\\s+l\\s*=\\s*(\\{\[^{}\]*\\}|\\S+)" $card -> width length]} {
                set instance [list $width $length]
            }
        }
        if {$instance eq ""} {
            error "$path: instance r$part of $model not found in subckt $body_model"
        }
        dict set kit ${part}_w [lindex $instance 0]
        dict set kit ${part}_l [lindex $instance 1]
        dict lappend kit sources "r$part w, l" [join [string map {\{ {} \} {}} $instance] ", "] [dict get $files resistors]
        set card [lsearch -inline -regexp $subckt "^\\.model\\s+$model\\s"]
        if {$card eq ""} {
            error "$path: model $model not found in subckt $body_model"
        }
        dict set kit ${part}_card $card
    }

    # Mismatch scaling is checked against the form used below, to avoid a silent change of area law.
    set forms [list body "sw_${body_model}_rs\\*\\(1\\+sw_mm_${body_model}\\*mismatch_factor\\*MC_MM_SWITCH\\*AGAUSS\\(0,1\\.0,1\\)/sqrt\\(w\\*l\\*mult\\)\\)" \
        head "rhead_ps\\*sw_poly_head_res\\*\\(1\\+sw_mm_sky130_fd_pr__res_generic_po_head\\*mismatch_factor\\*MC_MM_SWITCH\\*AGAUSS\\(0,1\\.0,1\\)/sqrt\\(w\\*mult\\)\\)"]
    foreach {part form} $forms {
        set card [string map {" " ""} [dict get $kit ${part}_card]]
        if {![regexp "rsh=\\{$form\\}" $card]} {
            error "$path: rsh of the $part model is not of the form this script assumes"
        }
    }

    # temperature coefficients
    foreach part {body head} {
        set card [dict get $kit ${part}_card]
        foreach key {tc1 tc2 tnom} {
            if {[regexp "\\m$key\\s*=\\s*(\\{\[^{}\]*\\}|\\S+)" $card -> value]} {
                set value [string trim $value {{}}]
                if {![string is double -strict $value]} {
                    set value [card_value [dict get $text resistors] $value $path]
                }
                dict set kit ${part}_$key [number $value $path "$key of the $part model"]
            } elseif {$key eq "tnom"} {
                dict set kit ${part}_$key 30.0
            } else {
                dict set kit ${part}_$key 0.0
            }
        }
    }
    foreach key {tc1 tc2} {
        dict lappend kit sources "${key}${body_card}" [dict get $kit body_$key] [dict get $files resistors]
    }
    dict lappend kit sources "tnom (body)" [dict get $kit body_tnom] [dict get $files resistors]

    # fixed widths
    set path [dict get $where widths]
    set widths [dict create]
    set cards [dict get $text widths]
    for {set i 0} {$i < [llength $cards] - 1} {incr i} {
        if {![regexp "^\\.subckt\\s+(${body_model}_(\\d+)p(\\d+))\\s" [lindex $cards $i] -> model whole fraction]} continue
        if {![regexp "^x\\w*\\s+\\S+\\s+\\S+\\s+\\S+\\s+$body_model\\s.*\\mw\\s*=\\s*(\\S+)" [lindex $cards $i+1] -> width]} {
            error "$path: subckt $model has no $body_model instance with w="
        }
        set width [number $width $path "w of $model"]
        if {abs($width - double("$whole.$fraction")) > 1e-9} {
            error "$path: subckt $model has w=$width, which its name does not match"
        }
        dict set widths $model $width
    }
    if {[dict size $widths] == 0} {
        error "$path: no subckt ${body_model}_* with a fixed width found"
    }
    dict set kit widths $widths

    # library sections
    set path [dict get $where library]
    foreach name [list $typical $mismatch_section] {
        dict set kit section $name [section [dict get $text library] $name $path]
    }
    dict set kit library $path
    dict set kit library_cards [dict get $text library]
    return $kit
}

# Sheet, head factor and poly CD of one corner, read the way signoff loads the kit:
# the process section, with its passive corner swapped in when the corner names one.
proc sizing::corner_values {kit corner} {
    variable body_model
    set folder [dict get $kit folder]
    set process [dict get $corner process]
    set library [dict get $kit library]
    set sectionValues [section [dict get $kit library_cards] $process $library]
    foreach key {MC_PR_SWITCH MC_MM_SWITCH} {
        if {[dict get $sectionValues $key] != 0} {
            error "$library: section $process has $key on, so its nominal values are not fixed"
        }
    }
    set factor [dict get $sectionValues corner_factor]
    set resistorFile [dict get $sectionValues res]
    if {[dict get $corner res] ne "typ"} {
        set resistorFile [string map [list res_nom res_[dict get $corner res]] $resistorFile]
    }
    set result [dict create corner_factor $factor fet_file [dict get $sectionValues fet] res_file $resistorFile]
    set values [dict create corner_factor $factor]
    foreach {key file name} [list \
        rs $resistorFile sw_${body_model}_rs \
        head_res $resistorFile sw_poly_head_res \
        polycd [dict get $sectionValues fet] sw_polycd] {
        set path [file join $folder $file]
        set value [card_value [cards [read_text $path]] $name $path]
        if {![string match "\{*" $value]} {
            error "$path: parameter $name has an unparsable value '$value'"
        }
        dict set result $key [evaluate $value $values $path $name]
    }
    return $result
}

# LIMITS FILE
proc sizing::read_corners {path} {
    set corners {}
    set current ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "\[\[corner\]\]"} {
            if {$current ne ""} {lappend corners $current}
            set current [dict create res typ]
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {lappend corners $current}
            set current ""
            continue
        }
        if {$current eq "" || ![regexp {^(\w+)\s*=\s*(.*?)\s*(?:#.*)?$} $line -> key value]} continue
        dict set current $key [string trim $value \"]
    }
    if {$current ne ""} {lappend corners $current}
    if {![llength $corners]} {
        error "$path: no \[\[corner\]\] found"
    }
    set result [dict create]
    foreach corner $corners {
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        number [dict get $corner temp] $path "temp of corner [dict get $corner name]"
        if {[dict get $corner res] ni {typ high low}} {
            error "$path: corner [dict get $corner name] has res = [dict get $corner res]"
        }
        dict set result [dict get $corner name] $corner
    }
    return $result
}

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

# MONTE CARLO DECK
proc sizing::deck_text {model length temp count seed section} {
    set lines [list "Unit resistor mismatch, $count instances of $model l=$length" \
        "* Generated by sizing/sizing.tcl (tclsh sizing/sizing.tcl), do not edit." \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $section" \
        ".temp $temp" ""]
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "v$i a$i 0 1" "x$i a$i 0 0 $model l=$length"
    }
    lappend lines "" ".control" "set num_threads=1" \
        "* The mismatch draws are made when the netlist is parsed, so the circuit is" \
        "* sourced again after the seed is set." \
        "setseed $seed" "mc_source" "op" "set numdgt=10" "print all" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Runs a deck in batch mode and returns what it printed, failing on any
# error line, so that a broken run is never read as figures.
proc sizing::ngspice {deck} {
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice -b $deck failed: [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {error|fatal|simulation\(s\) aborted} $line]} {
            error "ngspice -b $deck: $line"
        }
    }
    return $output
}

proc sizing::run_deck {deck} {
    set output [ngspice $deck]
    set currents [dict create]
    foreach {-> index value} [regexp -all -line -inline {^v(\d+)#branch\s*=\s*(\S+)\s*$} $output] {
        dict set currents $index [number $value $deck "v$index#branch"]
    }
    if {[dict size $currents] == 0} {
        error "ngspice -b $deck printed no source currents"
    }
    return $currents
}

proc sizing::deck_spread {currents} {
    set resistances {}
    dict for {index current} $currents {
        lappend resistances [expr {-1.0 / $current}]
    }
    lassign [mean_sigma $resistances] mean sigma
    return [dict create count [llength $resistances] mean $mean sigma [expr {$sigma / $mean}] \
        distinct [llength [lsort -unique -real $resistances]]]
}

# REPORT
proc sizing::rst_table {header rows} {
    set widths {}
    foreach cell $header {lappend widths [string length $cell]}
    foreach row $rows {
        set i 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $i]} {lset widths $i [string length $cell]}
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc sizing::percent {value} {
    return [format %.3f [expr {100.0 * $value}]]
}

proc sizing::report {kit design strings simulated} {
    variable bits
    variable sigma_max
    variable current_max
    variable settle_max
    variable tree_resistance
    variable load
    variable typical
    variable mismatch_section
    variable deck_seed
    variable length_first
    variable length_step
    variable length_last
    variable deck_file
    set pick [dict get $design pick]
    set corners [dict get $design corners]
    set names [dict keys $corners]
    set model [dict get $pick model]
    set size [expr {2 ** $bits}]
    set typicalUnit [dict get $pick corner $typical]
    set bound [sigma_bound $bits]
    set ratio [inl_ratio $bits]
    set factor [dict get $strings factor]
    set at_bound [expr {$factor * $ratio * $bound}]
    set at_pick [expr {$factor * $ratio * [dict get $pick sigma]}]
    set deckName tests/cases/[file tail $deck_file]

    lappend out "Unit resistor sizing" "====================" ""
    lappend out "The rstring8 string is $size units of $model, each drawn [dict get $pick l] um long." \
        "A unit is [format %.1f [dict get $typicalUnit r]] ohm at $typical, and its mismatch sigma_e\
is [percent [dict get $pick sigma]] %, under the [percent $sigma_max] % target." \
        "The string draws at most [format %.2f [expr {[dict get $pick current] * 1e6}]] uA\
([dict get $pick current_corner]) and the settling estimate is\
[format %.0f [expr {[dict get $pick settle] * 1e9}]] ns ([dict get $pick settle_corner])." ""
    lappend out "This note is generated by sizing/sizing.tcl with ``tclsh sizing/sizing.tcl``\
from the repository root." \
        "The same run writes sizing/unit.tcl, which the leaf painting script sources, and the\
Monte Carlo deck $deckName." \
        "Changes belong in the script, not in this file." ""

    lappend out "Chosen unit" "-----------" ""
    set rows [list [list model $model] [list "drawn w x l" "[dict get $pick w] um x [dict get $pick l] um"] \
        [list "body area" "[format %.2f [dict get $pick area]] um^2"]]
    foreach name $names {
        set values [dict get $pick corner $name]
        lappend rows [list "R at $name" [format "%.1f ohm (head %.1f, body %.1f)" \
            [dict get $values r] [dict get $values r_head] [dict get $values r_body]]]
    }
    lappend rows [list "sigma_e at $typical" [format "%s %% (body %s %%, head %s %%)" \
        [percent [dict get $pick sigma]] [percent [dict get $pick sigma_body]] [percent [dict get $pick sigma_head]]]]
    foreach name $names {
        set r [dict get $pick corner $name r]
        lappend rows [list "string at $name" [format "%.1f kohm, %.2f uA" \
            [expr {$size * $r / 1e3}] [expr {[string_current $r] * 1e6}]]]
    }
    lappend rows [list "settling estimate" [format "%.0f ns (%s)" [expr {[dict get $pick settle] * 1e9}] [dict get $pick settle_corner]]]
    lappend rows [list "largest \\|INL\\|, mean + 3 sigma" [format "%.2f LSB (predicted, see below)" $at_pick]]
    lappend out [rst_table {Figure Value} $rows] ""
    lappend out "The head is [format %.0f [expr {100.0 * [dict get $typicalUnit r_head] / [dict get $typicalUnit r]}]] %\
of the unit but carries most of its mismatch, so a longer body lowers sigma_e only slowly." ""

    lappend out "Mismatch target" "---------------" ""
    lappend out "\"DAC Error Simulation\", section DAC Theory, gives the sigma of the INL of a unit-element\
string as sigma_INLmax = 0.5 * 2^(B/2) * sigma_e." \
        "Its table is recomputed below with the ideal SQNR = 1.76 + 6.02 B dB, and a test holds both\
rows against the document's text." ""
    set rows {}
    foreach b [document_bits] {
        lappend rows [list $b [js_number [inl_ratio $b]] [format %.2f [sqnr $b]]]
    }
    lappend out [rst_table {B "sigma_INLmax / sigma_e" "SQNR (dB)"} $rows] ""
    lappend out "Asking 3 * sigma_INLmax <= 0.5 LSB at B = $bits gives sigma_e <= [format %.2f [expr {100 * $bound}]] %." \
        "That relation is the sigma at mid-scale, while inl_mc judges the largest \\|INL\\| over all codes,\
as mean + 3 sigma of its samples." \
        "A fixed-seed Monte Carlo in Tcl (sizing::string_monte_carlo) of [dict get $strings count] strings of\
$size units, sigma_e = [percent [dict get $strings sigma_e]] %, seed [dict get $strings seed], with the\
endpoint fit through codes 0 and [expr {$size - 1}] and LSB = (V[expr {$size - 1}] - V0)/[expr {$size - 1}], gives the\
following, in units of the document's mid-scale sigma:" ""
    lappend out [rst_table {Statistic Value} [list \
        [list "mean of largest \\|INL\\|" [format %.3f [dict get $strings mean]]] \
        [list "sigma of largest \\|INL\\|" [format %.3f [dict get $strings sigma]]] \
        [list "mean + 3 sigma" [format %.3f $factor]] \
        [list "sigma of INL([expr {$size / 2}]) / sigma_e" [format "%.3f (document: %s)" [dict get $strings mid_sigma] [js_number $ratio]]]]] ""
    lappend out "A unit on the [format %.2f [expr {100 * $bound}]] % bound would therefore give about\
[format %.2f $at_bound] LSB against the 0.5 LSB of inl_mc." \
        "We size for sigma_e <= [format %.0f [expr {100 * $sigma_max}]] %, which predicts about\
[format %.2f $at_pick] LSB for the chosen unit and leaves room for gradients, wiring and the scatter of a\
30-sample estimate." ""

    lappend out "Kit coefficients" "----------------" ""
    lappend out "Every coefficient is read from the model files that signoff loads, under\
\$PDK_ROOT/sky130A/libs.tech/combined (the folder can be replaced with SIZING_MODELS or --models)." \
        "The script stops with the file and parameter named if any of them is missing or unparsable." ""
    set rows {}
    foreach {name value file} [dict get $kit sources] {
        lappend rows [list $name $value $file]
    }
    lappend out [rst_table {Parameter Value "Kit file"} $rows] ""
    lappend out "The body mismatch is divided by sqrt(w * l) and the head mismatch by sqrt(w), both with\
drawn sizes, and the script checks this form in both rsh expressions." \
        [expr {[dict get $kit head_tc1] == 0.0 && [dict get $kit head_tc2] == 0.0
            ? "The head model has no temperature coefficient, so only the body follows temperature."
            : "The head model has tc1 = [dict get $kit head_tc1] and tc2 = [dict get $kit head_tc2]."}] \
        "The fixed widths are those of the subckts [lindex [dict keys [dict get $kit widths]] 0] to\
[lindex [dict keys [dict get $kit widths]] end] in rescap/sky130_fd_pr__model__res.model.spice:\
[join [dict values [dict get $kit widths]] {, }] um." ""
    set rows {}
    foreach name $names {
        set corner [dict get $corners $name]
        set values [dict get $design corner_values $name]
        lappend rows [list $name [dict get $corner process] "[dict get $corner temp] C" \
            [dict get $values res_file] [format %.1f [dict get $values rs]] [format %.4g [dict get $values head_res]] \
            [dict get $values fet_file] [format %.3g [dict get $values polycd]]]
    }
    lappend out "Corners are read from signoff/rstring8.limits.toml and loaded as signoff does: the\
process section of sky130.lib.spice (corner_factor, sw_polycd), with the resistor parameter file\
swapped for the corner's res." ""
    lappend out [rst_table {Corner Process Temperature "Resistor file" "rs (ohm/sq)" "head factor" "FET file" sw_polycd} $rows] ""
    set shifts {}
    foreach name $names {
        set values [dict get $design corner_values $name]
        if {[dict get $values polycd] == 0.0} continue
        set plain [unit $kit [dict get $pick w] [dict get $pick l] [dict replace $values polycd 0.0] [dict get $corners $name temp]]
        lappend shifts [format "%+.2f %% at %s" [expr {100.0 * ([dict get $pick corner $name r] / [dict get $plain r] - 1.0)}] $name]
    }
    if {[llength $shifts]} {
        lappend out "Note that sw_polycd also moves the body width, through rbody_dw, and so changes the chosen\
unit by [join $shifts { and }] against the sheet and head corners alone." ""
    }

    lappend out "Unit model" "----------" ""
    lappend out "With weff, leff and rbody_dw evaluated from the kit's own expressions:" "" \
        "* R = rhead_ps * sw_poly_head_res * [string trim [dict get $kit head_l] {{}}] / ([string trim [dict get $kit head_w] {{}}])\
+ rs * leff / weff * (1 + tc1 (T - tnom) + tc2 (T - tnom)^2)" \
        "* sigma_e = sqrt((s_b * R_body)^2 + (s_h * R_head)^2) / R, with s_b = mm_body / sqrt(w l) and s_h = mm_head / sqrt(w)" "" \
        "sigma_e is taken at $typical, and the corners only change R." \
        "The kit's weff adds 2 * sw_polycd, a value in metres, to a width in um." \
        "It is evaluated as written and is negligible." ""

    lappend out "Bounds" "------" ""
    lappend out [rst_table {Bound Limit Reason} [list \
        [list sigma_e "<= [percent $sigma_max] % at $typical" "largest \\|INL\\| under mismatch, above"] \
        [list "string current" "<= [format %.0f [expr {$current_max * 1e6}]] uA at every corner" "string_current row, VREFH = VDD = 1.8 V at every corner"] \
        [list settling "<= [format %.0f [expr {$settle_max * 1e9}]] ns at every corner" "half of the settling row"]]] ""
    lappend out "The settling estimate is ln($size) * ($size/4 * R + R_tree) * C_load." \
        "Here $size/4 * R is the source resistance of the mid-scale tap (R * k * ($size - k) / $size at k = [expr {$size / 2}]),\
and ln($size) time constants settle a half-scale step to 0.5 LSB." \
        "R_tree = [format %.0f [expr {$tree_resistance / 1e3}]] kohm is eight 4/8 um gates at ss, 125 C and 1.62 V, an estimate kept\
until the switch study replaces it." \
        "C_load = [format %.0f [expr {$load * 1e12}]] pF." \
        "The other half of the settling row is kept for the tree's own capacitance." "" \
        "Note that R_tree holds only where the gates are hot." \
        "At 1.62 V and lower temperatures a 4/8 um gate peaks far above 4 kohm (the design review, finding DR13),\
so the tree and not the string sets the settling time there." \
        "The string's term, [format %.0f [expr {$size / 4.0}]] R, is then a few percent of the path, and no unit size recovers it." \
        "This case belongs to the switch study and the crossings run, and stands in signoff/pending." ""

    lappend out "Candidates" "----------" ""
    lappend out "For each fixed width the drawn length is swept from [format %.2f $length_first] um in\
[format %.2f $length_step] um steps (up to [format %.0f $length_last] um), and the least length with\
sigma_e <= [percent $sigma_max] % is kept." \
        "Among the candidates that meet every bound, the one with the least body area w * l is chosen." ""
    set rows {}
    foreach candidate [dict get $design candidates] {
        set failed [dict get $candidate failures]
        set result [expr {[llength $failed] ? "fails [join $failed {, }]" : "pass"}]
        if {[dict get $candidate l] eq ""} {
            lappend rows [list [dict get $candidate w] none - - - - - - - - $result]
            continue
        }
        set rs {}
        foreach name $names {lappend rs [format %.1f [dict get $candidate corner $name r]]}
        set picked [expr {[dict get $candidate model] eq $model ? "$result (chosen)" : $result}]
        lappend rows [list [dict get $candidate w] [format %.2f [dict get $candidate l]] [join $rs " / "] \
            [percent [dict get $candidate sigma]] [percent [dict get $candidate sigma_body]] [percent [dict get $candidate sigma_head]] \
            [format "%.2f (%s)" [expr {[dict get $candidate current] * 1e6}] [dict get $candidate current_corner]] \
            [format "%.0f (%s)" [expr {[dict get $candidate settle] * 1e9}] [dict get $candidate settle_corner]] \
            [format %.2f [dict get $candidate area]] [format %.1f [expr {$size * [dict get $candidate corner $typical r] / 1e3}]] \
            $picked]
    }
    lappend out [rst_table [list "w (um)" "l (um)" "R [join $names /] (ohm)" "sigma_e (%)" "body (%)" "head (%)" \
        "current (uA)" "settling (ns)" "area (um^2)" "string $typical (kohm)" Result] $rows] ""

    lappend out "Check against ngspice" "---------------------" ""
    lappend out "The kit's AGAUSS calls sit in the model cards inside the resistor subckt, and every\
instance draws its own body and head mismatch." \
        "The [dict get $simulated count] currents of the run below hold [dict get $simulated distinct] distinct\
values, which shows this, so one deck and one operating point are used rather than a reset or mc_source loop\
over a single instance." \
        "The deck loads section $mismatch_section of sky130.lib.spice, which sets MC_MM_SWITCH =\
[format %.0f [dict get $kit section $mismatch_section MC_MM_SWITCH]] and MC_PR_SWITCH =\
[format %.0f [dict get $kit section $mismatch_section MC_PR_SWITCH]]." \
        "Each instance has its own 1 V source, the seed is fixed with setseed $deck_seed and mc_source, and\
ngspice runs on one thread." ""
    lappend out [rst_table {Figure Value} [list \
        [list command "ngspice -b $deckName (from the repository root)"] \
        [list instances "[dict get $simulated count] ([dict get $simulated distinct] distinct values)"] \
        [list "mean R" [format "%.2f ohm (model %.2f ohm)" [dict get $simulated mean] [dict get $typicalUnit r]]] \
        [list "sigma / mean" [format "%s %% (predicted %s %%)" [percent [dict get $simulated sigma]] [percent [dict get $pick sigma]]]]]] ""
    lappend out "With [dict get $simulated count] samples the relative scatter of a sigma estimate is about\
[format %.1f [expr {100.0 / sqrt(2.0 * ([dict get $simulated count] - 1))}]] %, and the test allows 20 %." ""
    lappend out "The string current and the settling estimate are held to second simulations in tests/tcl/sizing.test." \
        "Test sizing-ngspice-2 runs 256 units of netlist/seg16.spice from 1.8 V in the kit sections hl (125 C) and ll\
(-40 C), which pair the resistor corners with typical transistors, and allows 0.3 % against the unit model there." \
        "Test sizing-ngspice-3 measures an RC step of 70 kohm into 1 pF settling to 0.5 LSB of a half-scale step\
and allows 1 % against the estimate."
    return "[join $out \n]\n"
}

proc sizing::unit_text {pick} {
    return [join [list \
        "# Generated by sizing/sizing.tcl (tclsh sizing/sizing.tcl), do not edit." \
        "set unit_model [dict get $pick model]" \
        "set unit_w [dict get $pick w]" \
        "set unit_l [format %.2f [dict get $pick l]]"] \n]\n
}

proc sizing::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# MAIN
proc sizing::model_folder {arguments} {
    set folder ""
    if {[info exists ::env(SIZING_MODELS)] && $::env(SIZING_MODELS) ne ""} {
        set folder $::env(SIZING_MODELS)
    }
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--models"} {
        set folder [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error "usage: tclsh sizing/sizing.tcl ?--models FOLDER?"
    }
    if {$folder eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set and no model folder was given"
        }
        set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    }
    return $folder
}

proc sizing::main {arguments} {
    variable root
    variable limits_file
    variable doc_file
    variable unit_file
    variable deck_file
    variable bits
    variable typical
    variable string_seed
    variable string_count
    variable deck_instances
    variable deck_seed
    variable mismatch_section
    variable sigma_max

    set kit [read_kit [model_folder $arguments]]
    if {[dict get $kit section $mismatch_section MC_MM_SWITCH] != 1} {
        error "[dict get $kit library]: section $mismatch_section does not set MC_MM_SWITCH=1"
    }
    set design [design $kit [read_corners $limits_file]]
    set pick [dict get $design pick]
    set strings [string_monte_carlo $bits $sigma_max $string_count $string_seed]

    set temp [dict get $design corners $typical temp]
    write_file $deck_file [deck_text [dict get $pick model] [format %.2f [dict get $pick l]] $temp \
        $deck_instances $deck_seed $mismatch_section]
    cd $root
    set simulated [deck_spread [run_deck tests/cases/[file tail $deck_file]]]

    write_file $unit_file [unit_text $pick]
    write_file $doc_file [report $kit $design $strings $simulated]
    puts [format "sizing: %s l=%.2f, sigma_e %s %% (ngspice %s %%), wrote %s and %s" \
        [dict get $pick model] [dict get $pick l] [percent [dict get $pick sigma]] \
        [percent [dict get $simulated sigma]] doc/[file tail $doc_file] sizing/[file tail $unit_file]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $::argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
