set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set suites {}
foreach file [lsort [glob -nocomplain tests/tcl/*.test]] {
    lappend suites $file [list tclsh $file]
}
foreach file [lsort [glob -nocomplain tests/magic/*_test.tcl]] {
    lappend suites $file [list magic -dnull -noconsole -rcfile $magicrc $file]
}

# A suite that ends without tcltest's summary line, or exits with an error,
# counts as one more failure, so a crash is never read as a pass.
set passed 0
set failed 0
foreach {file command} $suites {
    set status [catch {exec {*}$command </dev/null 2>@1} output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output summary total pass skip fail]} {
        puts $output
        puts "$file: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$fail > 0 || $status} {
        puts $output
    }
    if {$status && $fail == 0} {
        puts "$file: exited with an error, counted as one failure"
        incr fail
    }
    puts "$file: $pass passed, $fail failed, $skip skipped"
    incr passed $pass
    incr failed $fail
}

# PYTEST
# A listed miss (xfail) is counted apart, and a strict xfail that passes
# fails the run.
set status [catch {
    exec python3 -m pytest -q -p no:cacheprovider tests/python </dev/null 2>@1
} output]
set counts [dict create passed 0 failed 0 error 0 errors 0 xfailed 0 xpassed 0 skipped 0]
# exec appends its own line when pytest exits non-zero, so the summary is the
# last line that looks like one
set summary ""
foreach line [lreverse [split [string trim $output] \n]] {
    if {[regexp {^=*\s*\d+ \w+.* in [0-9.]+s} $line]} {
        set summary $line
        break
    }
}
if {![regexp {^=*\s*\d+ \w+.* in [0-9.]+s} $summary]} {
    puts $output
    puts "tests/python: no pytest summary, counted as one failure"
    incr failed
} else {
    foreach {match count word} [regexp -all -inline {(\d+) (\w+)} $summary] {
        dict incr counts $word $count
    }
    set fail [expr {[dict get $counts failed] + [dict get $counts error] + [dict get $counts errors]}]
    if {$fail > 0 || [dict get $counts skipped] > 0} {
        puts $output
    }
    if {$status && $fail == 0} {
        puts "tests/python: pytest exited with an error, counted as one failure"
        incr fail
    }
    # A skip hides a case that did not run, so it counts as a failure.
    incr fail [dict get $counts skipped]
    puts "tests/python: [dict get $counts passed] passed, $fail failed,\
        [dict get $counts xfailed] listed misses"
    incr passed [dict get $counts passed]
    incr failed $fail
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
