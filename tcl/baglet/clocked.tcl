# CLOCKED BENCH MEASUREMENTS
# Figures of the clocked comparator bench, computed from the netlist it was
# given and from the tables that ngspice wrote. Every procedure fails on input
# it cannot read, so a figure is never made up from a missing column.

namespace eval baglet::clocked {
    # kit devices whose terminals the voltage figures read
    variable terminals {
        npn13g2 {c b e bn}
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
    }
    # other kit devices, which are read and left out
    variable passive {rppd rhigh rsil sg13_hv_nmos sg13_hv_pmos ptap1 ntap1}
}

# NETLIST
# Joined lines, lower case, without comments. An in-line "$" or ";" comment
# is cut as ngspice does.
proc baglet::clocked::lines {text} {
    set result {}
    foreach raw [split [string tolower $text] \n] {
        set line [string trim [regsub {\s[$;].*$} $raw {}]]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                baglet::fail "netlist: continuation line with nothing before it: $raw"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return $result
}

# Subcircuits by name: ports and body lines.
proc baglet::clocked::subcircuits {text} {
    set result {}
    set name {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$name ne {}} {
                    baglet::fail "netlist: .subckt $name has no .ends before [lindex $words 1]"
                }
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                dict set result $name ports $ports
                dict set result $name body {}
            }
            .ends {
                if {$name eq {}} {
                    baglet::fail "netlist: .ends without .subckt"
                }
                set name {}
            }
            default {
                if {$name ne {}} {
                    dict with result $name {
                        lappend body $line
                    }
                }
            }
        }
    }
    if {$name ne {}} {
        baglet::fail "netlist: .subckt $name has no .ends"
    }
    return $result
}

# Every kit device under the instance PREFIX of TOP, as {model name nets},
# with the nets named as ngspice names them in the bench. PORTMAP gives the
# bench node of every port of TOP.
proc baglet::clocked::devices {text top prefix portmap} {
    set cells [subcircuits $text]
    if {![dict exists $cells $top]} {
        baglet::fail "netlist: no subcircuit $top"
    }
    set ports [dict get $cells $top ports]
    if {[llength $ports] != [llength $portmap]} {
        baglet::fail "netlist: $top has [llength $ports] ports, the bench gives [llength $portmap]"
    }
    set map {}
    foreach port $ports node $portmap {
        dict set map $port [string tolower $node]
    }
    set found [expand $cells $top $prefix $map {}]
    if {![llength $found]} {
        baglet::fail "netlist: no kit device under $top"
    }
    return $found
}

proc baglet::clocked::expand {cells cell prefix map path} {
    variable terminals
    variable passive
    if {$cell in $path} {
        baglet::fail "netlist: $cell instantiates itself"
    }
    lappend path $cell
    set found {}
    foreach line [dict get $cells $cell body] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        switch -glob -- $name {
            x* {
                set nodes {}
                set model {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {$model eq {} || ![llength $nodes]} {
                    baglet::fail "netlist: cannot read the instance line \"$line\" in $cell"
                }
                set nets {}
                foreach node $nodes {
                    lappend nets [net $node $prefix $map]
                }
                if {[dict exists $cells $model]} {
                    set ports [dict get $cells $model ports]
                    if {[llength $ports] != [llength $nets]} {
                        baglet::fail "netlist: $name in $cell gives $model [llength $nets] nodes for [llength $ports] ports"
                    }
                    set inner {}
                    foreach port $ports value $nets {
                        dict set inner $port $value
                    }
                    lappend found {*}[expand $cells $model $prefix.$name $inner $path]
                } elseif {[dict exists $terminals $model]} {
                    if {[llength $nets] != [llength [dict get $terminals $model]]} {
                        baglet::fail "netlist: $name in $cell gives $model [llength $nets] nodes, not [llength [dict get $terminals $model]]"
                    }
                    lappend found [list $model $prefix.$name $nets]
                } elseif {$model ni $passive} {
                    baglet::fail "netlist: $name in $cell is an unknown subcircuit or device $model"
                }
            }
            [rcl]* {
                if {[llength $words] < 4} {
                    baglet::fail "netlist: cannot read the line \"$line\" in $cell"
                }
            }
            .* {}
            default {
                baglet::fail "netlist: cannot read the line \"$line\" in $cell"
            }
        }
    }
    return $found
}

# A node of the cell in the bench's own name: a port takes the node it is
# connected to, and an inner net is prefixed with its instance path.
proc baglet::clocked::net {node prefix map} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node in {0 gnd}} {
        return 0
    }
    return $prefix.$node
}

# Every net that the voltage figures read.
proc baglet::clocked::nets {devices} {
    set result {}
    foreach device $devices {
        foreach node [lindex $device 2] {
            if {$node ne "0" && $node ni $result} {
                lappend result $node
            }
        }
    }
    return $result
}

# TABLES
# A wrdata table written with wr_singlescale and wr_vecnames: a dict from
# each vector's name (without v()) to its column, and "time" to the scale.
proc baglet::clocked::read_table {path} {
    if {![file readable $path]} {
        baglet::fail "no table $path"
    }
    set channel [open $path]
    set header [gets $channel]
    set names {}
    foreach word [regexp -all -inline {\S+} [string tolower $header]] {
        regexp {^v\((.*)\)$} $word -> word
        lappend names $word
    }
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $channel
        baglet::fail "table $path: the header is not \"time\" and vectors"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    set count 0
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        incr count
        if {[llength $values] != [llength $names]} {
            close $channel
            baglet::fail "table $path: row $row has [llength $values] values for [llength $names] vectors"
        }
        set index 0
        foreach value $values {
            if {![finite $value]} {
                close $channel
                baglet::fail "table $path: row $row holds \"$value\""
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    close $channel
    if {!$count} {
        baglet::fail "table $path has no rows"
    }
    set table {}
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# A number that is neither NaN nor infinite.
proc baglet::clocked::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

proc baglet::clocked::column {table name} {
    if {$name eq "0"} {
        return [lrepeat [llength [dict get $table time]] 0.0]
    }
    if {![dict exists $table $name]} {
        baglet::fail "no vector $name in the table"
    }
    return [dict get $table $name]
}

# "name = value" lines of an ngspice print of an operating point. Vectors
# other than voltages are passed over, and any other line fails.
proc baglet::clocked::read_point {path} {
    if {![file readable $path]} {
        baglet::fail "no operating point $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set point {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            baglet::fail "operating point $path: cannot read \"$line\""
        }
        if {![regexp {^v\(([^)]+)\)$} $name -> name]} {
            continue
        }
        if {![finite $value]} {
            baglet::fail "operating point $path: $name = $value"
        }
        dict set point $name $value
    }
    if {![dict size $point]} {
        baglet::fail "operating point $path holds no voltages"
    }
    return $point
}

proc baglet::clocked::voltage {point name} {
    if {$name eq "0"} {
        return 0.0
    }
    if {![dict exists $point $name]} {
        baglet::fail "no voltage $name in the operating point"
    }
    return [dict get $point $name]
}

# DEVICE VOLTAGES
# The largest collector-emitter voltage of every npn13G2 and the largest
# voltage between any two terminals of every sg13_lv device, over the run
# and every operating point. Each result is {volts device time}, with the
# time "op N" for the Nth operating point.
proc baglet::clocked::vce_max {devices table points} {
    set best {}
    foreach device $devices {
        lassign $device model name nets
        if {$model ne "npn13g2"} {
            continue
        }
        lassign $nets collector base emitter
        set best [larger $best [pair_max $collector $emitter 0 $name $table $points]]
    }
    if {$best eq {}} {
        baglet::fail "vce_max: the netlist holds no npn13G2"
    }
    return $best
}

proc baglet::clocked::lv_max {devices table points} {
    set best {}
    foreach device $devices {
        lassign $device model name nets
        if {![string match sg13_lv_* $model]} {
            continue
        }
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set best [larger $best [pair_max [lindex $nets $i] [lindex $nets $j] 1 $name $table $points]]
            }
        }
    }
    if {$best eq {}} {
        baglet::fail "lv_max: the netlist holds no sg13_lv device"
    }
    return $best
}

# The largest of v(high) - v(low), or of its magnitude when BOTH is set.
proc baglet::clocked::pair_max {high low both name table points} {
    set best {}
    foreach time [column $table time] a [column $table $high] b [column $table $low] {
        set value [expr {$both ? abs($a - $b) : $a - $b}]
        set best [larger $best [list $value $name $time]]
    }
    set index 0
    foreach point $points {
        incr index
        set value [expr {[voltage $point $high] - [voltage $point $low]}]
        if {$both} {
            set value [expr {abs($value)}]
        }
        set best [larger $best [list $value $name "op $index"]]
    }
    return $best
}

proc baglet::clocked::larger {best candidate} {
    if {$best eq {} || [lindex $candidate 0] > [lindex $best 0]} {
        return $candidate
    }
    return $best
}

# SETTLED LV STRESS
# The largest voltage between any two terminals of any sg13_lv device at
# every operating point and at each of WHEN (times in the run), as
# {volts device when}, with when the time or "op N" as in vce_max.
proc baglet::clocked::lv_settled {devices table points when} {
    set times [column $table time]
    set sampled {}
    set best {}
    foreach device $devices {
        lassign $device model name nets
        if {![string match sg13_lv_* $model]} {
            continue
        }
        foreach net $nets {
            if {![dict exists $sampled $net]} {
                dict set sampled $net [samples $times [column $table $net] $when]
            }
        }
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set high [lindex $nets $i]
                set low [lindex $nets $j]
                foreach time $when a [dict get $sampled $high] b [dict get $sampled $low] {
                    set best [larger $best [list [expr {abs($a - $b)}] $name $time]]
                }
                set index 0
                foreach point $points {
                    incr index
                    set value [expr {abs([voltage $point $high] - [voltage $point $low])}]
                    set best [larger $best [list $value $name "op $index"]]
                }
            }
        }
    }
    if {$best eq {}} {
        baglet::fail "lv_settled: the netlist holds no sg13_lv device"
    }
    return $best
}

# A column read at each of WHEN, which must be in rising order and inside
# the run, in one pass over the samples.
proc baglet::clocked::samples {times values when} {
    set result {}
    set index 0
    set count [llength $times]
    set previous {}
    foreach time $when {
        if {$previous ne {} && $time < $previous} {
            baglet::fail "samples: the times are not in rising order"
        }
        set previous $time
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            baglet::fail "no sample at [format %.4g $time] s, the run covers [format %.4g [lindex $times 0]] s to [format %.4g [lindex $times end]] s"
        }
        while {$index + 1 < $count && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set v0 [lindex $values $index]
        if {$index + 1 == $count || $t0 >= $time} {
            lappend result $v0
            continue
        }
        set t1 [lindex $times [expr {$index + 1}]]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# CLOCK EDGES
# Times at which a column crosses LEVEL upward, interpolated between samples.
proc baglet::clocked::rising {times values level} {
    return [crossings $times $values $level 1]
}

# Times at which a column crosses LEVEL, upward only when UP is set, and
# in either direction when it is not.
proc baglet::clocked::crossings {times values level {up 0}} {
    set edges {}
    set previous {}
    foreach time $times value $values {
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {($v0 < $level && $value >= $level) || (!$up && $v0 >= $level && $value < $level)} {
                lappend edges [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    return $edges
}

proc baglet::clocked::at {times values time} {
    if {$time < [lindex $times 0]} {
        baglet::fail "no sample at [format %.4g $time] s, the run starts at [format %.4g [lindex $times 0]] s"
    }
    set previous {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previous eq {} || $t == $time} {
                return $v
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    baglet::fail "no sample at [format %.4g $time] s, the run ends at [format %.4g [lindex $times end]] s"
}

# Samples of a column between two times, each with the time step it stands
# for, for time-weighted means.
proc baglet::clocked::window {times values start stop} {
    set result {}
    set previous {}
    foreach t $times v $values {
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {$t > $start && $t0 < $stop} {
                set low [expr {max($t0, $start)}]
                set high [expr {min($t, $stop)}]
                lappend result [expr {$high - $low}] [expr {($v0 + $v) / 2.0}]
            }
        }
        set previous [list $t $v]
    }
    return $result
}

proc baglet::clocked::mean {times values start stop} {
    if {$stop <= $start} {
        baglet::fail "mean over an empty window"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        baglet::fail "mean: the run does not cover [format %.4g $start] s to [format %.4g $stop] s"
    }
    set sum 0.0
    set span 0.0
    foreach {step value} [window $times $values $start $stop] {
        set sum [expr {$sum + $step * $value}]
        set span [expr {$span + $step}]
    }
    return [expr {$sum / $span}]
}

# FIGURES
# Kickback: the largest deviation of a column from its own mean over a
# clock period, over every whole period from START on.
proc baglet::clocked::kick {times values period start} {
    set best {}
    set stop [lindex $times end]
    for {set begin $start} {$begin + $period <= $stop * (1 + 1e-9)} {set begin [expr {$begin + $period}]} {
        set end [expr {min($begin + $period, $stop)}]
        set average [mean $times $values $begin $end]
        foreach t $times v $values {
            if {$t >= $begin && $t <= $end} {
                set best [larger $best [list [expr {abs($v - $average)}] $t]]
            }
        }
    }
    if {$best eq {}} {
        baglet::fail "kick: no whole period after [format %.4g $start] s"
    }
    return [lindex $best 0]
}

# Supply current: the mean over the whole periods from START on.
proc baglet::clocked::supply {times currents period start} {
    set stop [lindex $times end]
    set count [expr {int(($stop - $start) / $period + 1e-6)}]
    if {$count < 1} {
        baglet::fail "supply: no whole period after [format %.4g $start] s"
    }
    # A run that stops at a whole period (a clock of 4.4 GHz) may end a
    # rounding error before it; the window then ends with the run.
    return [mean $times $currents $start [expr {min($start + $count * $period, $stop)}]]
}

# Regeneration time constant after one latching edge: the slope of ln|dv|
# over the samples where |dv| grows from LOW to HIGH. The window starts at
# the smallest |dv| between the edge and the first sample at HIGH, so a track
# residue above LOW that dips while the tail current moves over stays out.
proc baglet::clocked::tau {times dv edge {low 0.01} {high 0.1}} {
    set start $edge
    set smallest {}
    set stop {}
    foreach t $times v $dv {
        if {$t < $edge} {
            continue
        }
        if {abs($v) >= $high} {
            set stop $t
            break
        }
        if {$smallest eq {} || abs($v) <= $smallest} {
            set smallest [expr {abs($v)}]
            set start $t
        }
    }
    if {$stop eq {}} {
        baglet::fail "tau: |dv| never reaches [format %g $high] V after the edge at [format %.4g $edge] s"
    }
    set xs {}
    set ys {}
    foreach t $times v $dv {
        if {$t >= $start && $t <= $stop && abs($v) >= $low && abs($v) <= $high} {
            lappend xs $t
            lappend ys [expr {log(abs($v))}]
        }
    }
    if {[llength $xs] < 3} {
        baglet::fail "tau: [llength $xs] samples between [format %g $low] V and [format %g $high] V after the edge at [format %.4g $edge] s"
    }
    set slope [slope $xs $ys]
    if {$slope <= 0} {
        baglet::fail "tau: |dv| does not grow after the edge at [format %.4g $edge] s"
    }
    return [expr {1.0 / $slope}]
}

proc baglet::clocked::slope {xs ys} {
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    return [expr {$sxy / $sxx}]
}

# Setup margin of one decision: the capturing edge less the last time before
# it at which the node stood more than BAND from its value at that edge.
# With LEVEL, the rail the decision drives the node to, the node counts as
# settled once it is within BAND of that rail or beyond it, and a node that
# has not got there by the capturing edge has no margin (0), so a stuck node
# never reads as a whole period.
proc baglet::clocked::setup {times values edge next band {level {}}} {
    if {$level eq {}} {
        set final [at $times $values $next]
        set outside {abs($v - $final) > $band}
    } elseif {$level > 0} {
        set outside {$v < $level - $band}
    } else {
        set outside {$v > $level + $band}
    }
    set v [at $times $values $next]
    if {[expr $outside]} {
        return 0.0
    }
    set settled $edge
    foreach t $times v $values {
        if {$t > $edge && $t < $next && [expr $outside]} {
            set settled $t
        }
    }
    return [expr {$next - $settled}]
}

# The decisions read at the outputs: one {edge expected read} for each
# latching edge whose read time lies in the run, where expected is the sign
# of the input just before the edge and read that of outp - outn READ after
# the next edge.
proc baglet::clocked::decisions {table edges first read} {
    set times [column $table time]
    set input [column $table input]
    set output [column $table output]
    set result {}
    for {set index $first} {$index + 1 < [llength $edges]} {incr index} {
        set edge [lindex $edges $index]
        set when [expr {[lindex $edges [expr {$index + 1}]] + $read}]
        if {$when > [lindex $times end]} {
            break
        }
        set expected [sign [at $times $input [expr {$edge - 5e-12}]]]
        set seen [sign [at $times $output $when]]
        lappend result [list $edge $expected $seen]
    }
    return $result
}

proc baglet::clocked::sign {value} {
    expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}
}

# MEMORY
# Input-referred threshold memory: half the difference of the differential
# preamp output read BEFORE ahead of two latching edges, HIGH following two
# decisions high and LOW two decisions low, both with the input shorted,
# divided by the preamp gain. It is positive when decisions high leave a
# residue that favours high, which lowers the next threshold.
proc baglet::clocked::memory {times output_p output_n high low gain {before 2e-12}} {
    if {![finite $gain] || $gain <= 0} {
        baglet::fail "memory: the preamp gain is $gain"
    }
    set residues {}
    foreach edge [list $high $low] {
        set when [expr {$edge - $before}]
        lappend residues [expr {[at $times $output_p $when] - [at $times $output_n $when]}]
    }
    set value [expr {([lindex $residues 0] - [lindex $residues 1]) / 2.0 / $gain}]
    if {![finite $value]} {
        baglet::fail "memory: the residues [join $residues { and }] give $value"
    }
    return $value
}

# Differential gain between two operating points: the change of
# v(OUTPUT_P) - v(OUTPUT_N) over that of v(INPUT_P) - v(INPUT_N).
proc baglet::clocked::gain {positive negative output_p output_n input_p input_n} {
    set outputs {}
    set inputs {}
    foreach point [list $positive $negative] {
        lappend outputs [expr {[voltage $point $output_p] - [voltage $point $output_n]}]
        lappend inputs [expr {[voltage $point $input_p] - [voltage $point $input_n]}]
    }
    set step [expr {[lindex $inputs 0] - [lindex $inputs 1]}]
    if {$step == 0} {
        baglet::fail "gain: both operating points have the input at [lindex $inputs 0] V"
    }
    set value [expr {([lindex $outputs 0] - [lindex $outputs 1]) / $step}]
    if {![finite $value]} {
        baglet::fail "gain: $value"
    }
    return $value
}
