set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ladder

set out [file join $root build mag]

set status [catch {
    ladder::setLeafPath [list [file join $root leaf]]
    ladder::begin ladder16

    # ARRAY AND RING
    set array [ladder::array {rows 1 columns 16}]
    set ring [ladder::ring [list box [dict get $array bbox]]]

    # PORTS
    set units [dict get $array units]
    set pins [dict create VREFH [list metal1 {*}[dict get [lindex $units end] ports B]]]
    dict set pins VREFL [list metal1 {*}[dict get [lindex $units 0] ports A]]
    dict set pins VSS [list metal1 {*}[dict get $ring south]]
    for {set tap 1} {$tap < 16} {incr tap} {
        dict set pins T$tap [list metal1 {*}[dict get [lindex $units $tap] ports A]]
    }
    ladder::pins $pins

    file mkdir $out
    ladder::write $out
} message]

if {$status} {
    file delete -force [file join $out ladder16.mag] [file join $out .partial-ladder16]
    puts stderr "ladder16: build failed: $message"
    exit 1
}
exit 0
