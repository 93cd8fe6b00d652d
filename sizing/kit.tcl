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
