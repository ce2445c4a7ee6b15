source [file join $root benches model.tcl]

# The error message of SCRIPT, or "accepted" and its result when it returns.
proc model_try {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted $message"
}

# "ok" when VALUE lies within the relative TOLERANCE of EXPECTED.
proc model_near {value expected {tolerance 0.005}} {
    if {[string is double -strict $value] && $value == $value
            && abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected within [expr {100.0 * $tolerance}] %"
}

# The printed figures of a bench as a dict, checked name by name.
proc model_figures {printed expected {tolerance 1e-4}} {
    set result {}
    foreach {name value} $expected {
        if {![dict exists $printed $name]} {
            lappend result "$name missing"
        } elseif {[model_near [dict get $printed $name] $value $tolerance] ne "ok"} {
            lappend result "$name [model_near [dict get $printed $name] $value $tolerance]"
        }
    }
    if {![llength $result]} {
        return ok
    }
    return $result
}

proc model_case_figures {name} {
    return [model::read_figures [file join $::tests cases $name.txt]]
}

# Runs benches/model.tcl in its own tclsh, with SIGNOFF_DIR set to DIR or
# unset when DIR is empty. Returns the exit status and what it printed.
proc model_script {dir args} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    set status [catch {exec tclsh [file join $::root benches model.tcl] {*}$args 2>@1} output options]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    return [list $status $output]
}

# CHAPTER HAND CALCULATIONS
# 580u * 15k / (1 + 580u * 1k) = 8.7 / 1.58 = 5.506
case models-degen-chapter {degenerated gain, gm 580 uS, RD 15 kOhm, RS 1 kOhm} -body {
    model_near [baglet::degenerated_gain -gm 580e-6 -rd 15e3 -rs 1e3] 5.506
} -result ok

# 580u * (15k || 216k) = 580u * 14026 = 8.135
case models-degen-chapter-ro {gain with ro 216 kOhm and no degeneration} -body {
    model_near [baglet::degenerated_gain -gm 580e-6 -rd 15e3 -rs 0 -ro 216e3] 8.135
} -result ok

# (10k + 216k) / (1 + 620u * 216k) = 226k / 134.92 = 1675
case models-cb-chapter {common-base input resistance, gm 620 uS, ro 216 kOhm, RL 10 kOhm} -body {
    model_near [baglet::common_base_rin -gm 620e-6 -ro 216e3 -rl 10e3] 1675.07
} -result ok

# 216k * (1 + 580u * 216k) + 216k = 216k * 126.28 + 216k = 27.49M
case models-cascode-chapter {MOS cascode, gm 580 uS and ro 216 kOhm on both devices} -body {
    model_near [baglet::cascode_rout -gm2 580e-6 -ro2 216e3 -ro1 216e3] 27.49248e6
} -result ok

# 10 * (1.8 - 2 / 10) = 16
case models-headroom-chapter {headroom bound at gm/ID 10 and VDD 1.8 V, square-law Vmin} -body {
    model_near [baglet::headroom_bound -gm 1e-3 -id 1e-4 -vdd 1.8] 16.0
} -result ok

# 10 * (1.8 - 0.87) = 9.3
case models-headroom-vmin {headroom bound with Vmin 0.87 V} -body {
    model_near [baglet::headroom_bound -gm 1e-3 -id 1e-4 -vdd 1.8 -vmin 0.87] 9.3
} -result ok

# 580u * (176k || 216k) = 580u * 96.98k = 56.25
case models-degen-chapter-active {active load, ro 216 kOhm beside ro2 176 kOhm} -body {
    model_near [baglet::degenerated_gain -gm 580e-6 -rd 176e3 -ro 216e3] 56.248
} -result ok

# 400u * (20k || 180k) = 400u * 18k = 7.2, and 400u * 20k = 8.0
case models-degen-chapter-quiz-ro {gm 400 uS, RD 20 kOhm, with and without ro 180 kOhm} -body {
    list [model_near [baglet::degenerated_gain -gm 400e-6 -rd 20e3 -ro 180e3] 7.2] \
        [model_near [baglet::degenerated_gain -gm 400e-6 -rd 20e3] 8.0]
} -result {ok ok}

# 500u * 14k / (1 + 500u * 6k) = 7.0 / 4 = 1.75
case models-degen-chapter-quiz-rs {gm 500 uS, RS 6 kOhm, RD 14 kOhm} -body {
    model_near [baglet::degenerated_gain -gm 500e-6 -rd 14e3 -rs 6e3] 1.75
} -result ok

# 500u / (500u + 1 / 10k) = 500u / 600u = 0.8333
case models-follower-chapter {gmb of 0.2 gm as a conductance at the source gives 1 / (1 + eta)} -body {
    model_near [baglet::follower_gain -gm 500e-6 -rpi Inf -rl 10e3] 0.8333
} -result ok

# FOLLOWER HAND CALCULATIONS
# 1 / ((40m + 0.4m) / (1 + 1k / 2500)) = 1.4 / 40.4m = 34.65
case models-follower-rout {follower output resistance, gm 40 mS, rpi 2500, RS 1 kOhm} -body {
    model_near [baglet::follower_rout -gm 40e-3 -rpi 2500 -rs 1e3] 34.653
} -result ok

# 40.4m * 1k / (1 + 1k / 2500 + 40.4m * 1k) = 40.4 / 41.8 = 0.9665
case models-follower-gain {follower gain into 1 kOhm} -body {
    model_near [baglet::follower_gain -gm 40e-3 -rpi 2500 -rs 1e3 -rl 1e3] 0.96651
} -result ok

# LIMITS
# gm RD / (1 + gm RS) for three stages
case models-degen-limit {with rpi and ro infinite the gain is gm RD / (1 + gm RS)} -body {
    set result {}
    foreach {gm rd rs} {580e-6 15e3 1e3 40e-3 400 100 1e-3 1e6 0} {
        lappend result [model_near [baglet::degenerated_gain -gm $gm -rd $rd -rs $rs -rpi Inf -ro Inf] \
            [expr {$gm * $rd / (1.0 + $gm * $rs)}] 1e-12]
    }
    set result
} -result {ok ok ok}

case models-degen-defaults {rpi and ro default to infinite} -body {
    expr {[baglet::degenerated_gain -gm 580e-6 -rd 15e3 -rs 1e3]
        == [baglet::degenerated_gain -gm 580e-6 -rd 15e3 -rs 1e3 -rpi Inf -ro Inf]}
} -result 1

# 1 / 620u = 1613 for every RL
case models-cb-limit {with ro, rpi and rmu infinite the input resistance is 1/gm} -body {
    set result {}
    foreach rl {0 10e3 1e6} {
        lappend result [model_near [baglet::common_base_rin -gm 620e-6 -ro Inf -rl $rl] [expr {1.0 / 620e-6}] 1e-12]
    }
    set result
} -result {ok ok ok}

# 1 / (620u + 1 / 100k) = 1587
case models-cb-limit-rpi {with ro infinite the input resistance is 1/gm beside rpi} -body {
    model_near [baglet::common_base_rin -gm 620e-6 -ro Inf -rl 10e3 -rpi 100e3] 1587.30 1e-5
} -result ok

# (1 + 1M / 1M) / (620u + 1u) = 3220.6, against 1612.9 at RL 0
case models-cb-load {the input resistance rises with RL by (1 + RL/ro)} -body {
    model_near [baglet::common_base_rin -gm 620e-6 -ro 1e6 -rl 1e6] 3220.61 1e-5
} -result ok

# 1 / (50u + 50n + 40.02m * (1 - 1M / 20M) / (1 + 1M / 50k)) = 1 / 1.8605m = 537.5
case models-cb-rmu {a negative rmu lowers the emitter conductance} -body {
    model_near [baglet::common_base_rin -gm 0.04 -ro 50e3 -rl 1e6 -rpi 20e3 -rmu -2e7] 537.496 1e-5
} -result ok

# 1 / (1m + 10u - 1m * 1M * 10u) is negative
case models-cb-rmu-collapse {a negative rmu that leaves no positive input resistance} -body {
    model_try {baglet::common_base_rin -gm 1e-3 -ro Inf -rl 1e6 -rmu -1e5}
} -match glob -result {*common_base_rin: no positive input resistance, the emitter conductance is -0.00899 S}

# 216k * (1 + 580u * 100k) + 100k = 12.844M
case models-cascode-limit {with ro1 infinite the output resistance is ro2 (1 + gm2 rpi2) + rpi2} -body {
    set rout [baglet::cascode_rout -gm2 580e-6 -ro2 216e3 -ro1 Inf -rpi2 100e3]
    set ceiling [baglet::cascode_ceiling -gm2 580e-6 -ro2 216e3 -rpi2 100e3]
    list [model_near $rout 12.844e6 1e-12] [model_near $ceiling 12.844e6 1e-12]
} -result {ok ok}

case models-cascode-below-ceiling {a finite ro1 stays below the ceiling and nears it as ro1 grows} -body {
    set ceiling [baglet::cascode_ceiling -gm2 40e-3 -ro2 50e3 -rpi2 20e3]
    set low [baglet::cascode_rout -gm2 40e-3 -ro2 50e3 -ro1 50e3 -rpi2 20e3]
    set high [baglet::cascode_rout -gm2 40e-3 -ro2 50e3 -ro1 1e12 -rpi2 20e3]
    list [expr {$low < $high && $high < $ceiling}] [model_near $high $ceiling 1e-6]
} -result {1 ok}

# gm2 3.3659m, rpi2 237.39k, ro2 244.07k, ro1 244.50k and rmu2 -199.62M, the
# cascode cell at tt: go2 (g1 + gpi) = 4.0972u * 8.3025u = 3.4017e-11 and
# gm gmu = 3.3659m * 5.0095n = 1.6862e-11, so the denominator is 1.7155e-11.
# The numerator is 3.3659m + 8.3025u + 4.0972u + 5.0n = 3.3783m, and
# Rout = 3.3783m / 1.7155e-11 = 196.93M.
case models-cascode-rmu {output resistance with a negative rmu2 from self-heating} -body {
    model_near [baglet::cascode_rout -gm2 3.3659e-3 -rpi2 2.3739e5 -ro2 2.4407e5 -ro1 2.445e5 -rmu2 -1.9962e8] 196.93e6 1e-4
} -result ok

# With gm2 580u, ro2 = ro1 = 216k and rpi2 100k, go2 (g1 + gpi) = 6.7730e-11,
# so a negative rmu2 above -6.7730e-11 / 580u = -8.5634M leaves no positive
# resistance, and the numerator g1 + gpi + gm + go2 = 599.26u closes a
# positive rmu2 below 1 / 599.26u = 1668.7 Ohm.
case models-cascode-rmu-negative-past {rmu2 just past the negative edge} -body {
    model_try {baglet::cascode_rout -gm2 580e-6 -ro2 216e3 -ro1 216e3 -rpi2 100e3 -rmu2 -8.5e6}
} -result {baglet: cascode_rout: no finite positive output resistance with -rmu2 -8500000.0}

case models-cascode-rmu-negative-inside {rmu2 just inside the negative edge} -body {
    model_try {baglet::cascode_rout -gm2 580e-6 -ro2 216e3 -ro1 216e3 -rpi2 100e3 -rmu2 -8.6e6}
} -match regexp -result {^accepted [0-9.e+]+$}

case models-cascode-rmu-positive-past {rmu2 just past the positive edge} -body {
    model_try {baglet::cascode_rout -gm2 580e-6 -ro2 216e3 -ro1 216e3 -rpi2 100e3 -rmu2 1600}
} -result {baglet: cascode_rout: no finite positive output resistance with -rmu2 1600.0}

case models-cascode-rmu-positive-inside {rmu2 just inside the positive edge} -body {
    model_try {baglet::cascode_rout -gm2 580e-6 -ro2 216e3 -ro1 216e3 -rpi2 100e3 -rmu2 1700}
} -match regexp -result {^accepted [0-9.e+]+$}

# Both r_pi2 and ro1 infinite leave the emitter open, and Rout has no bound.
case models-cascode-open-emitter {rpi2 and ro1 both infinite} -body {
    model_try {baglet::cascode_rout -gm2 580e-6 -ro2 216e3 -ro1 Inf -rpi2 Inf}
} -result {baglet: cascode_rout: no finite positive output resistance with -rmu2 Inf}

# 2 (1.8 - 0.2) / 0.2 = 16, the chapter's 2 (VDD - Vov) / Vov
case models-headroom-square {the square-law Vmin gives 2 (VDD - Vov) / Vov} -body {
    model_near [baglet::headroom_bound -gm 1e-3 -id 1e-4 -vdd 1.8 -vmin square] [expr {2 * (1.8 - 0.2) / 0.2}] 1e-12
} -result ok

# 1 / 40m = 25
case models-follower-rout-limit {with rpi and ro infinite the output resistance is 1/gm} -body {
    model_near [baglet::follower_rout -gm 40e-3 -rpi Inf -rs 1e3] 25.0 1e-12
} -result ok

# 40.4m / (0 * 1.4 + 40.4m) = 1
case models-follower-unloaded {follower gain without load and without output conductance} -body {
    model_try {baglet::follower_gain -gm 40e-3 -rpi 2500 -rs 1e3 -rl Inf}
} -result {accepted 1.0}

# 40.4m * 100k / (1.4 + 40.4m * 100k) = 4040 / 4041.4 = 0.99965
case models-follower-rl-infinite {follower gain with RL infinite and ro 100 kOhm} -body {
    model_near [baglet::follower_gain -gm 40e-3 -rpi 2500 -rs 1e3 -rl Inf -ro 100e3] 0.999654 1e-5
} -result ok

# RANGES
# Each option of each procedure just past its range and just inside it. An
# entry is the option, its kind and, where the default does not fit the other
# inputs, the small and the large value just inside.
set model_calls {
    degen degenerated_gain {-gm 580e-6 -rd 15e3 -rs 1e3 -rpi 100e3 -ro 216e3} {-gm -rd}
    fgain follower_gain {-gm 40e-3 -rpi 2500 -rl 1e3 -rs 1e3 -ro 100e3} {-gm -rpi -rl}
    frout follower_rout {-gm 40e-3 -rpi 2500 -rs 1e3 -ro 100e3} {-gm -rpi}
    cb common_base_rin {-gm 620e-6 -ro 216e3 -rl 10e3 -rpi 100e3 -rmu 1e8} {-gm -ro -rl}
    cascode cascode_rout {-gm2 580e-6 -ro2 216e3 -ro1 216e3 -rpi2 100e3 -rmu2 1e8} {-gm2 -ro2 -ro1}
    ceiling cascode_ceiling {-gm2 580e-6 -ro2 216e3 -rpi2 100e3} {-gm2 -ro2 -rpi2}
    headroom headroom_bound {-gm 1e-3 -id 1e-4 -vdd 1.8 -vmin 0.87} {-gm -id -vdd}
}
set model_ranges {
    degen {{-gm finite} {-rd finite} {-rs zero} {-rpi infinite} {-ro infinite}}
    fgain {{-gm finite} {-rpi infinite} {-rl infinite} {-rs zero} {-ro infinite}}
    frout {{-gm finite} {-rpi infinite} {-rs zero} {-ro infinite}}
    cb {{-gm finite} {-ro infinite} {-rl zero} {-rpi infinite} {-rmu signed}}
    cascode {{-gm2 finite} {-ro2 finite} {-ro1 infinite} {-rpi2 infinite} {-rmu2 signed 1e4}}
    ceiling {{-gm2 finite} {-ro2 finite} {-rpi2 finite}}
    headroom {{-gm finite} {-id finite} {-vdd finite 0.8701} {-vmin zero 0 1.7999}}
}

foreach {short command base required} $model_calls {
    set call [list baglet::$command {*}$base]
    foreach entry [dict get $model_ranges $short] {
        lassign $entry key kind small large
        if {$small eq ""} {
            set small [expr {$kind eq "zero" ? 0 : 1e-12}]
        }
        if {$large eq ""} {
            set large 1e30
        }
        set name models-$short-[string range $key 1 end]

        # past the range
        set past {}
        switch $kind {
            finite - infinite {
                lappend past zero 0 "$key must be above 0, got 0"
                lappend past negative -1e-9 "$key must be above 0, got -1e-9"
                lappend past minus-inf -Inf "$key must be above 0, got -Inf"
            }
            zero {
                lappend past negative -1e-12 "$key must be 0 or more, got -1e-12"
                lappend past minus-inf -Inf "$key must be 0 or more, got -Inf"
            }
            signed {
                lappend past zero 0 "$key must not be 0"
                lappend past minus-zero -0.0 "$key must not be 0"
            }
        }
        if {$kind in {finite zero}} {
            lappend past inf Inf "$key must be finite"
        }
        foreach {label value message} $past {
            case $name-$label "$command $key $value" -body [list model_try [linsert $call end $key $value]] \
                -result "baglet: $command: $message"
        }

        # just inside
        switch $kind {
            finite - zero {
                set accepted [list inside $small inside-large $large]
            }
            infinite {
                set accepted [list inside $small inside-inf Inf]
            }
            signed {
                set accepted [list inside $small inside-negative -1e8 inside-inf Inf inside-minus-inf -Inf]
            }
        }
        foreach {label value} $accepted {
            case $name-$label "$command $key $value" -body [list model_try [linsert $call end $key $value]] \
                -match regexp -result {^accepted -?([0-9.e+-]+|Inf)$}
        }

        # garbled
        foreach {label value} {word abc unit 1k empty {} nan nan} {
            case $name-$label "$command $key \"$value\"" -body [list model_try [linsert $call end $key $value]] \
                -result "baglet: $command: $key must be a number, got \"$value\""
        }
    }

    # required and defaulted options
    dict for {key value} $base {
        set label models-$short-without-[string range $key 1 end]
        set body [list model_try [list baglet::$command {*}[dict remove $base $key]]]
        if {$key in $required} {
            case $label "$command without $key" -body $body \
                -result "baglet: $command: option $key is required"
        } else {
            case $label "$command without $key takes the default" -body $body \
                -match regexp -result {^accepted [0-9.e+-]+$}
        }
    }

    # unknown and unpaired options
    case models-$short-none "$command without options" -body [list model_try [list baglet::$command]] \
        -result "baglet: $command: option [lindex $required 0] is required"
    case models-$short-unknown "$command with an option it does not take" \
        -body [list model_try [list baglet::$command {*}$base -beta 100]] \
        -match glob -result "baglet: $command: unknown option \"-beta\" (expected one of *)"
    case models-$short-unpaired "$command with an option without its value" \
        -body [list model_try [list baglet::$command {*}$base [lindex $base 0]]] \
        -result "baglet: $command: option [lindex $base 0] has no value"
    case models-$short-bare "$command with a bare value first" \
        -body [list model_try [list baglet::$command 1e-3 {*}$base]] \
        -match glob -result "baglet: $command: unknown option \"1e-3\" *"
}

case models-degen-rs-minus-zero {-rs of -0.0 is zero} -body {
    model_near [baglet::degenerated_gain -gm 580e-6 -rd 15e3 -rs -0.0] 8.7 1e-12
} -result ok

case models-headroom-vmin-vdd {-vmin equal to -vdd} -body {
    model_try {baglet::headroom_bound -gm 1e-3 -id 1e-4 -vdd 1.8 -vmin 1.8}
} -result {baglet: headroom_bound: no headroom, -vmin 1.8 V is not below -vdd 1.8 V}

case models-headroom-vmin-below-vdd {-vmin just below -vdd} -body {
    model_near [baglet::headroom_bound -gm 1e-3 -id 1e-4 -vdd 1.8 -vmin 1.7999] 1e-3 1e-6
} -result ok

# 2 * 1m / 1m = 2.0 V of overdrive at VDD 2.0
case models-headroom-square-vdd {a square-law Vmin equal to -vdd} -body {
    model_try {baglet::headroom_bound -gm 1e-3 -id 1e-3 -vdd 2.0}
} -result {baglet: headroom_bound: no headroom, -vmin 2 V is not below -vdd 2 V}

case models-headroom-vmin-square-word {-vmin given as square} -body {
    model_near [baglet::headroom_bound -gm 1e-3 -id 1e-4 -vdd 1.8 -vmin square] 16.0 1e-12
} -result ok

# DECK LOGS
case model-read-missing {a deck log that is not there} -body {
    model_try {model::read_figures [file join $tests cases model_no_such.txt]}
} -match glob -result {no deck log *model_no_such.txt}

case model-read-unit {a figure with a unit on its value} -body {
    model_try {model::read_figures [file join $tests cases garbled_run.txt]}
} -match glob -result {unparsed figure in *garbled_run.txt: lsb_ua = 3.98uA}

case model-read-nan {a figure of nan} -body {
    model_try {model::read_figures [file join $tests cases model_nan.txt]}
} -match glob -result {unparsed figure in *model_nan.txt: gain_sim_1 = nan}

case model-read-blank {a figure without its value} -body {
    model_try {model::read_figures [file join $tests cases model_blank.txt]}
} -match glob -result {unparsed figure in *model_blank.txt: gain_sim_1 =}

case model-read-empty {a log without figures} -body {
    model_try {model::read_figures [file join $tests cases no_figures.txt]}
} -match glob -result {no figures in *no_figures.txt}

case model-read-error {a log with an ngspice error before a figure} -body {
    model_try {model::read_figures [file join $tests cases model_error.txt]}
} -match glob -result {ngspice error in *model_error.txt: Error: RHS "i(vmc1)" invalid}

case model-read-twice {a figure name printed twice} -body {
    model_try {model::read_figures [file join $tests cases model_twice.txt]}
} -match glob -result {figure gm2_hbt printed twice in *model_twice.txt}

case model-read-log {every figure of a log, in the order printed} -body {
    set figures [model_case_figures model_degen]
    list [dict size $figures] [lrange [dict keys $figures] 0 2] [dict get $figures ro_b_1]
} -result {28 {gain_sim_0 rd_a_0 rd_b_0} 4.1e4}

# ERRORS AND WORST CASE
case model-worst-last {the largest value last} -body {
    model::worst {2.5 0.1 7.25}
} -result 7.25

case model-worst-first {the largest value first} -body {
    model::worst {7.25 0.1 2.5}
} -result 7.25

case model-worst-empty {no values} -body {
    model_try {model::worst {}}
} -result {no values to take the worst of}

# 100 * |1.1 - 1.0| / 1.0 = 10
case model-error-over {model 1.1 against 1.0} -body {
    model_near [model::error_pct 1.1 1.0] 10.0 1e-9
} -result ok

# 100 * |0.9 - 1.0| / 1.0 = 10
case model-error-under {model 0.9 against 1.0} -body {
    model_near [model::error_pct 0.9 1.0] 10.0 1e-9
} -result ok

# 100 * |-1.1 + 1.0| / 1.0 = 10
case model-error-negative {model -1.1 against -1.0} -body {
    model_near [model::error_pct -1.1 -1.0] 10.0 1e-9
} -result ok

case model-error-zero {a simulated value of 0} -body {
    model_try {model::error_pct 1.0 0.0}
} -result {the simulated value is 0, so the error has no scale}

# HEADROOM
# 1m / 0.1m * (1.8 - 2 * 0.1m / 1m) = 16, and 12 / 16 = 0.75
case model-headroom-peak-first {the peak gain first in the sweep} -body {
    set printed [model::headroom [model_case_figures model_headroom_first]]
    list [dict get $printed points] [model_figures $printed {peak_gain 12 collapse_kohm 50 bound 16 gain_to_bound 0.75}]
} -result {3 ok}

case model-headroom-peak-last {the peak gain last in the sweep} -body {
    set printed [model::headroom [model_case_figures model_headroom_last]]
    list [dict get $printed points] [model_figures $printed {peak_gain 12 collapse_kohm 50 bound 16 gain_to_bound 0.75}]
} -result {3 ok}

case model-headroom-chapter {the chapter's figures are printed beside ours} -body {
    set printed [model::headroom [model_case_figures model_headroom_first]]
    list [dict get $printed ab180_peak_gain] [dict get $printed ab180_collapse_kohm]
} -result {11 22}

case model-headroom-no-id {a sweep without the drain current} -body {
    model_try {model::headroom [dict remove [model_case_figures model_headroom_first] id]}
} -result {the deck printed no id}

case model-headroom-no-load {a gain without its RD} -body {
    model_try {model::headroom [dict remove [model_case_figures model_headroom_last] rd_2]}
} -result {the deck printed no rd_2}

# DEGENERATED GAIN
# stage 0, RS 0: a 40m * (400 || 40k) = 15.842, b 42m * (410 || 41k) = 17.050, mean 16.446, |16.446 - 16| / 16 = 2.785 %
# stage 1, (gm - RS / (rpi ro)) / (1 + RS (gm + 1/rpi + 1/ro)) * (RD || (ro (1 + gm (RS || rpi)) + RS || rpi)):
# a 40m, 400, 100, 17.5k, 40k gives 3.1883, b 42m, 410, 105, 16k, 41k gives 3.1717, mean 3.1800, |3.1800 - 3.3| / 3.3 = 3.635 %
case model-degen-log {a two-stage log against the mean of both sides} -body {
    model_figures [model::degen [model_case_figures model_degen]] {
        gain_model_0 16.44554 err_pct_0 2.784653 gain_model_1 3.180035 err_pct_1 3.635307 err_pct 3.635307
    }
} -result ok

case model-degen-no-rpi {a side without its rpi} -body {
    model_try {model::degen [dict remove [model_case_figures model_degen] rpi_b_1]}
} -result {the deck printed no rpi_b_1}

case model-degen-no-stage {a log without a simulated gain} -body {
    model_try {model::degen [dict remove [model_case_figures model_degen] gain_sim_0 gain_sim_1]}
} -result {the deck printed no gain_sim_ figures}

# EMITTER FOLLOWER
# gain 0: 40.4m * (1k || 100k) / (1 + 1k / 2500 + 40) = 40 / 41.4 = 0.96618, |0.96618 - 0.95| / 0.95 = 1.7035 %
# gain 1: 40.4m * (100 || 100k) = 4.0360, 4.0360 / 5.4360 = 0.74246, |0.74246 - 0.75| / 0.75 = 1.0059 %
# rout 0: 1 / (40.4m / 1.4 + 10u + 20u) = 34.617, |34.617 - 36| / 36 = 3.8403 %
# rout 1: 1 / (40.4m / 5 + 10u + 20u) = 123.30, |123.30 - 120| / 120 = 2.7538 %
case model-follower-log {gain over two loads and output resistance over two sources} -body {
    model_figures [model::follower [model_case_figures model_follower]] {
        gain_model_0 0.9661836 gain_err_pct_0 1.703534 gain_model_1 0.7424560 gain_err_pct_1 1.005869
        gain_err_pct 1.703534 rout_model_0 34.61748 rout_err_pct_0 3.840342
        rout_model_1 123.3046 rout_err_pct_1 2.753802 rout_err_pct 3.840342
    }
} -result ok

case model-follower-no-bias {an output resistance point without the bias source} -body {
    model_try {model::follower [dict remove [model_case_figures model_follower] rout_bias_1]}
} -result {the deck printed no rout_bias_1}

case model-follower-no-rout {a log without output resistance points} -body {
    set figures [model_case_figures model_follower]
    model_try {model::follower [dict remove $figures rout_sim_0 rout_sim_1]}
} -result {the deck printed no rout_sim_ figures}

# COMMON BASE
# 0: 1 / (50u - 0.2u + 40.02m * (1 + 1k / 5M) / (1 + 1k / 50k)) = 25.450 against 26, 2.1159 %; without rmu 25.455, 2.0969 %
# 1: 1 / (50u + 50n + 40.02m * 0.95 / 21) = 537.50 against 540, 0.4637 %; without rmu 1 / (50u + 40.02m / 21) = 511.32, 5.3107 %
case model-cb-log {input resistance with and without rmu at two loads} -body {
    model_figures [model::cb [model_case_figures model_cb]] {
        rin_model_0 25.44986 rin_err_pct_0 2.115909 rin_chapter_0 25.45482 rin_chapter_err_pct_0 2.096855
        rin_model_1 537.4961 rin_err_pct_1 0.4636828 rin_chapter_1 511.3221 rin_chapter_err_pct_1 5.310716
        rin_err_pct 2.115909 rin_chapter_err_pct 5.310716
    }
} -result ok

case model-cb-no-rmu {a point without rmu} -body {
    model_try {model::cb [dict remove [model_case_figures model_cb] rmu_1]}
} -result {the deck printed no rmu_1}

# CASCODE
# With gmu = -1 / rmu2, Rout = (g1 + gpi + gm + go2 + gmu) / (go2 (g1 + gpi) - gm gmu).
# 0: rmu2 1G gives 27.840M against 27M, 3.1121 %; the chapter's
#    50k * (1 + 40m * (20k || 50k)) + 20k || 50k = 28.636M, 6.0582 %;
#    ceiling 50k * 801 + 20k = 40.07M, 27 / 40.07 = 0.67382
# 1: rmu2 -200M gives 49.963M against 35M, 42.751 %; the chapter's
#    50k * (1 + 40m * (20k || 10M)) + 20k || 10M = 39.990M, 14.257 %;
#    35 / 40.07 = 0.87347
case model-cascode-log {output resistance at two lower ro, with and without rmu2} -body {
    model_figures [model::cascode [model_case_figures model_cascode]] {
        rout_model_0 27.84028e6 rout_err_pct_0 3.112137 rout_chapter_0 28.63571e6 rout_chapter_err_pct_0 6.058201
        ceiling_0 40.07e6 to_ceiling_0 0.6738208
        rout_model_1 49.96272e6 rout_err_pct_1 42.75064 rout_chapter_1 39.99012e6 rout_chapter_err_pct_1 14.25749
        ceiling_1 40.07e6 to_ceiling_1 0.8734714
        rout_err_pct 42.75064 rout_chapter_err_pct 14.25749
    }
} -result ok

case model-cascode-no-rmu2 {a point without rmu2} -body {
    model_try {model::cascode [dict remove [model_case_figures model_cascode] rmu2_0]}
} -result {the deck printed no rmu2_0}

case model-cascode-no-ro1 {a point without the lower device's ro} -body {
    model_try {model::cascode [dict remove [model_case_figures model_cascode] ro1_1]}
} -result {the deck printed no ro1_1}

# SCRIPT
case model-script-bench-unknown {a bench the script does not judge} -body {
    model_script [file join $tests cases] nosuch
} -match glob -result {1 {model.tcl: usage: tclsh benches/model.tcl degen|follower|cb|cascode|headroom*}}

case model-script-bench-none {no bench named} -body {
    model_script [file join $tests cases]
} -match glob -result {1 {model.tcl: usage: *}}

case model-script-no-dir {SIGNOFF_DIR not set} -body {
    model_script "" degen
} -match glob -result {1 {model.tcl: SIGNOFF_DIR is not set*}}

case model-script-no-log {a run folder without run.log} -body {
    model_script [file join $tests cases] degen
} -match glob -result {1 {model.tcl: no deck log *run.log*}}

case model-script-degen {the degen log as a run's run.log} -body {
    set dir [file join [baglet::build_dir] tests model_run]
    file mkdir $dir
    file copy -force [file join $tests cases model_degen.txt] [file join $dir run.log]
    model_script $dir degen
} -result [list 0 [join {
    {gain_model_0 = 16.4455} {err_pct_0 = 2.78465}
    {gain_model_1 = 3.18003} {err_pct_1 = 3.63531} {err_pct = 3.63531}
} \n]]

# gm 1 pS, RS 1k, r_pi 1k, ro 1k: the Norton transconductance is
# (1e-12 - 1k * 1m * 1m) / (1 + 1k * 2m) = -3.333e-4 S, the emitter sees
# 1k || 1k = 500 Ohm, and the output conductance is 1m / (1 + 500 * 1m)
# = 6.667e-4 S, so the gain is 3.333e-4 / (1 / 15k + 6.667e-4) = 0.4545,
# in phase with the input.
case models-degen-feedforward {degenerated gain when the feedforward outweighs gm} -body {
    model_near [baglet::degenerated_gain -gm 1e-12 -rd 15e3 -rs 1e3 -rpi 1e3 -ro 1e3] 0.4545
} -result ok
