package require baglet

set root [file dirname [file dirname [file normalize [info script]]]]
set cells [expr {[info exists ::env(BAGLET_CELLS)] ? $::env(BAGLET_CELLS) : ""}]
if {![string is list $cells] || [llength $cells] == 0} {
    puts stderr "check_layout.tcl: set BAGLET_CELLS to the cells to check"
    exit 2
}

# The built GDS and the build scripts can be taken from other folders,
# which the tests use for damaged copies.
set gds_dir [file join [baglet::build_dir] gds]
if {[info exists ::env(BAGLET_CHECK_GDS)] && $::env(BAGLET_CHECK_GDS) ne ""} {
    set gds_dir $::env(BAGLET_CHECK_GDS)
}
set layout_dir [file join $root layout]
if {[info exists ::env(BAGLET_CHECK_LAYOUT)] && $::env(BAGLET_CHECK_LAYOUT) ne ""} {
    set layout_dir $::env(BAGLET_CHECK_LAYOUT)
}

set misses 0
foreach cell $cells {
    set gds [file join $gds_dir $cell.gds]
    set script [file join $layout_dir $cell.tcl]
    if {[catch {baglet::check_cell $cell $gds $script} results]} {
        set results [lmap check {dummies ring vss} {list $check FAIL [baglet::check_message $results]}]
    }
    foreach result $results {
        lassign $result check status message
        puts "$cell: $check: $status, $message"
        if {$status ne "pass"} {
            incr misses
        }
    }
}

puts "layout check: [llength $cells] cells, $misses failed checks"
if {$misses} {
    exit 1
}
