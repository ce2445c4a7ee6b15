source [file join $root benches crossing_study.tcl]

proc crossing_try {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted $message"
}

proc crossing_case_text {name} {
    string trimright [baglet::spice::read_file [file join $::tests cases $name]] \n
}

# CROSSINGS
case crossing-count {145 crossings, each named once} -body {
    set names [lmap crossing [crossing_study::crossings] {dict get $crossing name}]
    list [llength $names] [llength [lsort -unique $names]]
} -result {145 145}

case crossing-axes {135 on the full grid and 10 of res against cap, all at 125 C, vcc 1.575 V and dvdd 1.08 V} -body {
    set grid 0
    set rc {}
    foreach crossing [crossing_study::crossings] {
        dict with crossing {
            if {$res eq $cap} {
                incr grid
            } else {
                lappend rc [list $temp $vdd $dvdd $hbt]
            }
        }
    }
    list $grid [llength $rc] [lsort -unique $rc]
} -result {135 10 {{125 1.575 1.08 typ}}}

case crossing-ibias {ibias 90 uA at -40 C and 110 uA at 27 C and 125 C} -body {
    set pairs {}
    foreach crossing [crossing_study::crossings] {
        lappend pairs [list [dict get $crossing temp] [format %g [dict get $crossing ibias]]]
    }
    lsort -unique $pairs
} -result {{-40 9e-05} {125 0.00011} {27 0.00011}}

# CORNER ENTRIES
case crossing-corner-hand {the entry of ss, wcs, -40 C, vcc 1.425 V, dvdd 1.08 V against a hand-written one} -body {
    set crossing [crossing_study::crossing ss wcs wcs wcs -40 1.425 1.08 90e-6]
    expr {[crossing_study::corner $crossing] eq [crossing_case_text crossing_corner.toml]}
} -result 1

case crossing-corner-hand-rc {the entry of fs with res bcs and cap wcs, hbt typical, against a hand-written one} -body {
    set crossing [crossing_study::crossing fs bcs wcs typ 125 1.575 1.08 110e-6]
    expr {[crossing_study::corner $crossing] eq [crossing_case_text crossing_corner_rc.toml]}
} -result 1

case crossing-corner-bad-process {a crossing with an unknown MOS corner fails} -body {
    crossing_try {crossing_study::corner [crossing_study::crossing xx wcs wcs wcs -40 1.425 1.08 90e-6]}
} -result {crossing study: xx_wcs_m40_v1425_d108: process "xx" is not one of tt ss ff sf fs}

case crossing-corner-bad-section {a crossing with a model section that is not typ, bcs or wcs fails} -body {
    crossing_try {crossing_study::corner [crossing_study::crossing ss wcs high wcs -40 1.425 1.08 90e-6]}
} -result {crossing study: ss_rwcs_chigh_m40_v1425_d108: cap "high" is not one of typ bcs wcs}

case crossing-corner-hot {a temperature just above 125 C fails} -body {
    crossing_try {crossing_study::corner [crossing_study::crossing ss wcs wcs wcs 126 1.425 1.08 90e-6]}
} -result {crossing study: ss_wcs_126_v1425_d108: temp "126" is outside -40 to 125}

case crossing-corner-low-vcc {a vcc just below 1.425 V fails} -body {
    crossing_try {crossing_study::corner [crossing_study::crossing ss wcs wcs wcs -40 1.42 1.08 90e-6]}
} -result {crossing study: ss_wcs_m40_v142_d108: vdd "1.42" is outside 1.425 to 1.575}

case crossing-corner-garbled {a crossing whose ibias is not a number fails} -body {
    set crossing [crossing_study::crossing ss wcs wcs wcs -40 1.425 1.08 90e-6]
    dict set crossing ibias 90u
    crossing_try {crossing_study::corner $crossing}
} -result {crossing study: ss_wcs_m40_v1425_d108: ibias "90u" is outside 90e-6 to 110e-6}

case crossing-corner-missing {a crossing without its dvdd fails} -body {
    set crossing [crossing_study::crossing ss wcs wcs wcs -40 1.425 1.08 90e-6]
    dict unset crossing dvdd
    crossing_try {crossing_study::corner $crossing}
} -match glob -result {crossing study: the crossing {*} has no dvdd}

case crossing-config-garbled {a crossing list with one garbled entry fails, and writes nothing} -body {
    set list [crossing_study::crossings]
    lset list 7 [dict replace [lindex $list 7] process xx]
    crossing_try {crossing_study::config $list}
} -match glob -result {crossing study: *: process "xx" is not one of tt ss ff sf fs}

case crossing-config-twice {a crossing listed twice fails} -body {
    set list [crossing_study::crossings]
    lappend list [lindex $list 0]
    crossing_try {crossing_study::config $list}
} -result {crossing study: the crossing tt_typ_m40_v1575_d108 is listed twice}

case crossing-config-benches {the configuration runs the clocked bench from both starts} -body {
    set text [crossing_study::config [crossing_study::crossings]]
    list [regexp -all {\[\[corner\]\]} $text] [regexp -all -line {^command = .*$} $text]
} -result {145 2}

case crossing-config-committed {the committed configuration is the one the script writes} -body {
    expr {[string trimright [baglet::spice::read_file [file join $::root signoff crossing_study.toml]] \n] eq [string trimright [crossing_study::config [crossing_study::crossings]] \n]}
} -result 1

# RUNS
case crossing-run-read {the figures and the settled device of one run} -body {
    set figures [crossing_study::read_run [file join $::tests cases crossing_run.txt]]
    list [dict get $figures wrong] [dict get $figures lv_settled_ratio] [dict get $figures settled_device] [dict get $figures settled_when]
} -result {0 1.00599 xdut.xff.xspp 4.949999999999999e-10}

case crossing-run-missing {a run without its log fails} -body {
    crossing_try {crossing_study::read_run [file join $::tests cases crossing_absent.txt]}
} -match glob -result {crossing study: no run log */crossing_absent.txt}

case crossing-run-nan {a figure that is not a number fails} -body {
    crossing_try {crossing_study::read_run [file join $::tests cases crossing_run_nan.txt]}
} -match glob -result {crossing study: */crossing_run_nan.txt gives lv_settled_ratio = nan}

case crossing-run-short {a log without setup_margin_ps fails} -body {
    crossing_try {crossing_study::read_run [file join $::tests cases crossing_run_short.txt]}
} -match glob -result {crossing study: */crossing_run_short.txt gives no setup_margin_ps; its last line: # slave start: low*}

case crossing-rows-missing {a crossing with no run folder gives no row and two failures, one a start} -body {
    lassign [crossing_study::rows [file join $::tests cases] [lrange [crossing_study::crossings] 0 0]] rows failures
    list [llength $rows] [lmap failure $failures {lrange $failure 0 1}] [string match {*tt_typ_m40_v1575_d108/command.log} [lindex $failures 0 2]]
} -result {0 {{tt_typ_m40_v1575_d108 low} {tt_typ_m40_v1575_d108 high}} 1}

case crossing-table-failures {a failed run is listed before every measured row} -body {
    set figures [crossing_study::read_run [file join $::tests cases crossing_run.txt]]
    dict set figures wrong 1
    dict set figures lv_settled_ratio 1.05
    set rows [list [list a low $figures]]
    set lines [split [crossing_study::table $rows {{b high {clocked: ngspice reported "Error"}}} {cmd}] \n]
    list [string match {| b | high | run failed: *} [lindex $lines 6]] [string match {| a | low | 1 | 1.05 *} [lindex $lines 7]]
} -result {1 1}

# EDGES
# Edges cross mid-level every half period from 125 ps; a reading is 5 ps
# before one.
case crossing-edge-falling {495 ps is 5 ps before the fourth edge, which falls} -body {
    crossing_study::edge 4.949999999999999e-10
} -result {edge 4 (falling)}

case crossing-edge-rising {120 ps is 5 ps before the first edge, which rises} -body {
    crossing_study::edge 1.2e-10
} -result {edge 1 (rising)}

case crossing-edge-between {a time between edges is given in ps} -body {
    crossing_study::edge 1.8e-10
} -result {180.0 ps}

case crossing-edge-op {an operating point is named as it is} -body {
    crossing_study::edge {op 3}
} -result {op 3}

case crossing-edge-garbled {a time that is not a number fails} -body {
    crossing_try {crossing_study::edge 4e-10x}
} -result {crossing study: the reading time "4e-10x" is not a number}

# ORDER
proc crossing_row {name wrong ratio vmax} {
    list $name low [dict create wrong $wrong lv_settled_ratio $ratio lv_vmax_v $vmax]
}

case crossing-worst-wrong {a wrong decision comes before a larger ratio, in either order} -body {
    set a [crossing_row a 0 1.02 1.2]
    set b [crossing_row b 1 1.00 1.2]
    list [lmap row [crossing_study::worst_first [list $a $b]] {lindex $row 0}] \
        [lmap row [crossing_study::worst_first [list $b $a]] {lindex $row 0}]
} -result {{b a} {b a}}

case crossing-worst-ratio {the larger ratio first, in either order} -body {
    set a [crossing_row a 0 1.005 1.3]
    set b [crossing_row b 0 1.012 1.2]
    list [lmap row [crossing_study::worst_first [list $a $b]] {lindex $row 0}] \
        [lmap row [crossing_study::worst_first [list $b $a]] {lindex $row 0}]
} -result {{b a} {b a}}

case crossing-worst-vmax {equal ratios fall to the larger lv peak, in either order} -body {
    set a [crossing_row a 0 1.005 1.3]
    set b [crossing_row b 0 1.005 1.4]
    list [lmap row [crossing_study::worst_first [list $a $b]] {lindex $row 0}] \
        [lmap row [crossing_study::worst_first [list $b $a]] {lindex $row 0}]
} -result {{b a} {b a}}

# SCRIPT
case crossing-usage {a call without a command fails with the usage} -body {
    list [catch {exec tclsh [file join $::root benches crossing_study.tcl] 2>@1} output] $output
} -match glob -result {1 {usage: tclsh benches/crossing_study.tcl config PATH | table RUNS PATH*}}
