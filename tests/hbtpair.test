# ARGUMENTS
case hbtpair-nx-low {-nx just below its range} -body {
    rejects {baglet::hbtpair q1 -nx 0 -pattern ABBA -dummies 1}
} -match glob -result {*-nx must lie in 1..10, got 0*}

case hbtpair-nx-high {-nx just above its range} -body {
    rejects {baglet::hbtpair q1 -nx 11 -pattern ABBA -dummies 1}
} -match glob -result {*-nx must lie in 1..10, got 11*}

case hbtpair-nx-garbled {-nx not an integer} -body {
    rejects {baglet::hbtpair q1 -nx 2.5 -pattern ABBA -dummies 1}
} -match glob -result {*-nx must be an integer, got "2.5"*}

case hbtpair-nx-missing {-nx not given} -body {
    rejects {baglet::hbtpair q1 -pattern ABBA -dummies 1}
} -match glob -result {*option -nx is required*}

case hbtpair-value-missing {an option without its value} -body {
    rejects {baglet::hbtpair q1 -pattern ABBA -nx}
} -match glob -result {*option -nx has no value*}

case hbtpair-option-unknown {an option the command does not take} -body {
    rejects {baglet::hbtpair q1 -nx 2 -pattern ABBA -dumies 1}
} -match glob -result {*unknown option "-dumies"*}

case hbtpair-pattern-letter {a pattern with a letter other than A and B} -body {
    rejects {baglet::hbtpair q1 -nx 2 -pattern ABCA -dummies 1}
} -match glob -result {*-pattern must be a string of the letters A and B, got "ABCA"*}

case hbtpair-pattern-one-more-a {one more A than B} -body {
    rejects {baglet::hbtpair q1 -nx 2 -pattern ABBAA -dummies 1}
} -match glob -result {*-pattern ABBAA is unbalanced (3 A against 2 B)*}

case hbtpair-pattern-one-more-b {one more B than A} -body {
    rejects {baglet::hbtpair q1 -nx 2 -pattern ABBAB -dummies 1}
} -match glob -result {*-pattern ABBAB is unbalanced (2 A against 3 B)*}

case hbtpair-pattern-empty {an empty pattern} -body {
    rejects {baglet::hbtpair q1 -nx 2 -pattern {} -dummies 1}
} -match glob -result {*-pattern must be a string of the letters A and B, got ""*}

case hbtpair-dummies-low {-dummies just below its range} -body {
    rejects {baglet::hbtpair q1 -nx 2 -pattern ABBA -dummies -1}
} -match glob -result {*-dummies must lie in 0..4, got -1*}

case hbtpair-dummies-high {-dummies just above its range} -body {
    rejects {baglet::hbtpair q1 -nx 2 -pattern ABBA -dummies 5}
} -match glob -result {*-dummies must lie in 0..4, got 5*}

case hbtpair-name-bad {a cell name that is not an identifier} -body {
    rejects {baglet::hbtpair 1q -nx 2 -pattern ABBA -dummies 1}
} -match glob -result {*cell name "1q" must start with a letter*}

case kit-nokit {every command refuses a kit other than ihp-sg13g2 and draws nothing} -body {
    run_magic nokit {
        package require baglet
        foreach command {
            {baglet::hbtpair q1 -nx 2 -pattern ABBA -dummies 1}
            {baglet::respair r1 -dev rppd -segments 4 -pattern ABBA}
            {baglet::mirror m1 -dev sg13_hv_nmos -ratio 1:4 -dummies 1}
            {baglet::trimdac t1 -bits 5 -dev sg13_hv_nmos}
            {baglet::ring q1 -kind ptap}
        } {
            if {[catch $command message]} {
                puts "REJECTED $message"
            } else {
                puts "ACCEPTED $command"
            }
        }
        puts "CELLS [lsort [cellname list allcells]]"
    } [file join $tests cases nokit.tech]
} -match glob -result {0 {*REJECTED baglet: hbtpair: the loaded kit is nokit, and baglet draws only on ihp-sg13g2
REJECTED baglet: respair: the loaded kit is nokit, and baglet draws only on ihp-sg13g2
REJECTED baglet: mirror: the loaded kit is nokit, and baglet draws only on ihp-sg13g2
REJECTED baglet: trimdac: the loaded kit is nokit, and baglet draws only on ihp-sg13g2
REJECTED baglet: ring: the loaded kit is nokit, and baglet draws only on ihp-sg13g2
CELLS (UNNAMED)*}}

# THE FORM ENGINEERS TYPE
case hbtpair-abba-builds {two Nx 2 units a side and a dummy at each end, counted from the layout} -body {
    baglet::hbtpair qab -nx 2 -pattern ABBA -dummies 1
    baglet::ring qab -kind ptap
    baglet::unit_count [baglet::devices qab] npn13g2
} -result {active 4 dummy 2 nets {ca 2 cb 2}}

case hbtpair-name-taken {a cell that already exists} -body {
    rejects {baglet::hbtpair qab -nx 2 -pattern ABBA -dummies 1}
} -match glob -result {*cell qab already exists in this session*}
