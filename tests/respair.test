# ARGUMENTS
case respair-dev-unknown {a resistor other than rppd} -body {
    rejects {baglet::respair r1 -dev rsil -segments 4 -pattern ABBA}
} -match glob -result {*respair: unknown -dev "rsil" (only rppd)*}

case respair-dev-missing {-dev not given} -body {
    rejects {baglet::respair r1 -segments 4 -pattern ABBA}
} -match glob -result {*option -dev is required*}

case respair-segments-one-short {-segments one below the pattern length} -body {
    rejects {baglet::respair r1 -dev rppd -segments 7 -pattern ABBAABBA}
} -match glob -result {*-segments 7 disagrees with -pattern ABBAABBA, which has 8 letters*}

case respair-segments-one-over {-segments one above the pattern length} -body {
    rejects {baglet::respair r1 -dev rppd -segments 9 -pattern ABBAABBA}
} -match glob -result {*-segments 9 disagrees with -pattern ABBAABBA, which has 8 letters*}

case respair-segments-garbled {-segments not an integer} -body {
    rejects {baglet::respair r1 -dev rppd -segments eight -pattern ABBAABBA}
} -match glob -result {*-segments must be an integer, got "eight"*}

case respair-pattern-one-more-a {one more A than B} -body {
    rejects {baglet::respair r1 -dev rppd -segments 9 -pattern ABBAABBAA}
} -match glob -result {*-pattern ABBAABBAA is unbalanced (5 A against 4 B)*}

case respair-pattern-letter {a pattern letter other than A and B} -body {
    rejects {baglet::respair r1 -dev rppd -segments 4 -pattern ABBX}
} -match glob -result {*-pattern must be a string of the letters A and B, got "ABBX"*}

case respair-width-narrow {-w just below the kit's 0.5 um} -body {
    rejects {baglet::respair r1 -dev rppd -segments 4 -pattern ABBA -w 0.49}
} -match glob -result {*-w must lie in 0.5..20, got 0.49*}

case respair-length-garbled {-l not a number} -body {
    rejects {baglet::respair r1 -dev rppd -segments 4 -pattern ABBA -l long}
} -match glob -result {*-l must be a number, got "long"*}

case respair-value-missing {an option without its value} -body {
    rejects {baglet::respair r1 -dev rppd -pattern ABBA -segments}
} -match glob -result {*option -segments has no value*}

# SERIES CHAINS
case chain-known {a side of four segments in series, read from a known netlist} -body {
    set devices [baglet::parse_devices [file join $tests cases chain.spice]]
    list [baglet::chain $devices rppd a1 a2] [baglet::chain $devices rppd b1 b2]
} -result {4 1}

case chain-branch {a net that two segments leave} -body {
    set devices [baglet::parse_devices [file join $tests cases chain.spice]]
    rejects {baglet::chain $devices rppd c1 c2}
} -match glob -result {*chain: 2 rppd devices leave net c1*}

case chain-open {a side that stops short of its far port} -body {
    set devices [baglet::parse_devices [file join $tests cases chain.spice]]
    rejects {baglet::chain $devices rppd d1 d2}
} -match glob -result {*chain: 0 rppd devices leave net dx*}
