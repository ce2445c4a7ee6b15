# HYBRID-PI MODELS
# Single-stage figures from the small-signal parameters of one device (gm in
# S, r_pi and ro in Ohm) and the resistances around it. An r_pi or ro of Inf
# stands for a device without base current or output conductance, which is
# how the amplifier chapter writes its MOS hand calculations. Every procedure
# returns a magnitude and works in conductances, so Inf never meets zero.

# A parameter that must be positive, and may be Inf where the device allows it.
proc baglet::positive {command key value {infinite no}} {
    if {![string is double -strict $value] || $value != $value} {
        fail "$command: $key must be a number, got \"$value\""
    }
    if {$value <= 0} {
        fail "$command: $key must be above 0, got $value"
    }
    if {!$infinite && $value == Inf} {
        fail "$command: $key must be finite"
    }
    return [expr {double($value)}]
}

# A resistance or voltage that may be zero but never negative or infinite.
proc baglet::nonnegative {command key value} {
    if {![string is double -strict $value] || $value != $value} {
        fail "$command: $key must be a number, got \"$value\""
    }
    if {$value < 0} {
        fail "$command: $key must be 0 or more, got $value"
    }
    if {$value == Inf} {
        fail "$command: $key must be finite"
    }
    return [expr {double($value)}]
}

# A resistance of either sign, or Inf, but never zero.
proc baglet::signed {command key value} {
    if {![string is double -strict $value] || $value != $value} {
        fail "$command: $key must be a number, got \"$value\""
    }
    if {$value == 0} {
        fail "$command: $key must not be 0"
    }
    return [expr {double($value)}]
}

proc baglet::conductance {resistance} {
    return [expr {1.0 / $resistance}]
}

# DEGENERATED GAIN
# |vout / vin| of a common-emitter stage with RS in the emitter and RD in the
# collector: the Norton current gm / (1 + gm RS) of the chapter, with r_pi and
# ro kept, into RD beside the degenerated output resistance. With r_pi and ro
# infinite it is gm RD / (1 + gm RS). When gm is so small that the current
# fed through r_pi and ro outweighs it, the output turns in phase with the
# input, and the magnitude is still returned.
proc baglet::degenerated_gain {args} {
    set command degenerated_gain
    set settings [options $command {-gm {} -rd {} -rs 0 -rpi Inf -ro Inf} $args]
    set gm [positive $command -gm [dict get $settings -gm]]
    set rd [positive $command -rd [dict get $settings -rd]]
    set rs [nonnegative $command -rs [dict get $settings -rs]]
    set gpi [conductance [positive $command -rpi [dict get $settings -rpi] yes]]
    set go [conductance [positive $command -ro [dict get $settings -ro] yes]]

    set transconductance [expr {($gm - $rs * $gpi * $go) / (1.0 + ($gm + $gpi + $go) * $rs)}]
    set emitter [expr {$rs / (1.0 + $rs * $gpi)}]
    set output [expr {$go / (1.0 + $gm * $emitter + $go * $emitter)}]
    return [expr {abs($transconductance) / (1.0 / $rd + $output)}]
}

# EMITTER FOLLOWER
# RL is everything from the emitter to ground, the bias source included, and
# RS the resistance that drives the base. The collector is at ground for the
# signal, so ro lies beside RL.
proc baglet::follower_gain {args} {
    set command follower_gain
    set settings [options $command {-gm {} -rpi {} -rl {} -rs 0 -ro Inf} $args]
    set gm [positive $command -gm [dict get $settings -gm]]
    set gpi [conductance [positive $command -rpi [dict get $settings -rpi] yes]]
    set rl [positive $command -rl [dict get $settings -rl] yes]
    set rs [nonnegative $command -rs [dict get $settings -rs]]
    set go [conductance [positive $command -ro [dict get $settings -ro] yes]]

    set forward [expr {$gm + $gpi}]
    return [expr {$forward / ((1.0 + $rs * $gpi) * ([conductance $rl] + $go) + $forward)}]
}

# Output resistance at the emitter without the load: 1/gm plus RS over
# beta + 1, beside ro.
proc baglet::follower_rout {args} {
    set command follower_rout
    set settings [options $command {-gm {} -rpi {} -rs 0 -ro Inf} $args]
    set gm [positive $command -gm [dict get $settings -gm]]
    set gpi [conductance [positive $command -rpi [dict get $settings -rpi] yes]]
    set rs [nonnegative $command -rs [dict get $settings -rs]]
    set go [conductance [positive $command -ro [dict get $settings -ro] yes]]

    return [expr {1.0 / (($gm + $gpi) / (1.0 + $rs * $gpi) + $go)}]
}

# COMMON BASE
# Resistance into the emitter with the base at ground and RL on the
# collector, (RL + ro) / (1 + gm ro) beside r_pi, which rises with RL toward
# r_pi. r_mu carries the base current's share of the collector voltage. It
# is negative when self-heating raises the base current with the collector
# voltage, and with RL in megaohms it moves the result by tens of percent.
proc baglet::common_base_rin {args} {
    set command common_base_rin
    set settings [options $command {-gm {} -ro {} -rl {} -rpi Inf -rmu Inf} $args]
    set gm [positive $command -gm [dict get $settings -gm]]
    set go [conductance [positive $command -ro [dict get $settings -ro] yes]]
    set rl [nonnegative $command -rl [dict get $settings -rl]]
    set gpi [conductance [positive $command -rpi [dict get $settings -rpi] yes]]
    set gmu [conductance [signed $command -rmu [dict get $settings -rmu]]]

    set inward [expr {$gpi - $gmu + ($gm + $go) * (1.0 + $rl * $gmu) / (1.0 + $rl * $go)}]
    if {$inward <= 0} {
        fail "$command: no positive input resistance, the emitter conductance is [format %.4g $inward] S"
    }
    return [expr {1.0 / $inward}]
}

# CASCODE
# Resistance into the collector of the upper device, whose emitter sees ro1
# of the lower one: ro2 (1 + gm2 (r_pi2 || ro1)) + (r_pi2 || ro1). The
# ceiling (beta2 + 1) ro2 + r_pi2 is reached as ro1 grows. r_mu2 is the base
# current's share of the collector voltage, as in common_base_rin. When
# self-heating makes it negative, the base current rises with Vce, returns
# through the emitter node and lifts both the resistance and the ceiling, at
# 100 uA by a factor of about two.
proc baglet::cascode_terms {command gm ro2 go1 gpi rmu} {
    set go2 [conductance $ro2]
    set gmu [conductance $rmu]
    set across [expr {$gpi + $go1}]
    set numerator [expr {$across + $gm + $go2 - $gmu}]
    set denominator [expr {$go2 * $across + $gm * $gmu}]
    if {$numerator <= 0 || $denominator <= 0} {
        fail "$command: no finite positive output resistance with -rmu2 $rmu"
    }
    return [expr {$numerator / $denominator}]
}

proc baglet::cascode_rout {args} {
    set command cascode_rout
    set settings [options $command {-gm2 {} -ro2 {} -ro1 {} -rpi2 Inf -rmu2 Inf} $args]
    set gm [positive $command -gm2 [dict get $settings -gm2]]
    set ro2 [positive $command -ro2 [dict get $settings -ro2]]
    set go1 [conductance [positive $command -ro1 [dict get $settings -ro1] yes]]
    set gpi [conductance [positive $command -rpi2 [dict get $settings -rpi2] yes]]
    set rmu [signed $command -rmu2 [dict get $settings -rmu2]]
    return [cascode_terms $command $gm $ro2 $go1 $gpi $rmu]
}

proc baglet::cascode_ceiling {args} {
    set command cascode_ceiling
    set settings [options $command {-gm2 {} -ro2 {} -rpi2 {}} $args]
    set gm [positive $command -gm2 [dict get $settings -gm2]]
    set ro2 [positive $command -ro2 [dict get $settings -ro2]]
    set gpi [conductance [positive $command -rpi2 [dict get $settings -rpi2]]]
    return [cascode_terms $command $gm $ro2 0.0 $gpi Inf]
}

# HEADROOM BOUND
# The largest gain of a resistive load at this bias, (gm / ID) (VDD - Vmin):
# RD may drop no more than VDD less the lowest drain voltage that keeps the
# device in saturation. Vmin defaults to 2 ID / gm, the overdrive of the
# square law, which gives the chapter's 2 (VDD - Vov) / Vov.
proc baglet::headroom_bound {args} {
    set command headroom_bound
    set settings [options $command {-gm {} -id {} -vdd {} -vmin square} $args]
    set gm [positive $command -gm [dict get $settings -gm]]
    set id [positive $command -id [dict get $settings -id]]
    set vdd [positive $command -vdd [dict get $settings -vdd]]
    set vmin [dict get $settings -vmin]
    if {$vmin eq "square"} {
        set vmin [expr {2.0 * $id / $gm}]
    } else {
        set vmin [nonnegative $command -vmin $vmin]
    }
    if {$vmin >= $vdd} {
        fail "$command: no headroom, -vmin [format %.4g $vmin] V is not below -vdd [format %.4g $vdd] V"
    }
    return [expr {$gm / $id * ($vdd - $vmin)}]
}
