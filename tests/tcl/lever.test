package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing lever.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lever-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# HELPERS
proc kitSetup {} {
    if {![info exists ::setup]} {
        set ::setup [lever::setup]
    }
    return $::setup
}

proc resistance {length {corner tt}} {
    return [dict get [lever::unit [kitSetup] 2.85 $length $corner] r]
}

proc current {length corner} {
    return [sizing::string_current [resistance $length $corner]]
}

proc step {length count} {
    return [expr {round($length * 100.0 + $count) / 100.0}]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc runScript {environment} {
    set status [catch {exec env {*}$environment tclsh [file join $::root sizing lever.tcl] 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# TARGET LENGTH
test lever-target-1 {the 418 ohm length lies within 0.5 % of 418 ohm at tt} -body {
    set length [lever::target_length [kitSetup] 2.85 418.0]
    list [format %.2f $length] [expr {abs([resistance $length] / 418.0 - 1.0) < 0.005}]
} -result {2.42 1}

test lever-target-2 {one step shorter is below 418 ohm and the length found is not} -body {
    set length [lever::target_length [kitSetup] 2.85 418.0]
    list [expr {[resistance [step $length -1]] < 418.0}] [expr {[resistance $length] >= 418.0}]
} -result {1 1}

test lever-target-3 {targets just above and just below a grid value round up} -body {
    set lower [resistance 2.41]
    set upper [resistance 2.42]
    lmap target [list [expr {$lower + 1e-6}] [expr {$upper - 1e-6}] $upper [expr {$upper + 1e-6}]] {
        format %.2f [lever::target_length [kitSetup] 2.85 $target]
    }
} -result {2.42 2.42 2.42 2.43}

# CURRENT LIMIT
test lever-current-1 {ff current of the 418 ohm and the limiting lengths, and one step under the limit} -body {
    set target [lever::target_length [kitSetup] 2.85 418.0]
    set limit [lever::current_length [kitSetup] 2.85]
    list [format %.2f $limit] [expr {[current $target ff] <= 20e-6}] [expr {[current $limit ff] <= 20e-6}] \
        [expr {[current [step $limit -1] ff] > 20e-6}]
} -result {2.40 1 1 1}

test lever-current-2 {the limiting length meets 20 uA at every corner} -body {
    set limit [lever::current_length [kitSetup] 2.85]
    lmap name {tt ss ff} {expr {[current $limit $name] <= 20e-6}}
} -result {1 1 1}

# PRESENT UNIT
# doc/sizing.rst gives sigma_e at tt only, and 1.027 % at ff is the figure of DR22.
test lever-present-1 {the present unit gives sizing's committed figures} -body {
    set length [dict get [lever::present] l]
    set tt [lever::unit [kitSetup] 2.85 $length tt]
    set ff [lever::unit [kitSetup] 2.85 $length ff]
    set text [viewFile [file join $root doc sizing.rst]]
    regexp -line {^R at tt\s+(\S+) ohm} $text -> documentR
    regexp -line {^sigma_e at tt\s+(\S+) %} $text -> documentSigma
    list $length [format %.1f [dict get $tt r]] [sizing::percent [dict get $tt sigma]] \
        [sizing::percent [dict get $ff sigma]] $documentR $documentSigma
} -result {3.19 506.6 0.999 1.027 506.6 0.999}

# FAILURES
test lever-finite-1 {a figure that is not a finite number stops the estimate} -body {
    list [lmap value {1.0 NaN Inf -Inf 1e400 abc} {lever::finite $value}] \
        [failure {lever::figures [kitSetup] 2.85 3.19 {factor Inf}}]
} -result {{1 0 0 0 0 0} {inl_mc_tt at l = 3.19 um is not a finite number (Inf)}}

test lever-script-1 {the script fails without PDK_ROOT} -body {
    runScript {-u PDK_ROOT}
} -result {1 {lever: PDK_ROOT is not set}}

test lever-script-2 {the script fails on a missing kit file} -body {
    set folder [file join $::scratch pdk sky130A libs.tech combined]
    file mkdir [file join $folder continuous]
    file copy -force [file join [lever::kit_folder] continuous models_global.spice] [file join $folder continuous]
    lassign [runScript [list PDK_ROOT=[file join $::scratch pdk]]] code output
    list $code [string match "lever: *continuous/models_resistors.spice: model file not found" $output]
} -result {1 1}

test lever-script-3 {the script prints the three units} -body {
    lassign [runScript {}] code output
    list $code [regexp -all -line {^(present|target|limit)\.l = \S+ um$} $output] \
        [regexp -line {^target\.l = 2\.42 um$} $output] [regexp -line {^limit\.l = 2\.40 um$} $output] \
        [regexp -line {^present\.inl_mc_tt = 0\.259 LSB$} $output]
} -result {0 3 1 1 1}

file delete -force $scratch
cleanupTests
