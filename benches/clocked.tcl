# Clocked bench of cmp4g, run by signoff once per corner and sample:
# tclsh benches/clocked.tcl [--slave-start low|high] [--load-ff FF] [--clock-ghz GHZ]
# --slave-start sets the decision the slave holds when the run starts (low
# by default), --load-ff adds that many femtofarads to vss on every net of
# the converter and the retiming latch (none by default), and --clock-ghz
# sets the clock (4 GHz by default).
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require baglet

namespace eval clocked {
    variable period 250e-12
    variable periods 20
    variable skipped 4
    variable source_ohm 200
    variable read_after 100e-12    ;# output read after the edge that follows the decision
    variable code 16
    variable ports {vcc dvdd 0 inp inn clkp clkn ibias trim0 trim1 trim2 trim3 trim4 outp outn}
    variable probes {mst_p mst_n sn_p sn_n ff_p bias}
    variable conditioning 1e-3      ;# memory run input, V
    # Memory run input before each latching edge, in units of conditioning.
    # Four decisions settle the latches from the operating point, and each
    # pair of conditioning decisions follows one of the other sign.
    variable memory_pattern {1 -1 1 -1 1 1 0 1 -1 -1 0}
    variable memory_before 2e-12    ;# preamp read before the edge
    variable start low              ;# the slave's decision at the start
    variable load 0.0               ;# added to every net of the output stages, F
    variable loaded {xdut.xcm. xdut.xff.}  ;# device prefixes of those stages
    variable rails {0 vcc dvdd clkp clkn}  ;# bench nodes that take no load
    variable nodeset 0              ;# set for a run's second attempt
    variable notes {}               ;# comment lines of the report
}

# OPTIONS
proc clocked::configure {arguments} {
    variable period
    variable start
    variable load
    set usage "usage: tclsh benches/clocked.tcl \[--slave-start low|high\] \[--load-ff FF\] \[--clock-ghz GHZ\]"
    if {[llength $arguments] % 2} {
        error "clocked: [lindex $arguments end] has no value; $usage"
    }
    # Every option is checked before any setting changes.
    set settings [list start $start load $load period $period]
    foreach {name value} $arguments {
        switch -- $name {
            --slave-start {
                if {$value ni {low high}} {
                    error "clocked: --slave-start must be low or high, not \"$value\""
                }
                dict set settings start $value
            }
            --load-ff {
                if {![string is double -strict $value] || $value <= 0 || $value > 100} {
                    error "clocked: --load-ff must be a number of femtofarads above 0 and at most 100, not \"$value\""
                }
                dict set settings load [expr {1e-15 * $value}]
            }
            --clock-ghz {
                if {![string is double -strict $value] || $value < 1 || $value > 10} {
                    error "clocked: --clock-ghz must be a number from 1 to 10, not \"$value\""
                }
                dict set settings period [expr {1e-9 / $value}]
            }
            default {
                error "clocked: unknown option \"$name\"; $usage"
            }
        }
    }
    dict with settings {}
}

# The nets of the devices under the prefixes in loaded, without the bench's
# rails and clocks, each once, in the netlist's order.
proc clocked::loaded_nets {devices} {
    variable loaded
    variable rails
    set nets {}
    foreach device $devices {
        set inside 0
        foreach prefix $loaded {
            if {[string match $prefix* [lindex $device 1]]} {
                set inside 1
            }
        }
        if {!$inside} {
            continue
        }
        foreach net [lindex $device 2] {
            if {$net ni $rails && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# DECK
# The alter lines that hold clkp at CLOCK and the differential input at
# INPUT, for an operating point.
proc clocked::hold {clock dvdd vcm input} {
    set inp [expr {$vcm + $input / 2}]
    set inn [expr {$vcm - $input / 2}]
    set lines {}
    foreach source {vclkp vclkn vsp vsn} level [list $clock [expr {$dvdd - $clock}] $inp $inn] {
        append lines "alter @$source\[pulse\] = \[ $level $level 0 1e-11 1e-11 1e-9 2e-9 \]\n"
    }
    return $lines
}

proc clocked::deck {header netlist nets dvdd vcm {loads {}}} {
    variable nodeset
    variable start
    variable load
    variable period
    variable periods
    variable source_ohm
    variable code
    variable ports
    variable probes
    set half [expr {$period / 2}]
    set stop [expr {($periods + 1) * $period}]
    set saved {}
    foreach probe $probes {
        lappend saved v(xdut.$probe)
    }
    foreach net $nets {
        if {"v($net)" ni $saved} {
            lappend saved v($net)
        }
    }
    set trims {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{dvdd}" : "0"}]
        append trims "vtrim$bit trim$bit 0 $level\n"
    }

    # Held points: clock low (master tracks) and high (master latched), each
    # with +100 mV and -100 mV at the input.
    set held {}
    set index 1
    foreach clock [list 0 $dvdd] {
        foreach input {0.1 -0.1} {
            incr index
            append held [hold $clock $dvdd $vcm $input]
            append held "op\nprint [join $saved] > op$index.txt\n"
        }
    }

    # Preamp gain: clock low with +1 mV and -1 mV at the input. The outputs
    # differ by a few millivolts, so these points and the memory run are
    # printed with more digits.
    set gain "set numdgt=12\n"
    foreach name {gain_pos gain_neg} input {1e-3 -1e-3} {
        append gain [hold 0 $dvdd $vcm $input]
        append gain "op\nprint v(inp) v(inn) v(xdut.pre_p) v(xdut.pre_n) > $name.txt\n"
    }

    # Memory run: the clock as in the main run, the input of memory_input.
    # A 2 ps step reads the same memory as 1 ps to 0.1 % at all three
    # corners, with and without the master's neutralization, and saves
    # about 5 s a corner.
    set memory {}
    append memory "alter @vclkp\[pulse\] = \[ 0 $dvdd [expr {$half - 10e-12}] 20e-12 20e-12 [expr {$half - 20e-12}] $period \]\n"
    append memory "alter @vclkn\[pulse\] = \[ $dvdd 0 [expr {$half - 10e-12}] 20e-12 20e-12 [expr {$half - 20e-12}] $period \]\n"
    foreach source {vsp vsn} side {1 -1} {
        set points {}
        foreach {time input} [memory_input] {
            lappend points [format %.6g $time] [format %.9g [expr {$vcm + $side * $input / 2}]]
        }
        append memory "alter @$source\[pwl\] = \[ [join $points] \]\n"
    }
    append memory "tran 2p [lindex [memory_input] end-1]\n"
    append memory "wrdata memory.txt v(clkp) v(inp) v(inn) v(xdut.pre_p) v(xdut.pre_n) v(xdut.mst_p) v(xdut.mst_n)\n"

    # The run starts with the slave holding a decision (.ic, released at
    # the first time point), low unless --slave-start high, because the DC
    # solution with clkp low can be the slave's unstable equilibrium, which
    # a running comparator never holds. The operating point op1 is solved
    # without it.
    set ic [expr {$start eq "low" ? "v(xdut.slv_p)={vdd-0.27} v(xdut.slv_n)={vdd}" : "v(xdut.slv_p)={vdd} v(xdut.slv_n)={vdd-0.27}"}]
    set added {}
    set index 0
    foreach net [expr {$load > 0 ? $loads : {}}] {
        append added "cw[incr index] $net 0 [format %.6g $load]\n"
    }
    return "cmp4g clocked bench
.include $header
.include $netlist
.param period=$period
vvcc vcc 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 ibias {ibias}
vclkp clkp 0 pulse(0 {dvdd} [expr {$half - 10e-12}] 20p 20p [expr {$half - 20e-12}] $period)
vclkn clkn 0 pulse({dvdd} 0 [expr {$half - 10e-12}] 20p 20p [expr {$half - 20e-12}] $period)
vsp srcp 0 pulse({vcm-0.5m} {vcm+0.5m} [expr {$half + 10e-12}] 10p 10p [expr {$period - 10e-12}] [expr {2 * $period}])
vsn srcn 0 pulse({vcm+0.5m} {vcm-0.5m} [expr {$half + 10e-12}] 10p 10p [expr {$period - 10e-12}] [expr {2 * $period}])
rsp srcp inp $source_ohm
rsn srcn inn $source_ohm
$trims
coutp outp 0 5f
coutn outn 0 5f
xdut [join $ports] cmp4g
$added.option noopiter
.ic $ic
[expr {$nodeset ? ".nodeset $ic" : "* the operating points start without a nodeset"}]
.control
op
print [join $saved] > op1.txt
tran 1p $stop
let input = v(srcp) - v(srcn)
let output = v(outp) - v(outn)
let supply = -i(vvcc) - i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata run.txt input output supply v(clkp) v(inp) v(inn) v(srcp) v(srcn) [join $saved]
$held
$gain
$memory
.endc
.end
"
}

# The differential input of the memory run as {time volts ...}, up to 20 ps
# after its last latching edge, where the run stops. Each entry of
# memory_pattern, times the conditioning input, is held up to the latching
# edge it names and changes 10 ps to 20 ps after the edge before it, as in
# the main run.
proc clocked::memory_input {} {
    variable period
    variable memory_pattern
    variable conditioning
    set half [expr {$period / 2}]
    set points [list 0 [expr {[lindex $memory_pattern 0] * $conditioning}]]
    for {set index 1} {$index < [llength $memory_pattern]} {incr index} {
        set edge [expr {$half + ($index - 1) * $period}]
        lappend points [expr {$edge + 10e-12}] [expr {[lindex $memory_pattern $index-1] * $conditioning}]
        lappend points [expr {$edge + 20e-12}] [expr {[lindex $memory_pattern $index] * $conditioning}]
    }
    lappend points [expr {$half + ([llength $memory_pattern] - 1) * $period + 20e-12}] [lindex $points end]
    return $points
}

# The latching edges, by index in the memory run, read after two decisions
# high and after two low: the first zero of memory_pattern after two of each.
proc clocked::memory_reads {} {
    variable memory_pattern
    set reads {}
    foreach sign {1 -1} {
        for {set index 2} {$index < [llength $memory_pattern]} {incr index} {
            if {[lindex $memory_pattern $index] == 0 && [lindex $memory_pattern $index-1] == $sign && [lindex $memory_pattern $index-2] == $sign} {
                lappend reads $index
                break
            }
        }
    }
    if {[llength $reads] != 2} {
        error "clocked: the memory pattern $memory_pattern has no read after two decisions of each sign"
    }
    return $reads
}

# Memory and preamp gain from the memory run and the two gain points.
proc clocked::memory {table positive negative dvdd} {
    variable memory_pattern
    variable memory_before
    set gain [baglet::clocked::gain $positive $negative xdut.pre_p xdut.pre_n inp inn]
    set times [baglet::clocked::column $table time]
    set edges [baglet::clocked::rising $times [baglet::clocked::column $table clkp] [expr {$dvdd / 2}]]
    if {[llength $edges] < [llength $memory_pattern]} {
        error "clocked: only [llength $edges] rising clock edges in the memory run, [llength $memory_pattern] expected"
    }
    lassign [memory_reads] high low

    # A comparator that does not follow its conditioning input would still
    # give a figure, so each conditioning decision is read on the master's
    # outputs 100 ps after its edge, inside the latch phase.
    set decided {}
    foreach a [baglet::clocked::column $table xdut.mst_p] b [baglet::clocked::column $table xdut.mst_n] {
        lappend decided [expr {$a - $b}]
    }
    foreach read [list $high $low] {
        foreach index [list [expr {$read - 2}] [expr {$read - 1}]] {
            set sign [lindex $memory_pattern $index]
            set seen [baglet::clocked::at $times $decided [expr {[lindex $edges $index] + 100e-12}]]
            if {$seen * $sign <= 0} {
                error "clocked: the memory run decided [format %.3g $seen] V at edge $index, where its input asks for sign $sign"
            }
        }
    }

    set value [baglet::clocked::memory $times \
        [baglet::clocked::column $table xdut.pre_p] [baglet::clocked::column $table xdut.pre_n] \
        [lindex $edges $high] [lindex $edges $low] $gain $memory_before]
    return [list \
        memory_mv [expr {1e3 * abs($value)}] \
        memory_sign [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}] \
        memory_signed_mv [expr {1e3 * $value}] \
        preamp_gain $gain]
}

# FIGURES
proc clocked::figures {devices table points dvdd} {
    variable period
    variable skipped
    variable source_ohm
    variable read_after
    set times [baglet::clocked::column $table time]
    set start [expr {$skipped * $period}]

    set kick 0.0
    set difference {}
    foreach pin {inp inn} source {srcp srcn} {
        set d {}
        foreach a [baglet::clocked::column $table $pin] b [baglet::clocked::column $table $source] {
            lappend d [expr {$a - $b}]
        }
        lappend difference $d
        set kick [expr {max($kick, [baglet::clocked::kick $times $d $period $start])}]
    }
    set d {}
    foreach a [lindex $difference 0] b [lindex $difference 1] {
        lappend d [expr {$a - $b}]
    }
    set kick [expr {max($kick, [baglet::clocked::kick $times $d $period $start])}]

    set supply [baglet::clocked::supply $times [baglet::clocked::column $table supply] $period $start]

    set edges [baglet::clocked::rising $times [baglet::clocked::column $table clkp] [expr {$dvdd / 2}]]
    if {[llength $edges] < $skipped + 3} {
        error "clocked: only [llength $edges] rising clock edges in the run"
    }
    set clock [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    set first 0
    while {[lindex $edges $first] < $start} {
        incr first
    }

    set vce [baglet::clocked::vce_max $devices $table $points]
    set lv [baglet::clocked::lv_max $devices $table $points]

    # settled lv stress, 5 ps before every clock edge of the run
    set when {}
    foreach edge [baglet::clocked::crossings $times [baglet::clocked::column $table clkp] [expr {$dvdd / 2}]] {
        if {$edge - 5e-12 >= [lindex $times 0]} {
            lappend when [expr {$edge - 5e-12}]
        }
    }
    set settled [baglet::clocked::lv_settled $devices $table $points $when]

    set bias {}
    foreach t $times v [baglet::clocked::column $table xdut.bias] {
        if {$t >= $start && ($bias eq {} || $v < $bias)} {
            set bias $v
        }
    }

    set dv {}
    foreach a [baglet::clocked::column $table xdut.mst_p] b [baglet::clocked::column $table xdut.mst_n] {
        lappend dv [expr {$a - $b}]
    }
    # Setup margin at the retiming latch, which must hold the decision
    # before the next edge starts the precharge of its sense nodes, so the
    # converter's own evaluation is inside it.
    set latch [baglet::clocked::column $table xdut.ff_p]
    set tau {}
    set margin {}
    for {set index $first} {$index + 1 < [llength $edges]} {incr index} {
        set edge [lindex $edges $index]
        set next [lindex $edges [expr {$index + 1}]]
        set value [baglet::clocked::tau $times $dv $edge]
        if {$tau eq {} || $value > $tau} {
            set tau $value
        }
        set level [expr {[baglet::clocked::at $times [baglet::clocked::column $table input] [expr {$edge - 5e-12}]] > 0 ? $dvdd : 0.0}]
        set value [baglet::clocked::setup $times $latch $edge $next [expr {0.1 * $dvdd}] $level]
        if {$margin eq {} || $value < $margin} {
            set margin $value
        }
    }

    set wrong 0
    set read [baglet::clocked::decisions $table $edges $first $read_after]
    foreach decision $read {
        lassign $decision edge expected seen
        if {$expected == 0 || $seen != $expected} {
            incr wrong
        }
    }

    return [list \
        kick_mv [expr {1e3 * $kick}] \
        source_ohm $source_ohm \
        supply_ma [expr {1e3 * $supply}] \
        clock_ghz [expr {1e-9 * $clock}] \
        vce_max_v [lindex $vce 0] \
        lv_vmax_v [lindex $lv 0] \
        lv_settled_ratio [expr {[lindex $settled 0] / $dvdd}] \
        bias_min_v $bias \
        tau_ps [expr {1e12 * $tau}] \
        setup_margin_ps [expr {1e12 * $margin}] \
        wrong $wrong \
        decisions_read [llength $read] \
        vce_device [lrange $vce 1 end] \
        lv_device [lrange $lv 1 end] \
        settled_device [lrange $settled 1 end]]
}

# REPORT
proc clocked::report {figures} {
    variable notes
    variable start
    variable load
    set lines {}
    foreach name {kick_mv source_ohm supply_ma clock_ghz vce_max_v lv_vmax_v lv_settled_ratio bias_min_v tau_ps setup_margin_ps wrong memory_mv memory_sign preamp_gain} {
        lappend lines "$name = [format %.6g [dict get $figures $name]]"
    }
    lappend lines "# decisions read: [dict get $figures decisions_read]"
    lappend lines "# memory signed: [format %.6g [dict get $figures memory_signed_mv]] mV, positive when decisions high lower the next threshold"
    lappend lines "# largest vce on [join [dict get $figures vce_device]]"
    lappend lines "# largest lv voltage on [join [dict get $figures lv_device]]"
    lappend lines "# largest settled lv voltage on [join [dict get $figures settled_device]]"
    lappend lines "# slave start: $start; added load: [expr {$load > 0 ? "[format %g [expr {1e15 * $load}]] fF on each net of the converter and the retiming latch" : "none"}]"
    return [concat $lines $notes]
}

# RUN
# A run in which an operating point fails runs once more with the slave's
# starting decision also given as a .nodeset, which every operating point
# then starts from, and the report says so. Which crossings fail depends on
# it both ways (cmp4g design notes, Crossing study). At the 37 trial runs
# that finished both ways, wrong and lv_settled_ratio were the same and no
# other figure moved by more than 0.01 %.
proc clocked::simulate {dir arguments} {
    variable nodeset
    variable notes
    set outputs {run.txt op*.txt gain_*.txt memory.txt}
    if {![catch {baglet::spice::run clocked $dir run [deck {*}$arguments]} first]} {
        return
    }
    foreach old [glob -nocomplain -directory $dir {*}$outputs] {
        file delete $old
    }
    set nodeset 1
    set status [catch {baglet::spice::run clocked $dir run_retry [deck {*}$arguments]} second]
    set nodeset 0
    if {$status} {
        error "$first; with the slave's start as a .nodeset as well: $second"
    }
    lappend notes "# run again with the slave's start as a .nodeset after: $first"
}

proc clocked::main {arguments} {
    variable ports
    variable load
    configure $arguments
    set dir [baglet::spice::setting clocked SIGNOFF_DIR]
    set header [baglet::spice::setting clocked SIGNOFF_HEADER]
    set netlist [baglet::spice::setting clocked SIGNOFF_NETLIST]
    set dvdd [baglet::spice::setting clocked SIGNOFF_DVDD]
    set vcm [baglet::spice::setting clocked SIGNOFF_VCM]

    set devices [baglet::clocked::devices [baglet::spice::read_file $netlist] cmp4g xdut $ports]
    set nets [baglet::clocked::nets $devices]
    baglet::spice::prepare clocked $dir
    foreach old [glob -nocomplain -directory $dir run.txt op*.txt gain_*.txt memory.txt] {
        file delete $old
    }
    set loads [expr {$load > 0 ? [loaded_nets $devices] : {}}]
    if {$load > 0 && ![llength $loads]} {
        error "clocked: no net of the converter or the retiming latch to load in $netlist"
    }
    simulate $dir [list $header $netlist $nets $dvdd $vcm $loads]

    cd $dir
    set table [baglet::clocked::read_table run.txt]
    set points {}
    foreach index {1 2 3 4 5} {
        lappend points [baglet::clocked::read_point op$index.txt]
    }
    set figures [figures $devices $table $points $dvdd]
    set figures [dict merge $figures [memory [baglet::clocked::read_table memory.txt] \
        [baglet::clocked::read_point gain_pos.txt] [baglet::clocked::read_point gain_neg.txt] $dvdd]]

    # The source resistance as ngspice was given it, the smaller of the two.
    set resistances {}
    foreach line [split [baglet::spice::read_file run.sp] \n] {
        if {[regexp {^rs[pn]\s+\S+\s+\S+\s+(\S+)\s*$} $line -> value] && [string is double -strict $value]} {
            lappend resistances $value
        }
    }
    if {[llength $resistances] != 2} {
        error "clocked: run.sp does not hold both source resistors"
    }
    dict set figures source_ohm [tcl::mathfunc::min {*}$resistances]
    puts [join [report $figures] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clocked::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
