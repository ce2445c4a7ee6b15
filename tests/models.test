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
    cascode cascode_rout {-gm2 580e-6 -ro2 216e3 -ro1 216e3 -rpi2 100e3} {-gm2 -ro2 -ro1}
    ceiling cascode_ceiling {-gm2 580e-6 -ro2 216e3 -rpi2 100e3} {-gm2 -ro2 -rpi2}
    headroom headroom_bound {-gm 1e-3 -id 1e-4 -vdd 1.8 -vmin 0.87} {-gm -id -vdd}
}
set model_ranges {
    degen {{-gm finite} {-rd finite} {-rs zero} {-rpi infinite} {-ro infinite}}
    fgain {{-gm finite} {-rpi infinite} {-rl infinite} {-rs zero} {-ro infinite}}
    frout {{-gm finite} {-rpi infinite} {-rs zero} {-ro infinite}}
    cb {{-gm finite} {-ro infinite} {-rl zero} {-rpi infinite} {-rmu signed}}
    cascode {{-gm2 finite} {-ro2 finite} {-ro1 infinite} {-rpi2 infinite}}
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
                set accepted {inside 1e-12 inside-negative -1e8 inside-inf Inf inside-minus-inf -Inf}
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
