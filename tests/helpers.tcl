# CASES
# A case is a tcltest test whose failure is also recorded by name, so the
# run can tell listed misses from new failures.
proc case {name description args} {
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test $name $description {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        set ::failed_cases($name) 1
    }
}

proc session_cells {} {
    return [lsort [cellname list allcells]]
}

# Run SCRIPT and return its error message, or "accepted" when it passes. An
# error that left the session's cells changed is reported as such.
proc rejects {script} {
    set before [session_cells]
    set status [catch {uplevel 1 $script} message]
    set after [session_cells]
    if {!$status} {
        return accepted
    }
    if {$before ne $after} {
        return "cells changed: {$before} became {$after}"
    }
    return $message
}

# A fresh Magic process on the kit, or on the technology file given, running
# the script text. Returns its exit status and what it printed.
proc run_magic {name text {technology ""}} {
    set dir [file join [baglet::build_dir] tests]
    file mkdir $dir
    set script [file join $dir $name.tcl]
    set channel [open $script w]
    puts $channel $text
    close $channel

    set command [list magic -dnull -noconsole]
    if {$technology eq ""} {
        lappend command -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    } else {
        lappend command -T $technology
    }
    lappend command [file join $::root tcl batch.tcl]
    set saved $::env(BAGLET_SCRIPT)
    set ::env(BAGLET_SCRIPT) $script
    set status [catch {exec {*}$command 2>@1} output]
    set ::env(BAGLET_SCRIPT) $saved
    return [list $status $output]
}
