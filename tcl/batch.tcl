lappend auto_path [file dirname [file normalize [info script]]]

if {![info exists ::env(BAGLET_SCRIPT)]} {
    puts stderr "batch.tcl: set BAGLET_SCRIPT to the script to run"
    exit 2
}
if {[catch {source $::env(BAGLET_SCRIPT)} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
