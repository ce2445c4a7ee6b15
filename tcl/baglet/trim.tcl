# TRIM TRANSFER MEASUREMENTS
# Figures of the trimdac bench: the input that nulls the preamp output at
# each code, found in a swept table, and the range, steps and monotonicity
# over the codes. Each procedure fails on input it cannot read.

namespace eval baglet::trim {}

# SWEEPS
# A DC sweep written by wrdata with wr_singlescale and wr_vecnames, holding
# the swept differential input and both preamp outputs. Returns the inputs
# and the differential outputs, in rising input.
proc baglet::trim::read_sweep {path input output_p output_n} {
    if {![file readable $path]} {
        baglet::fail "trim: no sweep $path"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} [string tolower $header]]
    set columns {}
    foreach name [list $input $output_p $output_n] {
        set index [lsearch -exact $names [string tolower $name]]
        if {$index < 0} {
            close $channel
            baglet::fail "trim: sweep $path has no column $name"
        }
        lappend columns $index
    }
    set inputs {}
    set outputs {}
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            close $channel
            baglet::fail "trim: sweep $path row $row has [llength $values] values for [llength $names] columns"
        }
        foreach value $values {
            if {![baglet::clocked::finite $value]} {
                close $channel
                baglet::fail "trim: sweep $path row $row holds \"$value\""
            }
        }
        lassign $columns a b c
        lappend inputs [lindex $values $a]
        lappend outputs [expr {[lindex $values $b] - [lindex $values $c]}]
    }
    close $channel
    if {[llength $inputs] < 2} {
        baglet::fail "trim: sweep $path has [llength $inputs] rows, at least 2 needed"
    }
    # A sweep may run either way, and comes back in rising input.
    set falling [expr {[lindex $inputs 1] < [lindex $inputs 0]}]
    for {set index 1} {$index < [llength $inputs]} {incr index} {
        set step [expr {[lindex $inputs $index] - [lindex $inputs $index-1]}]
        if {$falling ? $step >= 0 : $step <= 0} {
            baglet::fail "trim: sweep $path does not [expr {$falling ? "fall" : "rise"}] in its input at row [expr {$index + 2}]"
        }
    }
    if {$falling} {
        return [list [lreverse $inputs] [lreverse $outputs]]
    }
    return [list $inputs $outputs]
}

# The indices of the two neighbouring points between which the output
# changes sign, or the same index twice where the output is exactly zero.
# A sweep with no sign change, or with more than one, fails, because a
# preamp with a settled DC transfer crosses zero once.
proc baglet::trim::bracket {inputs outputs} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 2} {
        baglet::fail "trim: a bracket needs two or more points with one output each"
    }
    set found {}
    set count 0
    for {set index 0} {$index < [llength $inputs]} {incr index} {
        set y [lindex $outputs $index]
        if {$y == 0} {
            if {$index > 0 && [lindex $outputs $index-1] == 0} {
                baglet::fail "trim: the output is zero over more than one point, at [lindex $inputs $index-1] and [lindex $inputs $index]"
            }
            incr count
            set found [list $index $index]
            continue
        }
        if {$index == 0} {
            continue
        }
        set before [lindex $outputs $index-1]
        if {$before != 0 && ($before < 0) != ($y < 0)} {
            incr count
            set found [list [expr {$index - 1}] $index]
        }
    }
    if {$count == 0} {
        baglet::fail "trim: the output does not cross zero between inputs [lindex $inputs 0] and [lindex $inputs end]"
    }
    if {$count > 1} {
        baglet::fail "trim: the output crosses zero $count times between inputs [lindex $inputs 0] and [lindex $inputs end]"
    }
    return $found
}

# The input at which the output is zero, interpolated between the two
# swept points that bracket it.
proc baglet::trim::null {inputs outputs} {
    lassign [bracket $inputs $outputs] first second
    set low [lindex $inputs $first]
    if {$first == $second} {
        return $low
    }
    set high [lindex $inputs $second]
    set a [expr {double([lindex $outputs $first])}]
    set b [lindex $outputs $second]
    return [expr {$low + ($high - $low) * $a / ($a - $b)}]
}

# FIGURES
# From the nulling input at every code, in code order, in volts. The
# untrimmed offset is the mean of the two mid-scale codes. range_pos is the
# largest positive untrimmed offset that some code brings to zero, and
# range_neg the largest negative one, as a magnitude.
proc baglet::trim::figures {offsets} {
    set count [llength $offsets]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        baglet::fail "trim: [llength $offsets] offsets, a power of two of at least 4 expected"
    }
    foreach value $offsets {
        if {![baglet::clocked::finite $value]} {
            baglet::fail "trim: offset \"$value\" is not a number"
        }
    }
    set last [expr {$count - 1}]
    set span [expr {[lindex $offsets $last] - [lindex $offsets 0]}]
    if {$span == 0} {
        baglet::fail "trim: the offset is the same at code 0 and code $last"
    }
    set direction [expr {$span > 0 ? 1 : -1}]
    set lsb [expr {abs($span) / double($last)}]

    set monotonic 1
    set dnl 0.0
    set step_max 0.0
    for {set code 1} {$code < $count} {incr code} {
        set step [expr {$direction * ([lindex $offsets $code] - [lindex $offsets $code-1])}]
        if {$step <= 0} {
            set monotonic 0
        }
        set dnl [expr {max($dnl, abs($step / $lsb - 1))}]
        set step_max [expr {max($step_max, abs($step))}]
    }

    set middle [expr {$count / 2}]
    set untrimmed [expr {([lindex $offsets $middle-1] + [lindex $offsets $middle]) / 2.0}]
    set low [tcl::mathfunc::min {*}$offsets]
    set high [tcl::mathfunc::max {*}$offsets]
    return [list \
        range_pos_mv [expr {1e3 * ($untrimmed - $low)}] \
        range_neg_mv [expr {1e3 * ($high - $untrimmed)}] \
        monotonic $monotonic \
        lsb_mv [expr {1e3 * $lsb}] \
        dnl_max_lsb $dnl \
        step_max_mv [expr {1e3 * $step_max}] \
        offset_mv [expr {1e3 * $untrimmed}]]
}
