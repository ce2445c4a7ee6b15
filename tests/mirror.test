# ARGUMENTS
case mirror-dev-unknown {a device other than sg13_hv_nmos} -body {
    rejects {baglet::mirror m1 -dev sg13_lv_nmos -ratio 1:4}
} -match glob -result {*mirror: unknown -dev "sg13_lv_nmos" (only sg13_hv_nmos)*}

case mirror-ratio-missing {-ratio not given} -body {
    rejects {baglet::mirror m1 -dev sg13_hv_nmos}
} -match glob -result {*option -ratio is required*}

case mirror-ratio-garbled {a ratio that is not two counts} -body {
    rejects {baglet::mirror m1 -dev sg13_hv_nmos -ratio 1-4}
} -match glob -result {*-ratio must be two counts such as 1:4, got "1-4"*}

case mirror-ratio-no-reference {a ratio with no reference unit} -body {
    rejects {baglet::mirror m1 -dev sg13_hv_nmos -ratio 0:4}
} -match glob -result {*-ratio reference must lie in 1..16, got 0*}

case mirror-ratio-outputs-over {one output unit over the limit} -body {
    rejects {baglet::mirror m1 -dev sg13_hv_nmos -ratio 1:33}
} -match glob -result {*-ratio output must lie in 1..32, got 33*}

case mirror-dummies-high {-dummies just above its range} -body {
    rejects {baglet::mirror m1 -dev sg13_hv_nmos -ratio 1:4 -dummies 5}
} -match glob -result {*-dummies must lie in 0..4, got 5*}

case mirror-length-short {-l just below the kit's 0.45 um} -body {
    rejects {baglet::mirror m1 -dev sg13_hv_nmos -ratio 1:4 -l 0.44}
} -match glob -result {*-l must lie in 0.45..20, got 0.44*}

case mirror-width-off-grid {-w off the 0.01 um grid} -body {
    rejects {baglet::mirror m1 -dev sg13_hv_nmos -ratio 1:4 -w 20.005}
} -match glob -result {*-w must be a multiple of 0.01 um, got 20.005*}

# PATTERN
case mirror-pattern-1-4 {one reference unit in the middle of four outputs} -body {
    baglet::mirror_pattern 1 4
} -result {O O R O O}

case mirror-pattern-2-4 {two reference units placed symmetrically} -body {
    baglet::mirror_pattern 2 4
} -result {O R O O R O}

case mirror-pattern-4-2 {more reference units than outputs} -body {
    baglet::mirror_pattern 4 2
} -result {R R O O R R}

case mirror-pattern-4-2-spread {more reference units than outputs, spread evenly and both kinds symmetric} -body {
    baglet::mirror_pattern 4 2
} -result {R O R R O R}

# DRAWN CELL
case mirror-builds {a small mirror with two dummies a side, counted from the layout} -body {
    baglet::mirror msmall -dev sg13_hv_nmos -ratio 2:4 -dummies 2 -w 2 -l 1
    baglet::ring msmall -kind ptap
    baglet::unit_count [baglet::devices msmall] sg13_hv_nmos
} -result {active 6 dummy 4 nets {out 4 ref 2}}

case mirror-name-taken {a mirror named like an existing cell} -body {
    rejects {baglet::mirror msmall -dev sg13_hv_nmos -ratio 1:4}
} -match glob -result {*cell msmall already exists in this session*}
