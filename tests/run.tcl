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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
