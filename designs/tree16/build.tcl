set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ladder

# Levels 0 to 3 as the switch study chose them (doc/study/choice.json).
ladder::build tree16 [file join $root build mag] {
    ladder::setLeafPath [list [file join $root leaf]]
    set inputs {}
    for {set tap 0} {$tap < 16} {incr tap} {
        lappend inputs T$tap
    }
    set tree [ladder::tree [list depth 4 inputs $inputs centre T8 \
        levels {{mux2_row 1} {mux2_row 1} {mux2_row 1} {mux2_row_lp18 3}}]]
    lassign [dict get $tree bbox] x0 y0 x1 y1
    set scale [cif scale out]
    puts [format "tree16: %.2f um x %.2f um, %d of %d metal 2 tracks" \
        [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}] [dict get $tree tracks] [dict get $tree available]]
    foreach well {hole nwell} {
        lassign [dict get $tree $well] wx0 wy0 wx1 wy1
        puts [format "tree16: %s %.2f um x %.2f um" $well [expr {($wx1 - $wx0) * $scale}] [expr {($wy1 - $wy0) * $scale}]]
    }
    ladder::pins [dict get $tree pins]
}
exit 0
