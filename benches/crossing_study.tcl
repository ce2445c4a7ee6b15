# Crossing study of the clocked bench on cmp4g, outside CI (make crossing-study):
#   tclsh benches/crossing_study.tcl config PATH        writes the study configuration
#   tclsh benches/crossing_study.tcl table RUNS PATH    reads the runs, writes the table
# The crossings are fixed here: MOS tt, ss, ff, sf and fs; res, cap and hbt
# together at typ, bcs and wcs; -40 C, 27 C and 125 C; vcc and dvdd at
# 1.575 V and 1.08 V, 1.425 V and 1.08 V, and 1.425 V and 1.32 V; ibias
# 110 uA, and 90 uA at -40 C; and for every MOS corner res against cap at
# 125 C with vcc 1.575 V and dvdd 1.08 V. Each runs from both of the slave's
# starts, as the benches clocked and clocked_high.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require baglet

namespace eval crossing_study {
    variable processes {tt ss ff sf fs}
    variable passives {typ bcs wcs}
    variable temperatures {-40 27 125}
    variable supplies {{1.575 1.08} {1.425 1.08} {1.425 1.32}}
    variable vcm 1.2
    variable benches {clocked low clocked_high high}
    variable figures {wrong lv_settled_ratio lv_vmax_v vce_max_v setup_margin_ps supply_ma}
    variable period 250e-12
}

# CROSSINGS
# Each crossing is a dict: name process res cap hbt temp vdd dvdd ibias,
# with typ where a model section is left at its typical card.
proc crossing_study::crossings {} {
    variable processes
    variable passives
    variable temperatures
    variable supplies
    set list {}
    foreach process $processes {
        foreach passive $passives {
            foreach temp $temperatures {
                foreach supply $supplies {
                    lassign $supply vdd dvdd
                    set ibias [expr {$temp == -40 ? 90e-6 : 110e-6}]
                    lappend list [crossing $process $passive $passive $passive $temp $vdd $dvdd $ibias]
                }
            }
        }
    }
    foreach process $processes {
        foreach {res cap} {wcs bcs bcs wcs} {
            lappend list [crossing $process $res $cap typ 125 1.575 1.08 [expr {110e-6}]]
        }
    }
    return $list
}

proc crossing_study::crossing {process res cap hbt temp vdd dvdd ibias} {
    set passive [expr {$res eq $cap && $cap eq $hbt ? $res : "r${res}_c${cap}"}]
    set name [format {%s_%s_%s_v%s_d%s} $process $passive \
        [string map {- m} $temp] [string map {. {}} $vdd] [string map {. {}} $dvdd]]
    return [dict create name $name process $process res $res cap $cap hbt $hbt \
        temp $temp vdd $vdd dvdd $dvdd ibias $ibias]
}

# CONFIGURATION
# The [[corner]] entry of one crossing. Every field is checked, so that a
# garbled entry fails before any run.
proc crossing_study::corner {crossing} {
    variable processes
    variable passives
    variable vcm
    foreach key {name process res cap hbt temp vdd dvdd ibias} {
        if {![dict exists $crossing $key]} {
            error "crossing study: the crossing {$crossing} has no $key"
        }
    }
    dict with crossing {
        if {![regexp {^[a-z0-9_]+$} $name]} {
            error "crossing study: the crossing name \"$name\" is not a word"
        }
        if {$process ni $processes} {
            error "crossing study: $name: process \"$process\" is not one of $processes"
        }
        foreach section {res cap hbt} {
            if {[set $section] ni $passives} {
                error "crossing study: $name: $section \"[set $section]\" is not one of $passives"
            }
        }
        foreach {key low high} {temp -40 125 vdd 1.425 1.575 dvdd 1.08 1.32 ibias 90e-6 110e-6} {
            set value [set $key]
            if {![string is double -strict $value] || $value < $low - 1e-12 || $value > $high + 1e-12} {
                error "crossing study: $name: $key \"$value\" is outside $low to $high"
            }
        }
        set lines [list {[[corner]]} "name = \"$name\"" "process = \"$process\""]
        foreach section {res cap hbt} {
            if {[set $section] ne "typ"} {
                lappend lines "$section = \"[set $section]\""
            }
        }
        lappend lines "vdd = $vdd" "temp = $temp" \
            "params = {dvdd = $dvdd, vcm = $vcm, ibias = [format %g $ibias]}"
    }
    return [join $lines \n]
}

proc crossing_study::config {crossings} {
    variable benches
    variable figures
    set names {}
    foreach crossing $crossings {
        set name [dict get $crossing name]
        if {$name in $names} {
            error "crossing study: the crossing $name is listed twice"
        }
        lappend names $name
    }
    set text "# Crossing study of the clocked bench on the cmp4g schematic, outside CI.
# Written by benches/crossing_study.tcl (make crossing-study); do not edit.
# A trial schematic runs with -D netlist=PATH.
kind = \"analog\"
kit = \"ihp-sg13g2\"

\[vars\]
netlist = \"cells/cmp4g.spice\"

\[\[cell\]\]
name = \"cmp4g\"
layout = \"\"
schematic = \[\"\$netlist\", \"cells/qin.spice\", \"cells/rl.spice\", \"cells/tail.spice\", \"cells/tos.spice\"\]
"
    foreach {bench start} $benches {
        set command "tclsh benches/clocked.tcl[expr {$start eq "low" ? "" : " --slave-start $start"}]"
        append text "
\[\[bench\]\]
name = \"$bench\"
cell = \"cmp4g\"
command = \"$command\"
"
    }
    append text "\n# Every figure is printed for the study, and none gates.\n"
    foreach {bench start} $benches {
        foreach figure $figures {
            append text "
\[\[spec\]\]
name = \"${bench}_$figure\"
figure = \"$bench.$figure\"
stretch = true
about = \"$figure of the clocked bench, the slave starting $start\"
"
        }
    }
    append text "\n# CROSSINGS\n"
    foreach crossing $crossings {
        append text "\n[corner $crossing]\n"
    }
    return $text
}

# RUNS
# The figures of one run from its command.log: every figure of the study,
# the device and time of the settled lv reading. A missing log or figure, or
# a value that is not a number, fails.
proc crossing_study::read_run {path} {
    variable figures
    if {![file readable $path]} {
        error "crossing study: no run log $path"
    }
    set found {}
    set last {}
    foreach line [split [baglet::spice::read_file $path] \n] {
        if {[string trim $line] ne {}} {
            set last [string trim $line]
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![baglet::clocked::finite $value]} {
                error "crossing study: $path gives $name = $value"
            }
            dict set found $name $value
        } elseif {[regexp {^# largest settled lv voltage on (\S+) (.+)$} $line -> device when]} {
            dict set found settled_device $device
            dict set found settled_when [string trim $when]
        }
    }
    foreach name [concat $figures settled_device] {
        if {![dict exists $found $name]} {
            error "crossing study: $path gives no $name; its last line: $last"
        }
    }
    return $found
}

# Where the settled reading fell: "op N", or the clock edge that follows it
# by 5 ps, counted from 1 at the first rising edge (half a period in).
proc crossing_study::edge {when} {
    variable period
    if {[regexp {^op \d+$} $when]} {
        return $when
    }
    if {![string is double -strict $when]} {
        error "crossing study: the reading time \"$when\" is not a number"
    }
    set steps [expr {($when + 5e-12 - $period / 2) / ($period / 2)}]
    set index [expr {round($steps)}]
    if {abs($steps - $index) > 0.02 || $index < 0} {
        return "[format %.1f [expr {1e12 * $when}]] ps"
    }
    return "edge [expr {$index + 1}] ([expr {$index % 2 ? "falling" : "rising"}])"
}

# ROWS
# One row a run: {crossing start figures}. Worst first: more wrong
# decisions, then the larger lv_settled_ratio, then the larger lv_vmax_v.
proc crossing_study::worst_first {rows} {
    return [lsort -command crossing_study::compare $rows]
}

proc crossing_study::compare {a b} {
    set fa [lindex $a 2]
    set fb [lindex $b 2]
    foreach name {wrong lv_settled_ratio lv_vmax_v} {
        set x [dict get $fa $name]
        set y [dict get $fb $name]
        if {$x > $y} {
            return -1
        }
        if {$x < $y} {
            return 1
        }
    }
    return [string compare "[lindex $a 0] [lindex $a 1]" "[lindex $b 0] [lindex $b 1]"]
}

proc crossing_study::table {rows failures command} {
    set lines [list "# Crossing study of the clocked bench" "" \
        "Made by \`$command\` (benches/crossing_study.tcl, make crossing-study) on the cmp4g schematic, one run a crossing and slave start, worst first: more wrong decisions, then the larger lv_settled_ratio. The settled reading is taken 5 ps before the edge named, counted from the first rising clock edge, or at an operating point (op N)." "" \
        "| Crossing | Slave start | wrong | lv_settled_ratio | on | at | lv_vmax_v | vce_max_v | setup_margin_ps | supply_ma |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach failure $failures {
        lassign $failure name start message
        lappend lines "| $name | $start | run failed: [string map {| / \n { }} $message] | | | | | | | |"
    }
    foreach row [worst_first $rows] {
        lassign $row name start figures
        set cells [list $name $start]
        foreach figure {wrong lv_settled_ratio} {
            lappend cells [dict get $figures $figure]
        }
        lappend cells [dict get $figures settled_device] [edge [dict get $figures settled_when]]
        foreach figure {lv_vmax_v vce_max_v setup_margin_ps supply_ma} {
            lappend cells [dict get $figures $figure]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# The rows of every crossing and start from the run folders of
# signoff sim ... --out RUNS, and the runs that are missing or gave no
# figures, each as {crossing start message}.
proc crossing_study::rows {runs crossings} {
    variable benches
    set rows {}
    set failures {}
    foreach crossing $crossings {
        set name [dict get $crossing name]
        foreach {bench start} $benches {
            set log [file join $runs spec $bench $name command.log]
            if {[catch {read_run $log} figures]} {
                lappend failures [list $name $start $figures]
            } else {
                lappend rows [list $name $start $figures]
            }
        }
    }
    return [list $rows $failures]
}

proc crossing_study::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc crossing_study::main {arguments} {
    set usage "usage: tclsh benches/crossing_study.tcl config PATH | table RUNS PATH"
    switch -- [lindex $arguments 0] {
        config {
            if {[llength $arguments] != 2} {
                error $usage
            }
            write [lindex $arguments 1] [config [crossings]]
        }
        table {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign $arguments - runs path
            lassign [rows $runs [crossings]] rows failures
            write $path [table $rows $failures "signoff sim signoff/crossing_study.toml clocked clocked_high --samples 0 --out $runs"]
            if {[llength $failures]} {
                error "crossing study: [llength $failures] runs gave no figures; the table lists them first"
            }
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossing_study::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
