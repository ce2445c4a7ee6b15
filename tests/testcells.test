# ARGUMENTS
case npn-nx-low {-nx just below its range} -body {
    rejects {baglet::npn t1 -nx 0}
} -match glob -result {*npn: -nx must lie in 1..10, got 0*}

case npn-nx-high {-nx just above its range} -body {
    rejects {baglet::npn t1 -nx 11}
} -match glob -result {*npn: -nx must lie in 1..10, got 11*}

case npn-nx-missing {-nx not given} -body {
    rejects {baglet::npn t1}
} -match glob -result {*npn: option -nx is required*}

case npn-dummies {a test cell takes no -dummies} -body {
    rejects {baglet::npn t1 -nx 1 -dummies 1}
} -match glob -result {*npn: unknown option "-dummies" (expected one of -nx)*}

case cascode-nx-low {-nx just below its range} -body {
    rejects {baglet::cascode t1 -nx 0}
} -match glob -result {*cascode: -nx must lie in 1..10, got 0*}

case cascode-nx-high {-nx just above its range} -body {
    rejects {baglet::cascode t1 -nx 11}
} -match glob -result {*cascode: -nx must lie in 1..10, got 11*}

case cascode-nx-missing {-nx not given} -body {
    rejects {baglet::cascode t1}
} -match glob -result {*cascode: option -nx is required*}

case mos-dev-unknown {a device other than sg13_hv_nmos} -body {
    rejects {baglet::mos t1 -dev sg13_lv_nmos -w 10 -l 1}
} -match glob -result {*mos: unknown -dev "sg13_lv_nmos" (only sg13_hv_nmos)*}

case mos-dev-missing {-dev not given} -body {
    rejects {baglet::mos t1 -w 10 -l 1}
} -match glob -result {*mos: option -dev is required*}

case mos-width-missing {-w not given} -body {
    rejects {baglet::mos t1 -dev sg13_hv_nmos -l 1}
} -match glob -result {*mos: option -w is required*}

case mos-length-short {-l just below the kit's 0.45 um} -body {
    rejects {baglet::mos t1 -dev sg13_hv_nmos -w 10 -l 0.44}
} -match glob -result {*mos: -l must lie in 0.45..20, got 0.44*}

case mos-width-wide {-w just above its range} -body {
    rejects {baglet::mos t1 -dev sg13_hv_nmos -w 50.01 -l 1}
} -match glob -result {*mos: -w must lie in 0.5..50, got 50.01*}

case testcells-kit-nokit {the test cell commands refuse a kit other than ihp-sg13g2 and draw nothing} -body {
    run_magic testcells_nokit {
        package require baglet
        foreach command {
            {baglet::npn t1 -nx 1}
            {baglet::cascode t2 -nx 1}
            {baglet::mos t3 -dev sg13_hv_nmos -w 10 -l 1}
        } {
            if {[catch $command message]} {
                puts "REJECTED $message"
            } else {
                puts "ACCEPTED $command"
            }
        }
        puts "CELLS [lsort [cellname list allcells]]"
    } [file join $tests cases nokit.tech]
} -match glob -result {0 {*REJECTED baglet: npn: the loaded kit is nokit, and baglet draws only on ihp-sg13g2
REJECTED baglet: cascode: the loaded kit is nokit, and baglet draws only on ihp-sg13g2
REJECTED baglet: mos: the loaded kit is nokit, and baglet draws only on ihp-sg13g2
CELLS (UNNAMED)*}}

# DRAWN IN THE SESSION
case npn-builds {one active unit and no dummy, counted from the layout} -body {
    baglet::npn tnpn -nx 1
    baglet::ring tnpn -kind ptap
    baglet::unit_count [baglet::devices tnpn] npn13g2
} -result {active 1 dummy 0 nets {c 1}}

case npn-name-taken {a cell that already exists} -body {
    rejects {baglet::npn tnpn -nx 1}
} -match glob -result {*npn: cell tnpn already exists in this session*}

case cascode-builds {two active units, collectors on c2 and x} -body {
    baglet::cascode tcascode -nx 1
    baglet::ring tcascode -kind ptap
    baglet::unit_count [baglet::devices tcascode] npn13g2
} -result {active 2 dummy 0 nets {c2 1 x 1}}

case cascode-name-taken {a cell that already exists} -body {
    rejects {baglet::cascode tcascode -nx 1}
} -match glob -result {*cascode: cell tcascode already exists in this session*}

case mos-builds {one active sg13_hv_nmos and no dummy, counted from the layout} -body {
    baglet::mos tmos -dev sg13_hv_nmos -w 2 -l 1
    baglet::ring tmos -kind ptap
    dict remove [baglet::unit_count [baglet::devices tmos] sg13_hv_nmos] nets
} -result {active 1 dummy 0}

case mos-name-taken {a cell that already exists} -body {
    rejects {baglet::mos tmos -dev sg13_hv_nmos -w 2 -l 1}
} -match glob -result {*mos: cell tmos already exists in this session*}

case mos-unit-taken {a cell named like the unit of a new one} -body {
    cellname create tbusy_unit
    rejects {baglet::mos tbusy -dev sg13_hv_nmos -w 2 -l 1}
} -match glob -result {*mos: cell tbusy_unit already exists in this session*}

# BUILT CELLS
# Each built GDS is read into a fresh Magic and its devices listed from
# the extracted shapes. Magic leaves the npn13G2 emitter apart, so it is
# shown as -, and a MOS drain and source are given as a sorted pair.
proc built_terminals {cell} {
    set gds [file join $::root build gds $cell.gds]
    lassign [run_magic ${cell}_terminals [string map [list @GDS@ $gds @CELL@ $cell] {
        package require baglet
        gds readonly true
        gds read @GDS@
        foreach device [baglet::devices @CELL@] {
            lassign $device model terminals
            lassign $terminals first second third fourth
            if {$model eq "npn13g2"} {
                set terminals [list $first $second - $fourth]
            } elseif {[string match sg13_*mos $model]} {
                set terminals [list [lsort [list $first $third]] $second $fourth]
            }
            puts "DEVICE $model $terminals"
        }
    }]] status output
    set devices [lmap line [regexp -all -inline -line {^DEVICE .*$} $output] {
        lrange $line 1 end
    }]
    if {$status || ![llength $devices]} {
        return "no devices: $output"
    }
    return [lsort $devices]
}

case follower-built-devices {follower has one npn13G2 on c, b and vss} -body {
    built_terminals follower
} -result {{npn13g2 c b - vss}}

case cascode-built-devices {cascode has the upper npn13G2 on c2 and b2, the lower on x and b1} -body {
    built_terminals cascode
} -result {{npn13g2 c2 b2 - vss} {npn13g2 x b1 - vss}}

case nmos10-built-devices {nmos10 has one sg13_hv_nmos on d, g, s and vss} -body {
    built_terminals nmos10
} -result {{sg13_hv_nmos {d s} g vss}}

case testcells-built-units {no built test cell has a dummy} -body {
    list [built_units follower npn13g2] [built_units cascode npn13g2] \
        [dict remove [built_units nmos10 sg13_hv_nmos] nets]
} -result {{active 1 dummy 0 nets {c 1}} {active 2 dummy 0 nets {c2 1 x 1}} {active 1 dummy 0}}
