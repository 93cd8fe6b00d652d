set root [file dirname [file dirname [file normalize [info script]]]]
set cell [lindex $argv end]
set folder [file join $root build gds]
set target [file join $folder $cell.gds]

# The GDS is written under a staging name first, so that a write that
# stops half way never leaves a file that make takes as up to date.
set status [catch {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "give the cell name after the script, got '$cell'"
    }
    set source [file join $root build mag $cell.mag]
    if {![file exists $source]} {
        error "no layout $source, run make layout first"
    }
    addpath [file join $root leaf]
    load [file join $root build mag $cell] -silent
    file mkdir $folder
    file delete -force $target
    gds write [file join $folder .partial-$cell.gds]
    file rename -force [file join $folder .partial-$cell.gds] $target
} message]

if {$status} {
    file delete -force [file join $folder .partial-$cell.gds]
    puts stderr "write_gds: $cell: $message"
    exit 1
}
exit 0
