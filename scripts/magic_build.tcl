# Draw one cell in Magic from its dict

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tupra tupra.tcl]
if {[catch {tupra::build::layout $::env(TUPRA_CELL) [file join $root build]} message]} {
    puts stdout $message
    if {![string match "tupra: *" $message]} {
        puts stdout $::errorInfo
    }
    exit 1
}
quit -noprompt
