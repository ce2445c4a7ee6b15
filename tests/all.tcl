package require tcltest
package require baglet
namespace import tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
tcltest::configure -verbose {error} -testdir $tests

# KNOWN MISSES
# A case listed in tests/misses may fail without failing the run.
set misses {}
set channel [open [file join $tests misses]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend misses [lindex $line 0]
    }
}
close $channel

source [file join $tests helpers.tcl]
foreach file [lsort [glob -directory $tests *.test]] {
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set unlisted {}
foreach name [array names ::failed_cases] {
    if {$name ni $misses} {
        lappend unlisted $name
    }
}
foreach name $misses {
    if {![info exists ::failed_cases($name)]} {
        puts "listed miss $name passed this run"
    } else {
        puts "listed miss $name failed, as listed"
    }
}
if {[llength $unlisted]} {
    puts "failed and not listed: [join [lsort $unlisted] {, }]"
}
puts "$passed passed, $failed failed"
if {[llength $unlisted] || $passed == 0} {
    exit 1
}
