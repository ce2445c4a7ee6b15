# NETLIST READING
case devices-file-missing {a netlist that is not there} -body {
    rejects {baglet::parse_devices [file join $tests cases no_such.spice]}
} -match glob -result {*devices: no netlist*}

case devices-line-garbled {a line that is no device} -body {
    rejects {baglet::parse_devices [file join $tests cases garbled.spice]}
} -match glob -result {*unexpected line*}

case devices-cut-short {a netlist that stops inside its subcircuit} -body {
    rejects {baglet::parse_devices [file join $tests cases cut_short.spice]}
} -match glob -result {*ends inside a .subckt*}

case devices-count {actives, dummies and collector nets from a known netlist} -body {
    baglet::unit_count [baglet::parse_devices [file join $tests cases pair.spice]] npn13g2
} -result {active 3 dummy 1 nets {ca 2 cb 1}}

case devices-cell-missing {extraction of a cell that is not in the session} -body {
    rejects {baglet::devices nosuchcell}
} -match glob -result {*no cell "nosuchcell"*}
