# Run after a model bench's deck: tclsh benches/model.tcl BENCH
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require baglet

namespace eval model {
    # The amplifier chapter's resistive-load sweep on its NMOS 10/1 um, printed
    # beside ours and never judged
    variable ab180_collapse_kohm 22
    variable ab180_peak_gain 11
}

# DECK FIGURES
# Every "name = number" line of the deck's log. A figure line whose value is
# not a number stops the read, and so does a log without figures. So do an
# ngspice error and a name printed twice, because a failed let leaves the
# vector of the step before, and its value would be printed under the new
# name.
proc model::read_figures {path} {
    if {![file readable $path]} {
        error "no deck log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Error\M} $line]} {
            error "ngspice error in $path: $line"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value} {
            error "unparsed figure in $path: $line"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice in $path"
        }
        dict set figures $name $value
    }
    if {![dict size $figures]} {
        error "no figures in $path"
    }
    return $figures
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the deck printed no $name"
    }
    return [dict get $figures $name]
}

# The sweep points K of every figure PREFIX_K, in the order printed.
proc model::points {figures prefix} {
    set found {}
    foreach name [dict keys $figures] {
        if {[regexp "^${prefix}_(\[A-Za-z0-9\]+)\$" $name -> point]} {
            lappend found $point
        }
    }
    if {![llength $found]} {
        error "the deck printed no ${prefix}_ figures"
    }
    return $found
}

proc model::error_pct {model simulated} {
    if {$simulated == 0} {
        error "the simulated value is 0, so the error has no scale"
    }
    return [expr {100.0 * abs($model - $simulated) / abs($simulated)}]
}

proc model::worst {values} {
    if {![llength $values]} {
        error "no values to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# BENCHES
# Each returns the figures to print, as a list of names and values.

# Differential gain of each stage against the mean of its two sides' model
# gains.
proc model::degen {figures} {
    set printed {}
    set errors {}
    foreach point [points $figures gain_sim] {
        set gains {}
        foreach side {a b} {
            set values {}
            foreach parameter {gm rd rs rpi ro} {
                dict set values $parameter [figure $figures ${parameter}_${side}_$point]
            }
            lappend gains [baglet::degenerated_gain -gm [dict get $values gm] \
                -rd [dict get $values rd] -rs [dict get $values rs] \
                -rpi [dict get $values rpi] -ro [dict get $values ro]]
        }
        set model [expr {([lindex $gains 0] + [lindex $gains 1]) / 2.0}]
        set error [error_pct $model [figure $figures gain_sim_$point]]
        lappend printed gain_model_$point $model err_pct_$point $error
        lappend errors $error
    }
    lappend printed err_pct [worst $errors]
    return $printed
}

proc model::follower {figures} {
    set printed {}
    set errors {}
    foreach point [points $figures gain_sim] {
        set model [baglet::follower_gain -gm [figure $figures gain_gm_$point] \
            -rpi [figure $figures gain_rpi_$point] -ro [figure $figures gain_ro_$point] \
            -rl [figure $figures gain_load_$point] -rs [figure $figures gain_rs_$point]]
        set error [error_pct $model [figure $figures gain_sim_$point]]
        lappend printed gain_model_$point $model gain_err_pct_$point $error
        lappend errors $error
    }
    lappend printed gain_err_pct [worst $errors]

    # The bias source lies beside the follower at its emitter.
    set errors {}
    foreach point [points $figures rout_sim] {
        set follower [baglet::follower_rout -gm [figure $figures rout_gm_$point] \
            -rpi [figure $figures rout_rpi_$point] -ro [figure $figures rout_ro_$point] \
            -rs [figure $figures rout_rs_$point]]
        set bias [figure $figures rout_bias_$point]
        set model [expr {1.0 / (1.0 / $follower + 1.0 / $bias)}]
        set error [error_pct $model [figure $figures rout_sim_$point]]
        lappend printed rout_model_$point $model rout_err_pct_$point $error
        lappend errors $error
    }
    lappend printed rout_err_pct [worst $errors]
    return $printed
}

# The chapter's form, without r_mu, is printed beside the full one and
# judges nothing.
proc model::cb {figures} {
    set printed {}
    set errors {}
    set chapter_errors {}
    foreach point [points $figures rin_sim] {
        set parameters [list -gm [figure $figures gm_$point] -ro [figure $figures ro_$point] \
            -rl [figure $figures rl_$point] -rpi [figure $figures rpi_$point]]
        set model [baglet::common_base_rin {*}$parameters -rmu [figure $figures rmu_$point]]
        set chapter [baglet::common_base_rin {*}$parameters]
        set simulated [figure $figures rin_sim_$point]
        set error [error_pct $model $simulated]
        set chapter_error [error_pct $chapter $simulated]
        lappend printed rin_model_$point $model rin_err_pct_$point $error \
            rin_chapter_$point $chapter rin_chapter_err_pct_$point $chapter_error
        lappend errors $error
        lappend chapter_errors $chapter_error
    }
    lappend printed rin_err_pct [worst $errors] rin_chapter_err_pct [worst $chapter_errors]
    return $printed
}

# As for the common base, the chapter's form without r_mu2 is printed beside
# and judges nothing. So is the chapter's ceiling, which a negative r_mu2
# can pass.
proc model::cascode {figures} {
    set printed {}
    set errors {}
    set chapter_errors {}
    foreach point [points $figures rout_sim] {
        set device [list -gm2 [figure $figures gm2_$point] -rpi2 [figure $figures rpi2_$point] \
            -ro2 [figure $figures ro2_$point]]
        set rmu [figure $figures rmu2_$point]
        set model [baglet::cascode_rout {*}$device -ro1 [figure $figures ro1_$point] -rmu2 $rmu]
        set chapter [baglet::cascode_rout {*}$device -ro1 [figure $figures ro1_$point]]
        set ceiling [baglet::cascode_ceiling {*}$device]
        set simulated [figure $figures rout_sim_$point]
        set error [error_pct $model $simulated]
        set chapter_error [error_pct $chapter $simulated]
        lappend printed rout_model_$point $model ceiling_$point $ceiling \
            to_ceiling_$point [expr {$simulated / $ceiling}] rout_err_pct_$point $error \
            rout_chapter_$point $chapter rout_chapter_err_pct_$point $chapter_error
        lappend errors $error
        lappend chapter_errors $chapter_error
    }
    lappend printed rout_err_pct [worst $errors] rout_chapter_err_pct [worst $chapter_errors]
    return $printed
}

# The peak of the resistive-load sweep over the bound at the gate bias of
# the sweep, taken from the first point, where the device is saturated.
proc model::headroom {figures} {
    variable ab180_collapse_kohm
    variable ab180_peak_gain
    set points [points $figures gain]
    set peak {}
    foreach point $points {
        set gain [figure $figures gain_$point]
        set load [figure $figures rd_$point]
        if {$peak eq "" || $gain > [lindex $peak 0]} {
            set peak [list $gain $load]
        }
    }
    lassign $peak gain load
    set bound [baglet::headroom_bound -gm [figure $figures gm] -id [figure $figures id] \
        -vdd [figure $figures vdd_v]]
    return [list points [llength $points] peak_gain $gain collapse_kohm [expr {$load / 1e3}] \
        bound $bound gain_to_bound [expr {$gain / $bound}] \
        ab180_peak_gain $ab180_peak_gain ab180_collapse_kohm $ab180_collapse_kohm]
}

# RUN
proc model::main {arguments} {
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {degen follower cb cascode headroom}} {
        error "usage: tclsh benches/model.tcl degen|follower|cb|cascode|headroom"
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [read_figures [file join $::env(SIGNOFF_DIR) run.log]]
    foreach {name value} [[lindex $arguments 0] $figures] {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
