# BUILT CELLS
# Each built GDS is read into a fresh Magic and its units counted from the
# extracted shapes.
proc built_units {cell model} {
    set gds [file join $::root build gds $cell.gds]
    lassign [run_magic ${cell}_units [string map [list @GDS@ $gds @CELL@ $cell @MODEL@ $model] {
        package require baglet
        gds readonly true
        gds read @GDS@
        puts "UNITS [baglet::unit_count [baglet::devices @CELL@] @MODEL@]"
    }]] status output
    if {$status || ![regexp -line {^UNITS (.*)$} $output -> units]} {
        return "no count: $output"
    }
    return $units
}

case qin-built-units {qin has four Nx 2 units a side and one dummy at each end} -body {
    built_units qin npn13g2
} -result {active 8 dummy 2 nets {ca 4 cb 4}}

case rl-built-units {rl has eight rppd segments and one dummy at each end} -body {
    built_units rl rppd
} -match glob -result {active 8 dummy 2 *}

case rl-built-chains {each side of rl is four segments in series between its ports} -body {
    set gds [file join $::root build gds rl.gds]
    lassign [run_magic rl_chains [string map [list @GDS@ $gds] {
        package require baglet
        gds readonly true
        gds read @GDS@
        set devices [baglet::devices rl]
        puts "CHAINS [baglet::chain $devices rppd a1 a2] [baglet::chain $devices rppd b1 b2]"
    }]] status output
    regexp -line {^CHAINS .*$} $output line
    list $status $line
} -result {0 {CHAINS 4 4}}

case qin-abba-built-units {the typed ABBA form has two Nx 2 units a side and one dummy at each end} -body {
    built_units qin_abba npn13g2
} -result {active 4 dummy 2 nets {ca 2 cb 2}}
