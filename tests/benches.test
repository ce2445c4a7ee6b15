# BENCH FIGURES
# A bench runs under signoff sim at one corner, without mismatch, on the
# extracted cells, and its own "name = value" lines are read back from the
# run's log. A figure line whose value is not a number stops the read.
proc log_figures {path} {
    if {![file readable $path]} {
        error "no bench log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "unparsed figure in $path: $line"
        }
        dict set figures $name $value
    }
    if {![dict size $figures]} {
        error "no figures in $path"
    }
    return $figures
}

# A run that failed only by missing the spec rows in may_miss still holds its
# figures, so a model bench can be tested while its row is open.
proc bench_figures {bench corner {may_miss {}}} {
    set here [pwd]
    cd $::root
    set status [catch {exec signoff sim signoff/prims.toml $bench --corner $corner --samples 0 2>@1} output]
    cd $here
    if {$status} {
        set missed 0
        set faults {}
        foreach line [split $output \n] {
            if {[regexp {^row (\S+), missed} $line -> row] && $row in $may_miss} {
                incr missed
            } elseif {[regexp {^row |\m[Ee]rror} $line]} {
                lappend faults $line
            }
        }
        if {!$missed || [llength $faults]} {
            error "signoff sim $bench failed: $output"
        }
    }
    return [log_figures [file join $::root build signoff prims.sim.$bench spec $bench $corner run.log]]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

case log-missing {a bench log that is not there} -body {
    catch {log_figures [file join $tests cases no_such.log]} message
    set message
} -match glob -result {no bench log *}

case log-garbled {a figure line whose value is no number} -body {
    catch {log_figures [file join $tests cases garbled_run.txt]} message
    set message
} -match glob -result {unparsed figure in * lsb_ua = 3.98uA}

case log-empty {a log that holds no figure} -body {
    catch {log_figures [file join $tests cases no_figures.txt]} message
    set message
} -match glob -result {no figures in *}

# TRIM DAC AT DC
# At tt the reference takes ibias / 27.5 = 3.636 uA into two units, so one
# unit carries 1.818 uA. Code 3 steers bits 0 and 1, three units, into outa
# and 28 into outb, so the current sunk from outa less that from outb is
# (3 - 28) * 1.818 = -45.45 uA. A swapped bit order gives code 24, +30.9 uA,
# and a doubled unit -90.9 uA.
case tos-dc-code3 {the current difference at code 3 against the unit current} -body {
    set figures [bench_figures tos_dc tt]
    list [within [dict get $figures diff_ua_3] -45.45 0.03] [dict get $figures diff_ua_3]
} -match glob -result {1 *}

case tos-dc-lsb {the LSB is two unit currents} -body {
    set figures [bench_figures tos_dc tt]
    list [within [dict get $figures lsb_ua] 3.636 0.03] [dict get $figures lsb_ua]
} -match glob -result {1 *}

# TAIL MIRROR AT DC
# With the output held at the reference's own gate voltage, four units copy
# 2.5 * ibias each: 1.0 mA at tt.
case tail-dc-matched {the output at the reference's drain voltage against four times the reference} -body {
    set figures [bench_figures tail_dc tt]
    list [within [dict get $figures matched_ma] 1.0 0.01] [dict get $figures matched_ma]
} -match glob -result {1 *}

# CASCODE AT TT
# VT is 25.87 mV at 27 C. The ceiling is what Q2 reaches on an ideal current
# sink, (beta2 + 1) ro2 + r_pi2 with beta2 = gm2 r_pi2.
proc cascode_gm_check {point} {
    set figures [bench_figures cascode tt cascode_rout]
    set gm [dict get $figures gm2_$point]
    set ideal [expr {[dict get $figures ic2_ua_$point] * 1e-6 / 0.025865}]
    list [within $gm $ideal 0.10] $gm $ideal
}

proc cascode_rout_check {point} {
    set figures [bench_figures cascode tt cascode_rout]
    set rout [dict get $figures rout_sim_$point]
    set ro2 [dict get $figures ro2_$point]
    set rpi [dict get $figures rpi2_$point]
    set ceiling [expr {([dict get $figures gm2_$point] * $rpi + 1.0) * $ro2 + $rpi}]
    list [expr {$rout > $ro2 && $rout < $ceiling}] $ro2 $rout $ceiling
}

case cascode-gm-hbt {gm2 of the cascode cell's upper device against Ic / VT} -body {
    cascode_gm_check hbt
} -match glob -result {1 *}

case cascode-gm-tail {gm2 of the npn on the tail mirror against Ic / VT} -body {
    cascode_gm_check tail
} -match glob -result {1 *}

case cascode-rout-hbt {Rout of the cascode cell between ro2 and its ceiling} -body {
    cascode_rout_check hbt
} -match glob -result {1 *}

case cascode-rout-tail {Rout of the npn on the tail mirror between ro2 and its ceiling} -body {
    cascode_rout_check tail
} -match glob -result {1 *}
