# HELPERS
proc spice_try {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted $message"
}

proc spice_dir {name} {
    set dir [file join [baglet::build_dir] tests spice $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run SCRIPT with the environment variable NAME set to VALUE, or unset
# when VALUE is the word unset, and put it back afterwards.
proc spice_with {name value script} {
    set had [info exists ::env($name)]
    if {$had} {
        set saved $::env($name)
    }
    if {$value eq "unset"} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    set status [catch {uplevel 1 $script} result]
    if {$had} {
        set ::env($name) $saved
    } else {
        unset -nocomplain ::env($name)
    }
    if {$status} {
        return "error: $result"
    }
    return $result
}

# SETTINGS
case spice-setting {a setting that is set is returned} -body {
    spice_with BAGLET_TEST_SETTING /data/run {baglet::spice::setting bench BAGLET_TEST_SETTING}
} -result /data/run

case spice-setting-unset {an unset setting fails with the bench's name} -body {
    spice_with BAGLET_TEST_SETTING unset {baglet::spice::setting bench BAGLET_TEST_SETTING}
} -result {error: bench: BAGLET_TEST_SETTING is not set}

case spice-setting-empty {an empty setting fails like an unset one} -body {
    spice_with BAGLET_TEST_SETTING {} {baglet::spice::setting bench BAGLET_TEST_SETTING}
} -result {error: bench: BAGLET_TEST_SETTING is not set}

# PREPARE
case spice-prepare {the kit's .spiceinit with one thread last, and the kit named for it} -body {
    set dir [spice_dir prepare]
    baglet::spice::prepare bench $dir
    set lines [split [string trim [baglet::spice::read_file [file join $dir .spiceinit]]] \n]
    list [lindex $lines end] [expr {[llength [lsearch -all -glob $lines {osdi *}]] > 0}] $::env(PDK) $::env(OMP_NUM_THREADS)
} -result {{set num_threads=1} 1 ihp-sg13g2 1}

case spice-prepare-no-kit {a PDK_ROOT without the kit fails} -body {
    set dir [spice_dir no_kit]
    spice_with PDK_ROOT [file join $dir nokit] {baglet::spice::prepare bench $dir}
} -match glob -result {error: bench: no kit .spiceinit at */nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit}

case spice-prepare-no-folder {a run folder that does not exist fails} -body {
    set dir [file join [spice_dir no_folder] absent]
    spice_try {baglet::spice::prepare bench $dir}
} -match glob -result {bench: no run folder */absent}

# LOG SCAN
case spice-failure-error {an Error line is reported} -body {
    baglet::spice::failure "Circuit: x\n  Error: no such vector xdut.pre_p\nNote: done"
} -result {Error: no such vector xdut.pre_p}

case spice-failure-aborted {an aborted analysis is reported} -body {
    baglet::spice::failure "Note: Starting dynamic gmin stepping\ndc simulation(s) aborted"
} -result {dc simulation(s) aborted}

case spice-failure-timestep {a time step too small is reported} -body {
    baglet::spice::failure "doAnalyses: TRAN:  Timestep too small; time = 1e-10"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-10}

case spice-failure-clean {a log with notes and warnings only has no failure} -body {
    baglet::spice::failure "Note: Starting dynamic gmin stepping\nWarning: vmax exceeded\nNo. of Data Rows : 13"
} -result {}

case spice-failure-word-inside {a line that holds the word error inside is not a failure} -body {
    baglet::spice::failure "reltol error budget 1e-3"
} -result {}

# RUN
# A divider of two 1 kOhm resistors from 1 V gives 0.5 V.
proc spice_divider {extra} {
    return "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n$extra\n.endc\n.end\n"
}

case spice-run {a deck runs in its folder and its log is returned} -body {
    set dir [spice_dir run]
    baglet::spice::prepare bench $dir
    set log [baglet::spice::run bench $dir divider [spice_divider {}]]
    list [regexp {v\(b\) = 5\.0+e-01} $log] [file exists [file join $dir divider.sp]] [file exists [file join $dir divider.log]]
} -result {1 1 1}

case spice-run-error {a deck that names a vector it does not have fails with the log's line} -body {
    set dir [spice_dir run_error]
    baglet::spice::prepare bench $dir
    spice_try {baglet::spice::run bench $dir divider [spice_divider {let x = nothere}]}
} -match glob -result {bench: ngspice reported "Error: *", see */divider.log}

case spice-run-no-ngspice {ngspice missing from the path fails} -body {
    set dir [spice_dir run_no_ngspice]
    baglet::spice::prepare bench $dir
    spice_with PATH [file join $dir empty] {baglet::spice::run bench $dir divider [spice_divider {}]}
} -match glob -result {error: bench: ngspice failed, see */divider.log: *}

case spice-run-keeps-folder {the caller's folder is the same after a run} -body {
    set dir [spice_dir run_folder]
    baglet::spice::prepare bench $dir
    set here [pwd]
    baglet::spice::run bench $dir divider [spice_divider {}]
    expr {[pwd] eq $here}
} -result 1

case spice-run-relative {a run folder given relative to the caller's folder} -body {
    set dir [spice_dir run_relative]
    baglet::spice::prepare bench $dir
    set here [pwd]
    cd [file dirname $dir]
    set status [catch {baglet::spice::run bench run_relative divider [spice_divider {}]} log]
    cd $here
    list $status [regexp {v\(b\) = 5\.0+e-01} $log] [file exists [file join $dir divider.log]]
} -result {0 1 1}
