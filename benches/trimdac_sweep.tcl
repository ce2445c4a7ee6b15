# Second simulation of the trimdac bench's nulls, outside CI: a DC sweep of
# the input at every code, 2.5 mV a point, in a run folder the bench has
# already filled (its header, netlist and command.log):
# tclsh benches/trimdac_sweep.tcl build/compare/spec/trimdac/tt
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require baglet
source [file join [file dirname [file normalize [info script]]] trimdac.tcl]

namespace eval sweep {
    variable window 30e-3       ;# each code swept from zero to either side, V
    variable points 25          ;# 2.5 mV apart
    variable agreement 2e-6     ;# largest difference from the bench's nulls, V
}

# DECK
# Each code is set on the trim pins at CMOS levels and swept from zero up,
# and from zero down as well where the output at zero is already positive,
# because sweeps that began at the window's edge did not converge at their
# first point at some slow_cold samples.
proc sweep::deck {header netlist} {
    variable window
    variable points
    set trims {}
    for {set bit 0} {$bit < $trimdac::bits} {incr bit} {
        append trims "vtrim$bit trim$bit 0 0\n"
    }
    set step [expr {2 * $window / ($points - 1)}]
    set outputs [join $trimdac::outputs]
    set sweeps {}
    for {set code 0} {$code < (1 << $trimdac::bits)} {incr code} {
        for {set bit 0} {$bit < $trimdac::bits} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? "\$high" : "0"}]
            append sweeps "alter vtrim$bit $level\n"
        }
        set stop [format %.9g [expr {($window + $step / 4) / 2}]]
        set half [format %.9g [expr {$step / 2}]]
        append sweeps "dc id 0 $stop $half\n"
        append sweeps "let input = v(inp) - v(inn)\n"
        append sweeps "wrdata up_$code.txt input $outputs\n"
        append sweeps "let output = [join $trimdac::outputs " - "]\n"
        append sweeps "if output\[0\] > 0\n"
        append sweeps "dc id 0 -$stop -$half\n"
        append sweeps "let input = v(inp) - v(inn)\n"
        append sweeps "wrdata down_$code.txt input $outputs\n"
        append sweeps "end\n"
    }

    return "cmp4g trimdac sweep
[trimdac::fixture $header $netlist]
id inn inp 0
$trims
xdut [join $trimdac::ports] cmp4g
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

# The nulling input of every code, interpolated between the two swept
# points around it in the joined sweeps.
proc sweep::offsets {dir header netlist} {
    foreach old [glob -nocomplain -directory $dir up_*.txt down_*.txt] {
        file delete $old
    }
    baglet::spice::run sweep $dir sweeps [deck $header $netlist]
    set offsets {}
    for {set code 0} {$code < (1 << $trimdac::bits)} {incr code} {
        set outputs $trimdac::outputs
        lassign [baglet::trim::read_sweep [file join $dir up_$code.txt] input {*}$outputs] inputs values
        if {[lindex $values 0] > 0} {
            lassign [baglet::trim::read_sweep [file join $dir down_$code.txt] input {*}$outputs] below lower
            set inputs [concat [lrange $below 0 end-1] $inputs]
            set values [concat [lrange $lower 0 end-1] $values]
        } elseif {[file exists [file join $dir down_$code.txt]]} {
            error "sweep: code $code was swept down, though its output at zero is not positive"
        }
        lappend offsets [baglet::trim::null $inputs $values]
    }
    return $offsets
}

# The bench's nulls, in mV, from the comment line of its command.log.
proc sweep::bench_offsets {path} {
    if {![file readable $path]} {
        error "sweep: no bench log $path"
    }
    set found {}
    foreach line [split [baglet::spice::read_file $path] \n] {
        if {[regexp {^# offset by code, mV: (.*)$} $line -> values]} {
            set found $values
        }
    }
    if {[llength $found] != (1 << $trimdac::bits)} {
        error "sweep: $path holds [llength $found] offsets, [expr {1 << $trimdac::bits}] expected"
    }
    foreach value $found {
        if {![baglet::clocked::finite $value]} {
            error "sweep: $path holds the offset \"$value\""
        }
    }
    return [lmap value $found {expr {1e-3 * $value}}]
}

# The code and size of the largest difference between two lists of nulls.
proc sweep::largest {first second} {
    if {[llength $first] != [llength $second] || ![llength $first]} {
        error "sweep: [llength $first] and [llength $second] nulls cannot be compared"
    }
    set worst 0
    set largest -1.0
    set code 0
    foreach a $first b $second {
        set difference [expr {abs($a - $b)}]
        if {$difference > $largest} {
            set largest $difference
            set worst $code
        }
        incr code
    }
    return [list $worst $largest]
}

proc sweep::main {run} {
    variable agreement
    set run [file normalize $run]
    foreach name {header.spice cells.spice} {
        if {![file readable [file join $run $name]]} {
            error "sweep: no $name in $run"
        }
    }
    set bench [bench_offsets [file join $run command.log]]
    set dir [file join $run sweep]
    file mkdir $dir
    baglet::spice::prepare sweep $dir
    set swept [offsets $dir [file join $run header.spice] [file join $run cells.spice]]
    lassign [largest $bench $swept] code difference
    puts "# bench, mV: [join [lmap value $bench {format %.5f [expr {1e3 * $value}]}]]"
    puts "# sweep, mV: [join [lmap value $swept {format %.5f [expr {1e3 * $value}]}]]"
    puts "largest_difference_uv = [format %.4g [expr {1e6 * $difference}]]"
    puts "at_code = $code"
    puts "agree = [expr {$difference <= $agreement}]"
    verdict $code $difference
}

# A difference beyond the agreement fails the run, after the figures.
proc sweep::verdict {code difference} {
    variable agreement
    if {$difference > $agreement} {
        error "sweep: the nulls differ by [format %.4g [expr {1e6 * $difference}]] uV at code $code, more than [format %g [expr {1e6 * $agreement}]] uV"
    }
    return ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/trimdac_sweep.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {sweep::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
