# ARGUMENTS
case ring-kind-unknown {a ring kind other than ptap} -body {
    baglet::hbtpair qring -nx 1 -pattern AB -dummies 0
    rejects {baglet::ring qring -kind ntap}
} -match glob -result {*ring: unknown -kind "ntap"*}

case ring-kind-missing {-kind not given} -body {
    rejects {baglet::ring qring}
} -match glob -result {*option -kind is required*}

case ring-cell-missing {a cell that is not in the session} -body {
    rejects {baglet::ring nosuchcell -kind ptap}
} -match glob -result {*no cell "nosuchcell" in this session*}

case ring-no-vss {a cell with no vss label to tie to} -body {
    cellname create bare
    load bare
    baglet::rect m1 0 0 2 2
    rejects {baglet::ring bare -kind ptap}
} -match glob -result {*cell bare has no vss label*}

case ring-no-dummies {a ring around a pair with no dummies leaves both sides apart} -body {
    baglet::ring qring -kind ptap
    baglet::unit_count [baglet::devices qring] npn13g2
} -result {active 2 dummy 0 nets {ca 1 cb 1}}
