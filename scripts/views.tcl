# Write the views of cells from their dicts
#
# Usage: tclsh scripts/views.tcl FOLDER DICT...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tupra tupra.tcl]
set folder [lindex $argv 0]
foreach path [lrange $argv 1 end] {
    if {[catch {tupra::build::views $path $folder} message]} {
        puts stderr $message
        exit 1
    }
}
