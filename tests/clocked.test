source [file join $root benches clocked.tcl]

# HELPERS
proc clocked_dir {args} {
    set dir [file join [baglet::build_dir] tests clocked {*}$args]
    file mkdir $dir
    return $dir
}

proc clocked_write {name text} {
    set path [file join [clocked_dir] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc clocked_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc clocked_case {name} {
    return [clocked_read [file join $::tests cases $name]]
}

# The error message of SCRIPT, or "accepted" and its result when it returns.
proc clocked_try {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted $message"
}

# "ok" when VALUE lies within the relative TOLERANCE of EXPECTED.
proc clocked_near {value expected tolerance} {
    if {[string is double -strict $value] && $value == $value
            && abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected within [expr {100.0 * $tolerance}] %"
}

# Sample times in 1 ps steps, 0 to LAST ps.
proc clocked_times {last} {
    set times {}
    for {set n 0} {$n <= $last} {incr n} {
        lappend times [expr {$n * 1e-12}]
    }
    return $times
}

# A column over clocked_times LAST, zero but for the samples given as
# {ps value ...}.
proc clocked_spikes {last spikes} {
    set values [lrepeat [expr {$last + 1}] 0.0]
    foreach {n value} $spikes {
        lset values $n $value
    }
    return $values
}

# NETLIST
case clocked-devices-names {every kit device under the top, in the bench's node names} -body {
    baglet::clocked::devices [clocked_case clocked_two_npn.spice] top xdut {vcc outp inp 0}
} -result {{npn13g2 xdut.xp.xq1 {vcc inp xdut.xp.mid 0}} {npn13g2 xdut.xp.xq2 {outp inp xdut.tail 0}} {sg13_lv_nmos xdut.xm {xdut.tail inp 0 0}}}

case clocked-devices-nets {every net the voltage figures read, once} -body {
    baglet::clocked::nets [baglet::clocked::devices [clocked_case clocked_two_npn.spice] top xdut {vcc outp inp 0}]
} -result {vcc inp xdut.xp.mid outp xdut.tail}

case clocked-devices-no-top {an unknown top subcircuit fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_two_npn.spice] absent xdut {vcc outp inp 0}}
} -result {baglet: netlist: no subcircuit absent}

case clocked-devices-top-ports {a bench that gives the top one port too few fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_two_npn.spice] top xdut {vcc outp inp}}
} -result {baglet: netlist: top has 4 ports, the bench gives 3}

case clocked-devices-instance-ports {an instance with one node too few for its subcircuit fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_broken.spice] short_instance xdut {a b 0}}
} -result {baglet: netlist: xp in short_instance gives pair 3 nodes for 4 ports}

case clocked-devices-kit-ports {an npn13G2 with three nodes fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_broken.spice] short_device xdut {a b 0}}
} -result {baglet: netlist: xq in short_device gives npn13g2 3 nodes, not 4}

case clocked-devices-no-nodes {an instance line without nodes fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_broken.spice] no_nodes xdut {a b 0}}
} -result {baglet: netlist: cannot read the instance line "xq npn13g2 nx=1" in no_nodes}

case clocked-devices-short-resistor {a resistor line without a value fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_broken.spice] short_resistor xdut {a b 0}}
} -result {baglet: netlist: cannot read the line "r1 a b" in short_resistor}

case clocked-devices-source-line {a line that is neither an instance nor a passive fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_broken.spice] source_line xdut {a b 0}}
} -result {baglet: netlist: cannot read the line "v1 a vss 1.2" in source_line}

case clocked-devices-unknown {an instance of an unknown subcircuit fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_broken.spice] unknown xdut {a b 0}}
} -result {baglet: netlist: xu in unknown is an unknown subcircuit or device missing_cell}

case clocked-devices-passive-only {a top with no npn13G2 and no lv device fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_broken.spice] passive_only xdut {a b 0}}
} -result {baglet: netlist: no kit device under passive_only}

case clocked-devices-loop {a cell that instantiates itself fails} -body {
    clocked_try {baglet::clocked::devices [clocked_case clocked_broken.spice] loop xdut {a b 0}}
} -result {baglet: netlist: loop instantiates itself}

case clocked-subcircuits-no-ends {a .subckt without .ends fails} -body {
    clocked_try {baglet::clocked::subcircuits ".subckt top a b\nXQ a b a b npn13G2\n"}
} -result {baglet: netlist: .subckt top has no .ends}

case clocked-subcircuits-nested {a .subckt inside another fails} -body {
    clocked_try {baglet::clocked::subcircuits ".subckt top a\n.subckt inner b\n.ends inner\n.ends top\n"}
} -result {baglet: netlist: .subckt top has no .ends before inner}

case clocked-subcircuits-stray-ends {an .ends outside a subcircuit fails} -body {
    clocked_try {baglet::clocked::subcircuits "XQ a b a b npn13G2\n.ends top\n"}
} -result {baglet: netlist: .ends without .subckt}

case clocked-lines-stray-continuation {a continuation line with nothing before it fails} -body {
    clocked_try {baglet::clocked::lines "* title\n+ a b c\n"}
} -result {baglet: netlist: continuation line with nothing before it: + a b c}

# TABLES
proc clocked_table {name text} {
    baglet::clocked::read_table [clocked_write $name $text]
}

case clocked-table-read {the scale and each vector by its name without v()} -body {
    clocked_table read.txt " time v(a) supply\n0 1.5 -2e-3\n1e-12 1.25 3e-3\n"
} -result {time {0 1e-12} a {1.5 1.25} supply {-2e-3 3e-3}}

case clocked-table-missing {a table that was not written fails} -body {
    file delete [file join [clocked_dir] absent.txt]
    clocked_try {baglet::clocked::read_table [file join [clocked_dir] absent.txt]}
} -match glob -result {baglet: no table */absent.txt}

case clocked-table-short-row {a row with one value too few fails} -body {
    clocked_try {clocked_table short.txt " time v(a) v(b)\n0 1 2\n1e-12 1\n"}
} -match glob -result {baglet: table *: row 3 has 2 values for 3 vectors}

case clocked-table-word {a row holding a word fails} -body {
    clocked_try {clocked_table word.txt " time v(a)\n0 1\n1e-12 1.0V\n"}
} -match glob -result {baglet: table *: row 3 holds "1.0V"}

case clocked-table-nan {a row holding NaN fails} -body {
    clocked_try {clocked_table nan.txt " time v(a)\n0 1\n1e-12 nan\n"}
} -match glob -result {baglet: table *: row 3 holds "nan"}

case clocked-table-inf {a row holding inf fails} -body {
    clocked_try {clocked_table inf.txt " time v(a)\n0 1\n1e-12 inf\n"}
} -match glob -result {baglet: table *: row 3 holds "inf"}

case clocked-table-no-time {a header that does not begin with time fails} -body {
    clocked_try {clocked_table no_time.txt " v(a) v(b)\n1 2\n"}
} -match glob -result {baglet: table *: the header is not "time" and vectors}

case clocked-table-no-vectors {a header with the scale alone fails} -body {
    clocked_try {clocked_table scale_only.txt " time\n0\n"}
} -match glob -result {baglet: table *: the header is not "time" and vectors}

case clocked-table-empty {an empty file fails} -body {
    clocked_try {clocked_table empty.txt ""}
} -match glob -result {baglet: table *: the header is not "time" and vectors}

case clocked-table-header-only {a header without rows fails} -body {
    clocked_try {clocked_table header_only.txt " time v(a)\n"}
} -match glob -result {baglet: table * has no rows}

case clocked-table-blank-rows {a header followed by blank lines only fails} -body {
    clocked_try {clocked_table blank_rows.txt " time v(a)\n\n\n"}
} -match glob -result {baglet: table * has no rows}

case clocked-column-missing {a vector the table does not hold fails} -body {
    clocked_try {baglet::clocked::column {time {0 1e-12} a {1 2}} b}
} -result {baglet: no vector b in the table}

case clocked-column-ground {node 0 reads as zeros at every sample} -body {
    baglet::clocked::column {time {0 1e-12 2e-12} a {1 2 3}} 0
} -result {0.0 0.0 0.0}

# OPERATING POINTS
proc clocked_point {name text} {
    baglet::clocked::read_point [clocked_write $name $text]
}

case clocked-point-read {"v(name) = value" lines by node name} -body {
    clocked_point read.op "v(xdut.bias) = 1.096874e+00\nv(vcc) = 1.500000e+00\n"
} -result {xdut.bias 1.096874e+00 vcc 1.500000e+00}

case clocked-point-missing {an operating point that was not written fails} -body {
    file delete [file join [clocked_dir] absent.op]
    clocked_try {baglet::clocked::read_point [file join [clocked_dir] absent.op]}
} -match glob -result {baglet: no operating point */absent.op}

case clocked-point-no-voltages {an operating point with currents only fails} -body {
    clocked_try {clocked_point currents.op "i(vvcc) = -3.9e-03\n"}
} -match glob -result {baglet: operating point * holds no voltages}

case clocked-point-nan {a voltage of NaN fails} -body {
    clocked_try {clocked_point nan.op "v(a) = 1.0\nv(b) = nan\n"}
} -match glob -result {baglet: operating point *: b = nan}

case clocked-point-inf {a voltage of inf fails} -body {
    clocked_try {clocked_point inf.op "v(a) = 1.0\nv(b) = inf\n"}
} -match glob -result {baglet: operating point *: b = inf}

case clocked-point-garbled {a voltage line that cannot be read fails} -body {
    clocked_try {clocked_point garbled.op "v(a) = 1.0 V\nv(b) = 2.0\n"}
} -match glob -result {baglet: operating point *}

case clocked-voltage-missing {a node the operating point does not hold fails} -body {
    clocked_try {baglet::clocked::voltage {a 1.0} b}
} -result {baglet: no voltage b in the operating point}

# DEVICE VOLTAGES
# Two npn13G2 with their collectors on vcc and emitters on e1 and e2, and two
# lv devices. Every voltage is a binary fraction, so the results compare as
# text.
set clocked_devices {
    {npn13g2 xdut.xq1 {vcc xdut.b xdut.e1 0}}
    {npn13g2 xdut.xq2 {vcc xdut.b xdut.e2 0}}
    {sg13_lv_nmos xdut.xm1 {xdut.d1 xdut.g1 0 0}}
}

set clocked_lv_devices {
    {sg13_lv_nmos xdut.xm1 {xdut.d1 xdut.g1 0 0}}
    {sg13_lv_pmos xdut.xm2 {xdut.d2 xdut.g2 vcc vcc}}
}

# Samples at 0, 1 and 2 ps with 0.75 V on both npn13G2, 0.75 V at most on
# xm1 and 0.5 V at most on xm2, but for the changes given as
# {column sample value ...}.
proc clocked_voltages {changes} {
    set table {
        time {0 1e-12 2e-12}
        vcc {1.5 1.5 1.5}
        xdut.e1 {0.75 0.75 0.75}
        xdut.e2 {0.75 0.75 0.75}
        xdut.d1 {0.5 0.5 0.5}
        xdut.g1 {0.75 0.75 0.75}
        xdut.d2 {1.0 1.0 1.0}
        xdut.g2 {1.0 1.0 1.0}
    }
    foreach {name index value} $changes {
        dict set table $name [lreplace [dict get $table $name] $index $index $value]
    }
    return $table
}

set clocked_point {vcc 1.5 xdut.e1 0.75 xdut.e2 0.75 xdut.d1 0.5 xdut.g1 0.75 xdut.d2 1.0 xdut.g2 1.0}

case clocked-vce-first {the larger Vce on the first of two devices} -body {
    baglet::clocked::vce_max $clocked_devices [clocked_voltages {xdut.e1 1 0.25 xdut.e2 2 0.5}] {}
} -result {1.25 xdut.xq1 1e-12}

case clocked-vce-second {the larger Vce on the second of two devices} -body {
    baglet::clocked::vce_max $clocked_devices [clocked_voltages {xdut.e1 1 0.5 xdut.e2 2 0.25}] {}
} -result {1.25 xdut.xq2 2e-12}

case clocked-vce-signed {a reversed Vce of larger magnitude is not the largest} -body {
    baglet::clocked::vce_max $clocked_devices [clocked_voltages {xdut.e1 1 3.25 xdut.e2 2 0.5}] {}
} -result {1.0 xdut.xq2 2e-12}

case clocked-vce-point {the largest Vce from an operating point} -body {
    set points [list $clocked_point [dict replace $clocked_point xdut.e2 0.125]]
    baglet::clocked::vce_max $clocked_devices [clocked_voltages {xdut.e1 1 0.25}] $points
} -result {1.375 xdut.xq2 {op 2}}

case clocked-vce-run {the largest Vce from the run, above every operating point} -body {
    set points [list [dict replace $clocked_point xdut.e2 0.25] $clocked_point]
    baglet::clocked::vce_max $clocked_devices [clocked_voltages {xdut.e1 2 0.125}] $points
} -result {1.375 xdut.xq1 2e-12}

case clocked-vce-lv-left-out {an lv device's larger voltage is not a Vce} -body {
    baglet::clocked::vce_max $clocked_devices [clocked_voltages {xdut.g1 0 2.5}] {}
} -result {0.75 xdut.xq1 0}

case clocked-vce-no-npn {a netlist without npn13G2 fails} -body {
    set devices [baglet::clocked::devices [clocked_case clocked_broken.spice] lv_only xdut {a b 0}]
    clocked_try {baglet::clocked::vce_max $devices {time {0} a {1} b {0}} {}}
} -result {baglet: vce_max: the netlist holds no npn13G2}

case clocked-vce-missing-vector {an emitter net missing from the table fails} -body {
    clocked_try {baglet::clocked::vce_max $clocked_devices [dict remove [clocked_voltages {}] xdut.e2] {}}
} -result {baglet: no vector xdut.e2 in the table}

case clocked-vce-missing-voltage {an emitter net missing from an operating point fails} -body {
    clocked_try {baglet::clocked::vce_max $clocked_devices [clocked_voltages {}] [list [dict remove $clocked_point xdut.e1]]}
} -result {baglet: no voltage xdut.e1 in the operating point}

case clocked-lv-first {the larger terminal voltage on the first of two lv devices} -body {
    baglet::clocked::lv_max $clocked_lv_devices [clocked_voltages {xdut.g1 1 1.375 xdut.g2 2 0.25}] {}
} -result {1.375 xdut.xm1 1e-12}

case clocked-lv-second {the larger terminal voltage on the second of two lv devices} -body {
    baglet::clocked::lv_max $clocked_lv_devices [clocked_voltages {xdut.g1 1 1.25 xdut.g2 2 0.125}] {}
} -result {1.375 xdut.xm2 2e-12}

case clocked-lv-magnitude {a negative terminal voltage counts by its magnitude} -body {
    baglet::clocked::lv_max $clocked_lv_devices [clocked_voltages {xdut.d1 1 -1.25}] {}
} -result {2.0 xdut.xm1 1e-12}

case clocked-lv-point {the largest terminal voltage from an operating point} -body {
    set points [list $clocked_point $clocked_point [dict replace $clocked_point xdut.d1 1.5625]]
    baglet::clocked::lv_max $clocked_lv_devices [clocked_voltages {xdut.g1 1 1.25}] $points
} -result {1.5625 xdut.xm1 {op 3}}

case clocked-lv-npn-left-out {an npn13G2's larger voltage is not an lv stress} -body {
    baglet::clocked::lv_max $clocked_devices [clocked_voltages {xdut.e1 0 -1.0}] {}
} -result {0.75 xdut.xm1 0}

case clocked-lv-no-lv {a netlist without an sg13_lv device fails} -body {
    set devices [baglet::clocked::devices [clocked_case clocked_broken.spice] npn_only xdut {a b 0}]
    clocked_try {baglet::clocked::lv_max $devices {time {0} a {1} b {0}} {}}
} -result {baglet: lv_max: the netlist holds no sg13_lv device}

# CLOCK EDGES
case clocked-rising {two upward crossings interpolated, the falling one left out} -body {
    set times {0 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12}
    set values {0 0.4 1.2 1.2 0 0 0.9}
    set edges {}
    foreach edge [baglet::clocked::rising $times $values 0.6] {
        lappend edges [format %.3f [expr {$edge * 1e12}]]
    }
    set edges
} -result {1.250 5.667}

case clocked-rising-short {a pulse that stops just under the level is no edge} -body {
    set edges {}
    foreach edge [baglet::clocked::rising {0 1e-12 2e-12 3e-12} {0 0.599999 0 0.6} 0.6] {
        lappend edges [format %.3f [expr {$edge * 1e12}]]
    }
    set edges
} -result {3.000}

case clocked-at-past-end {a value asked for after the run fails} -body {
    clocked_try {baglet::clocked::at {0 1e-12 2e-12} {0 1 2} 2.001e-12}
} -result {baglet: no sample at 2.001e-12 s, the run ends at 2e-12 s}

# MEANS
case clocked-mean-ramp {the time-weighted mean of a ramp with uneven steps} -body {
    clocked_near [baglet::clocked::mean {0 1e-12 4e-12 10e-12} {0 1 4 10} 0 10e-12] 5.0 1e-9
} -result ok

case clocked-mean-past-end {a window that ends just after the run fails} -body {
    clocked_try {baglet::clocked::mean [clocked_times 10] [clocked_spikes 10 {}] 0 10.001e-12}
} -result {baglet: mean: the run does not cover 0 s to 1e-11 s}

case clocked-mean-before-start {a window that starts before the run fails} -body {
    clocked_try {baglet::clocked::mean {1e-12 2e-12 3e-12} {0 0 0} 0.999e-12 3e-12}
} -result {baglet: mean: the run does not cover 9.99e-13 s to 3e-12 s}

case clocked-mean-empty {an empty window fails} -body {
    clocked_try {baglet::clocked::mean [clocked_times 10] [clocked_spikes 10 {}] 5e-12 5e-12}
} -result {baglet: mean over an empty window}

# KICKBACK
# A single-sample spike of height h in a 10 ps period of 1 ps samples adds
# h x 1 ps to the trapezoid area, so the period's mean is h / 10 and the
# spike stands 0.9 h above it.
case clocked-kick-second-period {the larger spike in the second of two periods} -body {
    set kick [baglet::clocked::kick [clocked_times 20] [clocked_spikes 20 {5 2e-3 15 3e-3}] 10e-12 0]
    clocked_near $kick 2.7e-3 1e-9
} -result ok

case clocked-kick-first-period {the larger spike in the first of two periods} -body {
    set kick [baglet::clocked::kick [clocked_times 20] [clocked_spikes 20 {5 3e-3 15 2e-3}] 10e-12 0]
    clocked_near $kick 2.7e-3 1e-9
} -result ok

case clocked-kick-offset {a constant offset is no kickback} -body {
    set values {}
    foreach value [clocked_spikes 20 {15 2e-3}] {
        lappend values [expr {$value - 0.5}]
    }
    clocked_near [baglet::clocked::kick [clocked_times 20] $values 10e-12 0] 1.8e-3 1e-6
} -result ok

case clocked-kick-before-start {a spike before the first counted period is left out} -body {
    set kick [baglet::clocked::kick [clocked_times 30] [clocked_spikes 30 {5 9e-3 25 2e-3}] 10e-12 10e-12]
    clocked_near $kick 1.8e-3 1e-9
} -result ok

case clocked-kick-partial-period {a spike in a period the run ends just short of is left out} -body {
    set times [concat [clocked_times 39] 39.99e-12]
    set values [clocked_spikes 40 {5 2e-3 35 9e-3}]
    clocked_near [baglet::clocked::kick $times $values 10e-12 0] 1.8e-3 1e-9
} -result ok

case clocked-kick-whole-period {a spike in the last period counts when the run ends on its edge} -body {
    set kick [baglet::clocked::kick [clocked_times 40] [clocked_spikes 40 {5 2e-3 35 9e-3}] 10e-12 0]
    clocked_near $kick 8.1e-3 1e-9
} -result ok

case clocked-kick-no-period {a run shorter than one period after the start fails} -body {
    clocked_try {baglet::clocked::kick [clocked_times 19] [clocked_spikes 19 {}] 10e-12 10e-12}
} -result {baglet: kick: no whole period after 1e-11 s}

# SUPPLY
case clocked-supply-periods {the mean over whole periods, a partial last period left out} -body {
    set times [clocked_times 29]
    set currents {}
    foreach time $times {
        set ps [expr {round($time * 1e12)}]
        lappend currents [expr {$ps < 10 ? 1e-3 : ($ps <= 20 ? 3e-3 : 0.1)}]
    }
    # 1 mA for 9 ps, 2 mA on the step from 9 to 10 ps and 3 mA for 10 ps
    clocked_near [baglet::clocked::supply $times $currents 10e-12 0] [expr {(9e-3 + 2e-3 + 30e-3) / 20}] 1e-9
} -result ok

case clocked-supply-before-run {a start before the first sample fails} -body {
    clocked_try {baglet::clocked::supply {1e-12 2e-12 3e-12 12e-12} {1 1 1 1} 10e-12 0}
} -result {baglet: mean: the run does not cover 0 s to 1e-11 s}

case clocked-supply-no-period {a run just short of one period after the start fails} -body {
    clocked_try {baglet::clocked::supply [concat [clocked_times 9] 9.99e-12] [lrepeat 11 1e-3] 10e-12 0}
} -result {baglet: supply: no whole period after 0 s}

# REGENERATION
# dv = 1 mV exp(t / 4 ps) crosses 10 mV at 9.2 ps and 100 mV at 18.4 ps, so
# the fit takes the nine samples from 10 to 18 ps.
proc clocked_growth {tau sign {last 40}} {
    set values {}
    for {set n 0} {$n <= $last} {incr n} {
        lappend values [expr {$sign * 1e-3 * exp($n / $tau)}]
    }
    return $values
}

case clocked-tau-exponential {4 ps from dv = 1 mV exp(t / 4 ps)} -body {
    set tau [baglet::clocked::tau [clocked_times 40] [clocked_growth 4.0 1] 0]
    clocked_near $tau 4e-12 0.01
} -result ok

case clocked-tau-mirror {4 ps from dv = -1 mV exp(t / 4 ps)} -body {
    set tau [baglet::clocked::tau [clocked_times 40] [clocked_growth 4.0 -1] 0]
    clocked_near $tau 4e-12 0.01
} -result ok

# Flat samples at 9.99 mV before the growth and one sample at 100.01 mV off
# the curve (which would give 121.9 mV) must stay out of the fit. Taking the
# flat ones in gives 5.7 ps, and the last one alone 4.15 ps.
case clocked-tau-window {samples just under 10 mV and just over 100 mV are left out} -body {
    set values {}
    for {set n 0} {$n <= 20} {incr n} {
        if {$n < 5} {
            lappend values 9.99e-3
        } elseif {$n < 15} {
            lappend values [expr {10.01e-3 * exp(($n - 5) / 4.0)}]
        } else {
            lappend values 100.01e-3
        }
    }
    clocked_near [baglet::clocked::tau [clocked_times 20] $values 0] 4e-12 0.002
} -result ok

case clocked-tau-before-edge {samples before the edge are left out} -body {
    set values [concat [lrange [clocked_growth 1.0 1 5] 1 end] [clocked_growth 4.0 1 40]]
    set tau [baglet::clocked::tau [clocked_times 45] $values 5e-12]
    clocked_near $tau 4e-12 0.002
} -result ok

# The last decision decays from 50 mV through the window before the new one
# grows, so the fit must start after the dip under 10 mV.
case clocked-tau-residue {the window starts after the last dip under 10 mV} -body {
    set values {}
    for {set n 0} {$n <= 10} {incr n} {
        lappend values [expr {50e-3 * exp(-$n / 2.0)}]
    }
    for {set n 1} {$n <= 30} {incr n} {
        lappend values [expr {3.4e-3 * exp($n / 4.0)}]
    }
    clocked_near [baglet::clocked::tau [clocked_times 40] $values 0] 4e-12 0.002
} -result ok

case clocked-tau-no-growth {a dv that never reaches 100 mV fails} -body {
    set values [lrepeat 41 99.99e-3]
    clocked_try {baglet::clocked::tau [clocked_times 40] $values 0}
} -result {baglet: tau: |dv| never reaches 0.1 V after the edge at 0 s}

case clocked-tau-two-samples {two samples in the window fail} -body {
    clocked_try {baglet::clocked::tau [clocked_times 4] {1e-3 1e-3 20e-3 50e-3 0.2} 0}
} -result {baglet: tau: 2 samples between 0.01 V and 0.1 V after the edge at 0 s}

case clocked-tau-decay {a dv that falls through the window and then jumps fails} -body {
    set values {}
    for {set n 0} {$n <= 10} {incr n} {
        lappend values [expr {95e-3 * exp(-$n / 5.0)}]
    }
    lappend values 0.2
    clocked_try {baglet::clocked::tau [clocked_times 11] $values 0}
} -result {baglet: tau: 1 samples between 0.01 V and 0.1 V after the edge at 0 s}

# A track residue of 18 mV dips to 13 mV while the tail current moves over,
# then grows with 4 ps. Fitting from the edge gives 7.0 ps.
case clocked-tau-dip {a residue above 10 mV that dips before it grows} -body {
    set values {}
    foreach v {18e-3 17e-3 16e-3 15e-3 14e-3 13e-3} {
        lappend values $v
    }
    for {set n 1} {$n <= 25} {incr n} {
        lappend values [expr {13e-3 * exp($n / 4.0)}]
    }
    clocked_near [baglet::clocked::tau [clocked_times 30] $values 0] 4e-12 0.01
} -result ok

# SETUP
# The flip-flop input steps from 0 to 1.2 V after 30 ps and has one glitch at
# 60 ps. The band is 0.12 V, so a glitch of 1.01 band is still unsettled
# (margin 110 - 60 ps) and one of 0.99 band is settled (margin 110 - 30 ps).
proc clocked_settle {glitch} {
    set values {}
    for {set n 0} {$n <= 120} {incr n} {
        lappend values [expr {$n <= 30 ? 0.0 : ($n == 60 ? 1.2 - $glitch * 0.12 : 1.2)}]
    }
    expr {1e12 * [baglet::clocked::setup [clocked_times 120] $values 10e-12 110e-12 0.12]}
}

case clocked-setup-outside-band {a glitch just outside the band is unsettled} -body {
    clocked_near [clocked_settle 1.01] 50.0 1e-6
} -result ok

case clocked-setup-inside-band {a glitch just inside the band is settled} -body {
    clocked_near [clocked_settle 0.99] 80.0 1e-6
} -result ok

case clocked-setup-at-edge {an input that moves only up to the edge leaves the whole period} -body {
    set values [clocked_spikes 120 {5 1.2 10 1.2}]
    clocked_near [expr {1e12 * [baglet::clocked::setup [clocked_times 120] $values 10e-12 110e-12 0.12]}] 100.0 1e-6
} -result ok

case clocked-setup-past-end {a capturing edge after the run fails} -body {
    clocked_try {baglet::clocked::setup [clocked_times 100] [clocked_spikes 100 {}] 10e-12 110e-12 0.12}
} -result {baglet: no sample at 1.1e-10 s, the run ends at 1e-10 s}

# DECISIONS
proc clocked_decisions {last} {
    set table [dict create time [clocked_times $last]]
    foreach time [dict get $table time] {
        set ps [expr {round($time * 1e12)}]
        dict lappend table input [expr {$ps < 250 ? 1e-3 : -1e-3}]
        dict lappend table output [expr {$ps < 450 ? 1.2 : ($ps < 650 ? -1.2 : 1.2)}]
    }
    baglet::clocked::decisions $table {100e-12 300e-12 500e-12 700e-12} 0 50e-12
}

case clocked-decisions {the input sign before each edge against the output after the next} -body {
    clocked_decisions 800
} -result {{100e-12 1 1} {300e-12 -1 -1} {500e-12 -1 1}}

case clocked-decisions-past-end {a decision read just after the run is left out} -body {
    clocked_decisions 749
} -result {{100e-12 1 1} {300e-12 -1 -1}}

# FIGURES OF A RUN BUILT BY HAND
# 21 periods of 250 ps in 1 ps steps, the clock crossing half of dvdd at
# 125 ps in every period. After edge k the latch grows as 1 mV exp(t / 4 ps)
# up to 0.3 V, with the sign of the decision, and the flip-flop input steps
# to the decision 100 ps after the edge, which leaves 151 ps to the next
# edge. The input alternates between +1 mV and -1 mV, decisions at even
# edges high, and the output shows each decision after the next edge. The supply draws
# 4 mA, bias sits at 1.1 V and both npn13G2 at 0.75 V.
#
# CHANGES holds {tau {edge ps} settle {edge ps} inp {period volts}
# inn {period volts} bias {ps volts} miss {edge} last ps}, each list any
# length.
proc clocked_run {changes} {
    foreach key {tau settle inp inn bias miss} {
        set $key [expr {[dict exists $changes $key] ? [dict get $changes $key] : {}}]
    }
    set last [expr {[dict exists $changes last] ? [dict get $changes last] : 5250}]
    set table {}
    for {set n 0} {$n <= $last} {incr n} {
        set phase [expr {$n % 250}]
        set edge [expr {$n < 125 ? -1 : ($n - 125) / 250}]
        set age [expr {$n - 125 - 250 * $edge}]

        # clock
        if {$phase < 115} {
            set clock 0.0
        } elseif {$phase < 135} {
            set clock [expr {1.2 * ($phase - 115) / 20.0}]
        } elseif {$phase < 240} {
            set clock 1.2
        } else {
            set clock [expr {1.2 * (250 - $phase) / 10.0}]
        }

        # latch and flip-flop input
        set sign [expr {$edge % 2 ? -1 : 1}]
        set time_constant [expr {[dict exists $tau $edge] ? [dict get $tau $edge] : 4.0}]
        set dv [expr {$sign * min(1e-3 * exp($age / $time_constant), 0.3)}]
        set delay [expr {[dict exists $settle $edge] ? [dict get $settle $edge] : 100}]
        set level [expr {$edge < 0 ? 0.0 : ($age >= $delay) == ($edge % 2 == 0) ? 1.2 : 0.0}]

        # pins
        set period [expr {$n / 250}]
        set kick_p [expr {$phase == 50 && [dict exists $inp $period] ? [dict get $inp $period] : 0.0}]
        set kick_n [expr {$phase == 50 && [dict exists $inn $period] ? [dict get $inn $period] : 0.0}]

        # input sign of the coming edge, and the output of the decision
        # read 200 ps after the edge that follows it
        set coming [expr {$n <= 125 ? 0 : ($n - 126) / 250 + 1}]
        set input [expr {$coming % 2 ? -1e-3 : 1e-3}]
        set shown [expr {$n < 450 ? 0 : ($n - 450) / 250}]
        set output [expr {$shown % 2 ? -1.2 : 1.2}]
        foreach index $miss {
            if {abs($n - (125 + 250 * ($index + 1) + 200)) <= 3} {
                set output [expr {-$output}]
            }
        }

        dict lappend table time [expr {$n * 1e-12}]
        dict lappend table clkp $clock
        dict lappend table xdut.mst_p [expr {1.3 + $dv / 2}]
        dict lappend table xdut.mst_n [expr {1.3 - $dv / 2}]
        dict lappend table xdut.ff_d $level
        dict lappend table srcp 1.2005
        dict lappend table srcn 1.1995
        dict lappend table inp [expr {1.2005 + $kick_p}]
        dict lappend table inn [expr {1.1995 + $kick_n}]
        dict lappend table input $input
        dict lappend table output $output
        dict lappend table supply [expr {$n < 1000 ? 40e-3 : 4e-3}]
        dict lappend table xdut.bias [expr {[dict exists $bias $n] ? [dict get $bias $n] : 1.1}]
        dict lappend table vcc 1.5
        dict lappend table xdut.e1 0.75
        dict lappend table xdut.e2 [expr {$n == 2000 ? 0.25 : 0.75}]
        dict lappend table xdut.d1 0.5
        dict lappend table xdut.g1 [expr {$n == 3000 ? 1.375 : 0.75}]
    }
    return $table
}

# The figures of a run built with CHANGES, with five operating points of
# which the third puts 1.375 V on xq1.
proc clocked_run_figures {changes} {
    set point {vcc 1.5 xdut.e1 0.75 xdut.e2 0.75 xdut.d1 0.5 xdut.g1 0.75}
    set points [list $point $point [dict replace $point xdut.e1 0.125] $point $point]
    clocked::figures $::clocked_devices [clocked_run $changes] $points 1.2
}

# Every figure against its hand value: the larger kick less 1/250 of it for
# the period's mean, the larger of the two latch time constants, the
# shortest settling margin, 15 decisions of which one misreads, and Vce
# from operating point 3 over the 1.25 V sample at 2 ns. The disturbances
# before the fourth period (tau of 20 ps, settling after 240 ps, a 10 mV
# kick, a 0.9 V bias and 40 mA) must be left out.
proc clocked_compare {figures} {
    set expected {
        kick_mv 2.988 supply_ma 4.0 clock_ghz 4.0 vce_max_v 1.375 lv_vmax_v 1.375
        bias_min_v 1.05 tau_ps 6.0 setup_margin_ps 101.0 wrong 1 decisions_read 15
    }
    set result {}
    foreach {name value} $expected {
        set check [clocked_near [dict get $figures $name] $value 1e-6]
        if {$check ne "ok"} {
            lappend result "$name $check"
        }
    }
    foreach name {vce_device lv_device} {
        lassign [dict get $figures $name] device time
        if {[string is double -strict $time]} {
            set time [format "%.3f ns" [expr {$time * 1e9}]]
        }
        lappend result [list $device $time]
    }
    return $result
}

case clocked-figures-early {figures with the worst tau, margin, kick and bias early in the run} -body {
    clocked_compare [clocked_run_figures {
        tau {2 20.0 5 6.0} settle {1 240 17 150} inp {2 10e-3 6 2e-3} inn {10 3e-3}
        bias {500 0.9 2000 1.05 4500 1.08} miss {9}
    }]
} -result {{xdut.xq1 {op 3}} {xdut.xm1 {3.000 ns}}}

case clocked-figures-late {figures with the worst tau, margin, kick and bias late in the run} -body {
    clocked_compare [clocked_run_figures {
        tau {2 20.0 17 6.0} settle {1 240 5 150} inp {2 10e-3 10 3e-3} inn {6 2e-3}
        bias {500 0.9 2000 1.08 4500 1.05} miss {12}
    }]
} -result {{xdut.xq1 {op 3}} {xdut.xm1 {3.000 ns}}}

# The bench skips four periods and needs two edges after them, one to latch
# and one to capture, and one more to read the decision after.
case clocked-figures-six-edges {a run with six rising clock edges fails} -body {
    clocked_try {clocked::figures $clocked_devices [clocked_run {last 1400}] {} 1.2}
} -result {clocked: only 6 rising clock edges in the run}

case clocked-figures-seven-edges {a run with seven rising clock edges gives one decision} -body {
    set figures [clocked::figures $clocked_devices [clocked_run {last 1650}] {} 1.2]
    list [dict get $figures decisions_read] [dict get $figures wrong] \
        [format %.3f [dict get $figures tau_ps]] [format %.3f [dict get $figures setup_margin_ps]]
} -result {1 0 4.000 151.000}

case clocked-figures-missing-vector {a run without the flip-flop input fails} -body {
    clocked_try {clocked::figures $clocked_devices [dict remove [clocked_run {}] xdut.ff_d] {} 1.2}
} -result {baglet: no vector xdut.ff_d in the table}

# SIMULATIONS
# Runs DECK in DIR with ngspice, single threaded and on the kit's models, and
# returns what it printed. A run that stops on an error fails.
proc clocked_ngspice {dir deck} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set channel [open [file join $dir .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set saved [array get ::env]
    set ::env(PDK_ROOT) $pdk_root
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    foreach name {PDK_ROOT PDK OMP_NUM_THREADS} {
        unset ::env($name)
    }
    array set ::env $saved
    if {$status} {
        error "ngspice $deck failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice $deck: [string trim $line]"
        }
    }
    return $output
}

# The clocked bench of cmp4g at tt on the schematic, run once for the file.
# signoff exits with 1 when a row is missed, so the run is judged by the
# figures the script wrote.
proc clocked_bench {} {
    set run [file join $::root build signoff cmp4g.sim.clocked spec clocked tt]
    if {![info exists ::clocked_bench_run]} {
        file delete -force [file join $run command.log]
        set here [pwd]
        cd $::root
        catch {exec signoff sim signoff/cmp4g.toml clocked --corner tt --samples 0 --schematic 2>@1} output
        cd $here
        if {![file exists [file join $run command.log]]} {
            error "signoff sim clocked wrote no command.log: $output"
        }
        set ::clocked_bench_run 1
    }
    return $run
}

# The bench's printed figures, and the "# largest ... on" lines as
# vce_device and lv_device.
proc clocked_bench_figures {} {
    set figures {}
    foreach line [split [clocked_read [file join [clocked_bench] command.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^# largest vce on (\S+) (.+)$} $line -> device time]} {
            dict set figures vce_device [list $device $time]
        } elseif {[regexp {^# largest lv voltage on (\S+) (.+)$} $line -> device time]} {
            dict set figures lv_device [list $device $time]
        }
    }
    foreach name {supply_ma vce_max_v vce_device} {
        if {![dict exists $figures $name]} {
            error "the clocked bench printed no $name, see [file join [clocked_bench] command.log]"
        }
    }
    return $figures
}

# KICKBACK STAND-IN
# A 200 Ohm source at 1.2 V drives a 20 fF pin (RC = 4 ps), and 50 uA for
# 20 ps (1 fC, 1 ps edges) is injected every 250 ps. During the pulse the
# pin rises towards I R = 10 mV and peaks at
# 10 mV (1 - exp(-19.5 ps / 4 ps)) = 9.92 mV, counting each edge as half its
# length. The period's mean is R Q / T = 0.8 mV, so the kick is 9.12 mV.
case clocked-kick-standin {kick of v(pin) - v(src) against the RC hand figure} -body {
    set dir [clocked_dir kick]
    file copy -force [file join $::tests cases clocked_kick.spice] $dir
    file delete [file join $dir kick.txt]
    clocked_ngspice $dir clocked_kick.spice
    set table [baglet::clocked::read_table [file join $dir kick.txt]]
    set difference {}
    foreach pin [dict get $table pin] source [dict get $table src] {
        lappend difference [expr {$pin - $source}]
    }
    set kick [baglet::clocked::kick [dict get $table time] $difference 250e-12 250e-12]
    clocked_near $kick [expr {10e-3 * (1 - exp(-19.5 / 4.0)) - 0.8e-3}] 0.02
} -result ok

# DC POINT OF CMP4G
# The schematic at tt with the bench's sources as they stand at time zero
# (clock low, -1 mV at the input, code 16). The body of cmp4g is placed at
# the top, so the nets lose the bench's "xdut." prefix, and a 0 V source is
# put in each branch of clocked_branches, named vs_INSTANCE_PORT. The
# supply is computed by the bench's own "let supply" line.
set clocked_branches {
    xtl out in
    xtos outa in
    xtos outb in
    xlt master in
    xlt slave in
    xml vss out
    xsl vss out
    xef vss out
    xcm vcc in
    xcm dvdd in
    xbg vcc in
    xff dvdd in
    xls0 vcc in xls0 dvdd in
    xls1 vcc in xls1 dvdd in
    xls2 vcc in xls2 dvdd in
    xls3 vcc in xls3 dvdd in
    xls4 vcc in xls4 dvdd in
}

proc clocked_dc_point {} {
    if {[info exists ::clocked_dc]} {
        return $::clocked_dc
    }
    set run [clocked_bench]
    set header [file join $run header.spice]
    set netlist [file join $run cells.spice]
    set cells [baglet::clocked::subcircuits [clocked_read $netlist]]
    set map {}
    foreach port [dict get $cells cmp4g ports] node $clocked::ports {
        dict set map $port $node
    }

    # body at the top with the sense sources
    set body {}
    foreach line [dict get $cells cmp4g body] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set count [lsearch -glob $words *=*]
        set count [expr {$count < 0 ? [llength $words] : $count}]
        set model [lindex $words [expr {$count - 1}]]
        set nodes {}
        foreach node [lrange $words 1 [expr {$count - 2}]] {
            lappend nodes [expr {[dict exists $map $node] ? [dict get $map $node] : $node}]
        }
        foreach {instance port direction} $::clocked_branches {
            if {$instance ne $name} {
                continue
            }
            set index [lsearch -exact [dict get $cells $model ports] $port]
            set net [lindex $nodes $index]
            set sensed sense_${instance}_$port
            lset nodes $index $sensed
            if {$direction eq "in"} {
                lappend body "vs_${instance}_$port $net $sensed 0"
            } else {
                lappend body "vs_${instance}_$port $sensed $net 0"
            }
        }
        lappend body [join [list $name {*}$nodes {*}[lrange $words [expr {$count - 1}] end]]]
    }

    set trims {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend trims "vtrim$bit trim$bit 0 [expr {($clocked::code >> $bit) & 1 ? "{dvdd}" : "0"}]"
    }
    if {![regexp -line {^let supply = .*$} [clocked::deck $header $netlist {} 1.2 1.2] supply]} {
        error "the bench's deck has no \"let supply\" line"
    }
    set dir [clocked_dir dc]
    set channel [open [file join $dir dc.sp] w]
    puts $channel "cmp4g dc point
.include $header
.include $netlist
vvcc vcc 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 ibias {ibias}
vclkp clkp 0 0
vclkn clkn 0 {dvdd}
vsp srcp 0 {vcm-0.5m}
vsn srcn 0 {vcm+0.5m}
rsp srcp inp $clocked::source_ohm
rsn srcn inn $clocked::source_ohm
[join $trims \n]
[join $body \n]
.control
op
$supply
print all > dc.txt
.endc
.end"
    close $channel
    file delete [file join $dir dc.txt]
    clocked_ngspice $dir dc.sp

    set point {}
    foreach line [split [clocked_read [file join $dir dc.txt]] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} [string tolower $line] -> name value]} {
            dict set point $name $value
        }
    }
    set ::clocked_dc $point
    return $point
}

# Every milliampere that vcc and dvdd deliver at DC leaves through one of the
# branches of clocked_branches: the preamp tail, the trim DAC outputs, the
# master and slave tails and bleeds, the follower sinks, the converter's
# tail and keeper, the bias generator, the flip-flop and the level shifters.
# Only the input pair's base current (about 1 uA, from the input sources)
# and leakage stay out of the sum. The dvdd branches carry about 1.2 % of
# the total, so the 1 % bound also catches a lost or reversed dvdd term.
case clocked-supply-branches {the bench's supply expression at DC against the sum of the named branches} -body {
    set point [clocked_dc_point]
    set sum 0.0
    foreach {instance port direction} $clocked_branches {
        set sum [expr {$sum + [dict get $point vs_${instance}_$port#branch]}]
    }
    list [clocked_near [dict get $point supply] $sum 0.01] [dict get $point supply] $sum
} -match glob -result {ok *}

# The bench's mean over whole periods also carries the switching current of
# the latches and the flip-flop, which the DC point lacks, hence 20 %.
case clocked-supply-bench {the bench's supply_ma at tt against the DC supply} -body {
    set figures [clocked_bench_figures]
    set point [clocked_dc_point]
    set dc [expr {1e3 * [dict get $point supply]}]
    list [clocked_near [dict get $figures supply_ma] $dc 0.2] [dict get $figures supply_ma] $dc
} -match glob -result {ok *}

# The device the bench names for vce_max_v must have that Vce at the time it
# names, in the run's table or in the operating point it names, and no
# npn13G2 may have a larger Vce at the DC point, which is the bench's first
# operating point.
case clocked-vce-bench {the bench's vce_max_v against its device's Vce in the run and at DC} -body {
    set run [clocked_bench]
    set figures [clocked_bench_figures]
    set figure [dict get $figures vce_max_v]
    lassign [dict get $figures vce_device] device time
    set devices [baglet::clocked::devices [clocked_read [file join $run cells.spice]] cmp4g xdut $clocked::ports]
    set found {}
    foreach entry $devices {
        if {[lindex $entry 1] eq $device} {
            set found $entry
        }
    }
    if {[lindex $found 0] ne "npn13g2"} {
        error "the bench names $device, which is no npn13G2 of cmp4g"
    }
    lassign [lindex $found 2] collector base emitter

    if {[regexp {^op (\d+)$} $time -> index]} {
        set voltages {0 0.0}
        foreach line [split [clocked_read [file join $run op$index.txt]] \n] {
            if {[regexp {^v\((\S+)\) = (\S+)$} $line -> name value]} {
                dict set voltages $name $value
            }
        }
        set named [expr {[dict get $voltages $collector] - [dict get $voltages $emitter]}]
    } else {
        set table [baglet::clocked::read_table [file join $run run.txt]]
        set sample [lsearch -exact [dict get $table time] $time]
        set named [expr {[lindex [dict get $table $collector] $sample] - [lindex [dict get $table $emitter] $sample]}]
    }

    set point [dict merge [clocked_dc_point] {0 0.0}]
    set largest {}
    foreach entry $devices {
        lassign $entry model name nets
        if {$model eq "npn13g2"} {
            lassign $nets c b e
            set c [regsub {^xdut\.} $c {}]
            set e [regsub {^xdut\.} $e {}]
            set vce [expr {[dict get $point $c] - [dict get $point $e]}]
            if {$largest eq {} || $vce > [lindex $largest 0]} {
                set largest [list $vce $name]
            }
        }
    }
    list [clocked_near $figure $named 1e-5] [expr {$figure >= [lindex $largest 0]}] $device $time $figure $largest
} -match glob -result {ok 1 *}

case clocked-at-before-run {a time before the first sample fails} -body {
    baglet::clocked::at {1e-12 2e-12} {0.1 0.2} 0.5e-12
} -returnCodes error -match glob -result {baglet: no sample at 5e-13 s*}

# The largest Vce at the bench's first operating point, which has the same
# sources as the DC point above, against that device's Vce in the DC point's
# own print.
case clocked-vce-op {vce_max over the bench's first operating point against the .op Vce of the device it names} -body {
    set run [clocked_bench]
    set devices [baglet::clocked::devices [clocked_read [file join $run cells.spice]] cmp4g xdut $clocked::ports]
    set empty [dict create time {}]
    foreach net [baglet::clocked::nets $devices] {
        dict set empty $net {}
    }
    set point [baglet::clocked::read_point [file join $run op1.txt]]
    lassign [baglet::clocked::vce_max $devices $empty [list $point]] figure device where
    foreach entry $devices {
        if {[lindex $entry 1] eq $device} {
            lassign [lindex $entry 2] collector base emitter
        }
    }
    set dc [dict merge [clocked_dc_point] {0 0.0}]
    set c [regsub {^xdut\.} $collector {}]
    set e [regsub {^xdut\.} $emitter {}]
    set named [expr {[dict get $dc $c] - [dict get $dc $e]}]
    list [clocked_near $figure $named 1e-3] $where $device [format %.5f $figure] [format %.5f $named]
} -match glob -result {ok {op 1} *}

# A flip-flop input that never leaves 0 V while the decision asks for 1.2 V
# has no margin, and one that reaches 1.2 V at 40 ps has 70 ps.
case clocked-setup-stuck {an input stuck away from the decision's level has no margin} -body {
    set values [lrepeat 121 0.0]
    expr {1e12 * [baglet::clocked::setup [clocked_times 120] $values 10e-12 110e-12 0.12 1.2]}
} -result 0.0

case clocked-setup-level {the band is taken around the decision's level} -body {
    set values {}
    foreach t [clocked_times 120] {
        lappend values [expr {$t < 40e-12 ? 0.0 : 1.15}]
    }
    clocked_near [expr {1e12 * [baglet::clocked::setup [clocked_times 120] $values 10e-12 110e-12 0.12 1.2]}] 71.0 1e-6
} -result ok

# The converter can leave the input above dvdd, and that counts as settled
# high: 1.3 V from 40 ps with the rail at 1.2 V gives 71 ps.
case clocked-setup-above-rail {an input beyond the decision's rail is settled} -body {
    set values {}
    foreach t [clocked_times 120] {
        lappend values [expr {$t < 40e-12 ? 0.0 : 1.3}]
    }
    clocked_near [expr {1e12 * [baglet::clocked::setup [clocked_times 120] $values 10e-12 110e-12 0.12 1.2]}] 71.0 1e-6
} -result ok

case clocked-setup-low {a low decision settles once the input is within the band of 0 V} -body {
    set values {}
    foreach t [clocked_times 120] {
        lappend values [expr {$t < 60e-12 ? 1.2 : 0.1}]
    }
    clocked_near [expr {1e12 * [baglet::clocked::setup [clocked_times 120] $values 10e-12 110e-12 0.12 0.0]}] 51.0 1e-6
} -result ok
