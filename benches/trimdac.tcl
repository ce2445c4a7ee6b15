# Trim transfer bench of cmp4g, run by signoff once per corner and sample:
# tclsh benches/trimdac.tcl
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require baglet

namespace eval trimdac {
    variable bits 5
    variable window 30e-3       ;# each code swept from -window to +window, V
    variable points 25          ;# 2.5 mV apart
    variable ports {vcc dvdd 0 inp inn clkp clkn ibias trim0 trim1 trim2 trim3 trim4 outp outn}
    variable outputs {v(xdut.pre_p) v(xdut.pre_n)}
}

proc trimdac::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "trimdac: $name is not set"
    }
    return $::env($name)
}

proc trimdac::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# DECK
# The master latch tracks (clkp low) and each input hangs from vcm through
# 1 Ohm. The swept current source between them sets the differential input,
# which is written as measured. Controlled sources on the inputs made the
# first operating point fail at some mismatch samples at fast_hot.
# The 1 TOhm shunt from every node to ground, about 1 pA a node, and 500
# iterations a sweep point let the sweeps converge at slow_cold mismatch
# samples, where the input pair's dummy units, whose terminals all sit on
# vss, stopped them once gmin stepping began.
# Each code is set on the trim pins at CMOS levels and swept from zero up,
# and from zero down as well where the output at zero is already positive,
# because sweeps that began at the window's edge did not converge at their
# first point at some slow_cold samples.
proc trimdac::deck {header netlist} {
    variable bits
    variable window
    variable points
    variable ports
    variable outputs
    set trims {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        append trims "vtrim$bit trim$bit 0 0\n"
    }
    set step [expr {2 * $window / ($points - 1)}]
    set sweeps {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? "\$high" : "0"}]
            append sweeps "alter vtrim$bit $level\n"
        }
        set stop [format %.9g [expr {($window + $step / 4) / 2}]]
        set half [format %.9g [expr {$step / 2}]]
        append sweeps "dc id 0 $stop $half\n"
        append sweeps "let input = v(inp) - v(inn)\n"
        append sweeps "wrdata up_$code.txt input [join $outputs]\n"
        append sweeps "let output = [join $outputs " - "]\n"
        append sweeps "if output\[0\] > 0\n"
        append sweeps "dc id 0 -$stop -$half\n"
        append sweeps "let input = v(inp) - v(inn)\n"
        append sweeps "wrdata down_$code.txt input [join $outputs]\n"
        append sweeps "end\n"
    }

    return "cmp4g trimdac bench
.include $header
.include $netlist
vvcc vcc 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 ibias {ibias}
vclkp clkp 0 0
vclkn clkn 0 {dvdd}
vcm cm 0 {vcm}
rsp cm inp 1
rsn cm inn 1
id inn inp 0
$trims
xdut [join $ports] cmp4g
.option noopiter rshunt=1e12 itl2=500
.control
set wr_singlescale
set wr_vecnames
op
let level = v(dvdd)
set high = $&level
$sweeps
.endc
.end
"
}

# RUN
proc trimdac::simulate {dir name deck} {
    set channel [open [file join $dir $name.sp] w]
    puts $channel $deck
    close $channel
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        error "trimdac: ngspice failed, see $log: $message"
    }
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {^\s*error\M|simulation\(s\) aborted|timestep too small} $line]} {
            error "trimdac: ngspice reported \"[string trim $line]\", see $log"
        }
    }
}

# The nulling input of every code, interpolated between the two swept
# points around it in the joined sweeps. On this preamp the interpolation over 2.5 mV differs
# from a second sweep at 1 mV spacing by under 1 uV.
proc trimdac::offsets {dir header netlist} {
    variable bits
    variable outputs
    simulate $dir sweeps [deck $header $netlist]
    set offsets {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lassign [baglet::trim::read_sweep up_$code.txt input {*}$outputs] inputs values
        if {[lindex $values 0] > 0} {
            lassign [baglet::trim::read_sweep down_$code.txt input {*}$outputs] below lower
            set inputs [concat [lrange $below 0 end-1] $inputs]
            set values [concat [lrange $lower 0 end-1] $values]
        } elseif {[file exists down_$code.txt]} {
            error "trimdac: code $code was swept down, though its output at zero is not positive"
        }
        lappend offsets [baglet::trim::null $inputs $values]
    }
    return $offsets
}

# REPORT
proc trimdac::report {figures offsets} {
    set lines {}
    foreach name {range_pos_mv range_neg_mv monotonic lsb_mv dnl_max_lsb step_max_mv offset_mv} {
        lappend lines "$name = [format %.6g [dict get $figures $name]]"
    }
    set values {}
    foreach value $offsets {
        lappend values [format %.5f [expr {1e3 * $value}]]
    }
    lappend lines "# offset by code, mV: [join $values]"
    return $lines
}

proc trimdac::main {} {
    set dir [env SIGNOFF_DIR]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    # The kit's OSDI models run on two threads unless num_threads is set
    # before the deck loads.
    set channel [open [file join $dir .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    foreach old [glob -nocomplain -directory $dir up_*.txt down_*.txt] {
        file delete $old
    }

    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    cd $dir
    set offsets [offsets $dir $header $netlist]
    puts [join [report [baglet::trim::figures $offsets] $offsets] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch trimdac::main message]} {
        puts stderr $message
        exit 1
    }
}
