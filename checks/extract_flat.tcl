set cell $::env(EXTRACT_CELL)
set folder [file normalize $::env(EXTRACT_FOLDER)]

set status [catch {
    foreach leaves $::env(EXTRACT_LEAVES) {
        path search +[file normalize $leaves]
    }
    load [file join $folder $cell] -silent
    flatten flat_$cell
    load flat_$cell -silent
    cd $folder
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o flat_$cell.spice
} message]

if {$status} {
    puts stderr "extract_flat: $cell: $message"
    exit 1
}
exit 0
