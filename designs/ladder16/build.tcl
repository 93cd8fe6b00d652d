set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ladder

ladder::build ladder16 [file join $root build mag] {
    ladder::setLeafPath [list [file join $root leaf]]

    # ARRAY AND RING
    set array [ladder::array {rows 1 columns 16}]
    set ring [ladder::ring [list box [dict get $array bbox]]]

    # PORTS
    set units [dict get $array units]
    set pins [dict create VREFH [list metal1 {*}[dict get [lindex $units end] ports B]]]
    dict set pins VREFL [list metal1 {*}[dict get [lindex $units 0] ports A]]
    dict set pins VSS [list metal1 {*}[dict get $ring south]]
    ladder::pins [dict merge $pins [ladder::tapPins $units 1 15]]
}
exit 0
