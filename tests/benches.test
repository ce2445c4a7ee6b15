# BENCH FIGURES
# A bench runs under signoff sim at one corner, without mismatch, on the
# extracted cells, and its figures are read back from the run's log by the
# model script's own reader.
source [file join $::root benches model.tcl]

proc bench_figures {bench corner} {
    set here [pwd]
    cd $::root
    set status [catch {exec signoff sim signoff/prims.toml $bench --corner $corner --samples 0 2>@1} output]
    cd $here
    if {$status} {
        error "signoff sim $bench failed: $output"
    }
    return [model::read_figures [file join $::root build signoff prims.sim.$bench spec $bench $corner run.log]]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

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

# HEADROOM SWEEP
# The resistive-load stage on nmos10 at its first point, RD = 1 kOhm, where
# the drain sits near the supply: the gain is gm RD, less only gds RD (about
# 0.5 %). At tt, gm is about 0.47 mS at 0.10 mA, so the gain is about 0.47;
# a difference over one step's width in place of two, or a gm read at the
# wrong device, is off by far more than 10 %.
case headroom-first-gain {the gain at RD = 1 kOhm against gm times 1 kOhm} -body {
    set figures [bench_figures headroom tt]
    set hand [expr {[dict get $figures gm] * 1e3}]
    list [within [dict get $figures gain_0] $hand 0.1] [dict get $figures gain_0] $hand
} -match glob -result {1 *}

# The gain peaks where RD drops all the supply but the saturation voltage:
# RD = (VDD - Vdsat) / ID, with Vdsat the square law's overdrive 2 ID / gm.
# At tt that is (1.5 - 0.43) V / 0.10 mA, about 10.5 kOhm. The log points
# lie 12 % apart and the knee is soft, hence 25 %, which still catches a
# factor of 2 or a peak taken at the first or last point.
case headroom-collapse {the RD of the peak gain against (VDD - Vdsat) / ID} -body {
    set figures [bench_figures headroom tt]
    set gm [dict get $figures gm]
    set id [dict get $figures id]
    set hand [expr {([dict get $figures vdd_v] - 2.0 * $id / $gm) / $id}]
    set peak {}
    for {set point 0} {[dict exists $figures gain_$point]} {incr point} {
        set gain [dict get $figures gain_$point]
        if {$peak eq "" || $gain > [lindex $peak 0]} {
            set peak [list $gain [dict get $figures rd_$point]]
        }
    }
    set load [lindex $peak 1]
    list [within $load $hand 0.25] $load $hand
} -match glob -result {1 *}

# MODEL BENCHES
# Hand forms with r_pi and ro left out, on the parameters each bench prints.
# At tt they fall within 1 % of ngspice, so 3 % still catches a factor of 2
# or a parameter read at the wrong pin.
case degen-plain-gain {the undegenerated qin gain against gm RD} -body {
    set figures [bench_figures degen tt]
    set hand [expr {[dict get $figures gm_a_0] * [dict get $figures rd_a_0]}]
    list [within [dict get $figures gain_sim_0] $hand 0.03] [dict get $figures gain_sim_0] $hand
} -match glob -result {1 *}

case degen-degenerated-gain {the qin gain with RS against gm RD / (1 + gm RS)} -body {
    set figures [bench_figures degen tt]
    set gm [dict get $figures gm_a_2]
    set hand [expr {$gm * [dict get $figures rd_a_2] / (1.0 + $gm * [dict get $figures rs_a_2])}]
    list [within [dict get $figures gain_sim_2] $hand 0.03] [dict get $figures gain_sim_2] $hand
} -match glob -result {1 *}

# gm at 0.24 mA is about 8 % under Ic / VT, from the emitter and base
# resistances and self-heating, so this one only bounds gm within 15 %.
case degen-gm-thermal {qin gm against Ic / VT} -body {
    set figures [bench_figures degen tt]
    set hand [expr {[dict get $figures ic_ma_0] * 1e-3 / (1.380649e-23 * 300.15 / 1.602176634e-19)}]
    list [within [dict get $figures gm_a_0] $hand 0.15] [dict get $figures gm_a_0] $hand
} -match glob -result {1 *}

case follower-gain-hand {the follower gain against RL / (RL + 1/gm + RS / (beta + 1))} -body {
    set figures [bench_figures follower tt]
    set gm [dict get $figures gain_gm_0]
    set beta [expr {$gm * [dict get $figures gain_rpi_0]}]
    set load [dict get $figures gain_load_0]
    set hand [expr {$load / ($load + 1.0 / $gm + [dict get $figures gain_rs_0] / ($beta + 1.0))}]
    list [within [dict get $figures gain_sim_0] $hand 0.03] [dict get $figures gain_sim_0] $hand
} -match glob -result {1 *}

case follower-rout-hand {the follower output resistance against 1/gm + RS / (beta + 1) beside the bias} -body {
    set figures [bench_figures follower tt]
    set gm [dict get $figures rout_gm_0]
    set beta [expr {$gm * [dict get $figures rout_rpi_0]}]
    set follower [expr {1.0 / $gm + [dict get $figures rout_rs_0] / ($beta + 1.0)}]
    set bias [dict get $figures rout_bias_0]
    set hand [expr {1.0 / (1.0 / $follower + 1.0 / $bias)}]
    list [within [dict get $figures rout_sim_0] $hand 0.03] [dict get $figures rout_sim_0] $hand
} -match glob -result {1 *}

# At RL = 1 kOhm the emitter looks like 1/gm. At 10 MOhm it has risen by
# more than a decade and stays under r_pi.
case cb-rin-low-load {the common-base input resistance at 1 kOhm against 1/gm} -body {
    set figures [bench_figures cb tt]
    set hand [expr {1.0 / [dict get $figures gm_0]}]
    list [within [dict get $figures rin_sim_0] $hand 0.03] [dict get $figures rin_sim_0] $hand
} -match glob -result {1 *}

case cb-rin-high-load {the common-base input resistance at 10 MOhm between 10/gm and r_pi} -body {
    set figures [bench_figures cb tt]
    set rin [dict get $figures rin_sim_8]
    list [expr {[dict get $figures rl_8] == 1e7}] \
        [expr {$rin > 10.0 / [dict get $figures gm_8] && $rin < [dict get $figures rpi_8]}] $rin
} -match glob -result {1 1 *}
# CASCODE AT TT
# VT is 25.87 mV at 27 C. The ceiling is what Q2 reaches on an ideal current
# sink, (beta2 + 1) ro2 + r_pi2 with beta2 = gm2 r_pi2.
proc cascode_gm_check {point} {
    set figures [bench_figures cascode tt]
    set gm [dict get $figures gm2_$point]
    set ideal [expr {[dict get $figures ic2_ua_$point] * 1e-6 / 0.025865}]
    list [within $gm $ideal 0.10] $gm $ideal
}

proc cascode_rout_check {point} {
    set figures [bench_figures cascode tt]
    set rout [dict get $figures rout_sim_$point]
    set ro2 [dict get $figures ro2_$point]
    set rpi [dict get $figures rpi2_$point]
    set ceiling [expr {([dict get $figures gm2_$point] * $rpi + 1.0) * $ro2 + $rpi}]
    list [expr {$rout > $ro2 && $rout < $ceiling}] $ro2 $rout $ceiling
}

# The Nx 1 npn13G2 card at tt has nf 1.018 and re 7.13 * 4 = 28.52 Ohm, so
# gm is (Ic / nf VT) / (1 + re Ic / nf VT): 3.391 mS at 98.85 uA and
# 5.978 mS at 189.7 uA.
proc cascode_gm_re_check {point} {
    set figures [bench_figures cascode tt]
    set gm [dict get $figures gm2_$point]
    set intrinsic [expr {[dict get $figures ic2_ua_$point] * 1e-6 / (1.018 * 0.025865)}]
    set hand [expr {$intrinsic / (1.0 + 28.52 * $intrinsic)}]
    list [within $gm $hand 0.03] $gm $hand
}

case cascode-gm-re-hbt {gm2 of the cascode cell's upper device against Ic / nf VT with re} -body {
    cascode_gm_re_check hbt
} -match glob -result {1 *}

case cascode-gm-re-tail {gm2 of the npn on the tail mirror against Ic / nf VT with re} -body {
    cascode_gm_re_check tail
} -match glob -result {1 *}

# Rout at half and at twice the 20 mV step, against Rout at 20 mV
case cascode-rout-step {the cascode Rout moves by less than 1 % with its step} -body {
    set figures [bench_figures cascode tt]
    list [expr {[dict get $figures rout_step_pct_hbt] < 1.0 && [dict get $figures rout_step_pct_tail] < 1.0}] \
        [dict get $figures rout_step_pct_hbt] [dict get $figures rout_step_pct_tail]
} -match glob -result {1 *}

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
