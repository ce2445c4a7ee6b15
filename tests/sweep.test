source [file join $root benches trimdac_sweep.tcl]

proc sweep_try {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted $message"
}

# LARGEST DIFFERENCE
case sweep-largest-last {the largest difference at the last code} -body {
    sweep::largest {1.0 2.0 3.0} {1.0 2.1 3.5}
} -result {2 0.5}

case sweep-largest-first {the largest difference at the first code, the lists swapped} -body {
    sweep::largest {1.0 2.1 3.0} {1.5 2.0 3.0}
} -result {0 0.5}

case sweep-largest-sign {a difference of either sign counts by its size} -body {
    sweep::largest {1.0 2.0} {1.0 1.7}
} -result {1 0.30000000000000004}

case sweep-largest-lengths {lists of different lengths fail} -body {
    sweep_try {sweep::largest {1.0 2.0} {1.0}}
} -result {sweep: 2 and 1 nulls cannot be compared}

case sweep-largest-empty {two empty lists fail} -body {
    sweep_try {sweep::largest {} {}}
} -result {sweep: 0 and 0 nulls cannot be compared}

# VERDICT
case sweep-verdict-at-limit {a difference of exactly 2 uV agrees} -body {
    sweep::verdict 3 2e-6
} -result ok

case sweep-verdict-past-limit {a difference just past 2 uV fails} -body {
    sweep_try {sweep::verdict 3 2.01e-6}
} -result {sweep: the nulls differ by 2.01 uV at code 3, more than 2 uV}

# THE BENCH'S NULLS
case sweep-bench-offsets {32 nulls read from the bench's comment line, in volts} -body {
    set offsets [sweep::bench_offsets [file join $::tests cases trim_command.txt]]
    list [llength $offsets] [format %.6g [lindex $offsets 0]] [format %.6g [lindex $offsets end]]
} -result {32 0.006 -0.00925}

case sweep-bench-offsets-missing {a run folder without the bench's log fails} -body {
    sweep_try {sweep::bench_offsets [file join $::tests cases trim_absent.txt]}
} -match glob -result {sweep: no bench log */trim_absent.txt}

case sweep-bench-offsets-short {31 nulls fail} -body {
    sweep_try {sweep::bench_offsets [file join $::tests cases trim_command_short.txt]}
} -match glob -result {sweep: */trim_command_short.txt holds 31 offsets, 32 expected}

case sweep-bench-offsets-nan {a null that is not a number fails} -body {
    sweep_try {sweep::bench_offsets [file join $::tests cases trim_command_nan.txt]}
} -match glob -result {sweep: */trim_command_nan.txt holds the offset "nan"}

case sweep-bench-offsets-none {a log without the comment line fails} -body {
    sweep_try {sweep::bench_offsets [file join $::tests cases no_figures.txt]}
} -match glob -result {sweep: */no_figures.txt holds 0 offsets, 32 expected}

# RUNS ON THE STAND-IN
# The bench, then the sweep in its folder, both by tclsh. The stand-in is
# linear, so both find every null exactly.
proc sweep_run {name netlist} {
    set dir [file join [baglet::build_dir] tests sweep $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::tests cases trim_header.spice] [file join $dir header.spice]
    file copy $netlist [file join $dir cells.spice]
    set saved [array get ::env]
    array set ::env [list SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir header.spice] SIGNOFF_NETLIST [file join $dir cells.spice]]
    set status [catch {exec tclsh [file join $::root benches trimdac.tcl] > [file join $dir command.log] 2>@1} output]
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        unset ::env($variable)
    }
    array set ::env $saved
    if {$status} {
        error "the trimdac bench failed on $netlist: $output"
    }
    set status [catch {exec tclsh [file join $::root benches trimdac_sweep.tcl] $dir 2>@1} output]
    return [list $status $output]
}

case sweep-standin {the sweep agrees with the bench on the linear stand-in} -body {
    lassign [sweep_run standin [file join $::tests cases trim_standin.spice]] status output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $status [dict get $figures agree] [expr {[dict get $figures largest_difference_uv] < 0.01}]
} -result {0 1 1}

case sweep-no-folder {a run folder without header and netlist fails} -body {
    set dir [file join [baglet::build_dir] tests sweep empty]
    file delete -force $dir
    file mkdir $dir
    list [catch {exec tclsh [file join $::root benches trimdac_sweep.tcl] $dir 2>@1} output] $output
} -match glob -result {1 {sweep: no header.spice in *}}

case sweep-no-argument {a call without the run folder fails} -body {
    list [catch {exec tclsh [file join $::root benches trimdac_sweep.tcl] 2>@1} output] $output
} -match glob -result {1 {usage: tclsh benches/trimdac_sweep.tcl RUN_FOLDER*}}

# CONVERGENCE AIDS
# The bench's passes again in the folder the bench filled, with the .option
# line given. On the linear stand-in the aids change no null.
proc aids_run {dir args} {
    list [catch {exec tclsh [file join $::root benches trimdac_aids.tcl] $dir {*}$args 2>@1} output] $output
}

case aids-standin-none {without aids the passes find the bench's nulls on the stand-in} -body {
    sweep_run aids [file join $::tests cases trim_standin.spice]
    set dir [file join [baglet::build_dir] tests sweep aids]
    lassign [aids_run $dir none] status output
    set sp [baglet::spice::read_file [file join $dir aids_none second.sp]]
    list $status [regexp {largest_difference_uv = (\S+)} $output -> difference] [expr {$difference < 0.01}] \
        [regexp -line {^\.option} $sp] [regexp {# options: none} $output]
} -result {0 1 1 0 1}

case aids-standin-option {the option given goes into the deck} -body {
    set dir [file join [baglet::build_dir] tests sweep aids]
    lassign [aids_run $dir gmin gmin=1e-13] status output
    set sp [baglet::spice::read_file [file join $dir aids_gmin first.sp]]
    list $status [regexp -line {^\.option gmin=1e-13$} $sp]
} -result {0 1}

case aids-bad-label {a label that is not a word fails before any run} -body {
    aids_run [file join [baglet::build_dir] tests sweep aids] {a b}
} -match glob -result {1 {aids: the label "a b" is not a word*}}

case aids-no-folder {a folder that the bench has not filled fails} -body {
    set dir [file join [baglet::build_dir] tests sweep empty]
    file mkdir $dir
    aids_run $dir none
} -match glob -result {1 {aids: no header.spice in *}}

case aids-no-argument {a call without a label fails} -body {
    aids_run [file join [baglet::build_dir] tests sweep aids]
} -match glob -result {1 {usage: tclsh benches/trimdac_aids.tcl RUN_FOLDER LABEL*}}
