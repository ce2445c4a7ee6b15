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

case qin-built-units {qin has two Nx 2 units a side and one dummy at each end} -body {
    built_units qin npn13g2
} -result {active 4 dummy 2 nets {ca 2 cb 2}}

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

case tail-built-units {tail has four output units, one reference unit and one dummy at each end} -body {
    built_units tail sg13_hv_nmos
} -result {active 5 dummy 2 nets {out 4 ref 1}}

case tos-built-units {tos has 33 units and ten switches, and one dummy at each end} -body {
    dict remove [built_units tos sg13_hv_nmos] nets
} -result {active 43 dummy 2}

case tos-netlist-typed {cells/tos.spice is what cells/tos.tcl types out} -body {
    set typed [exec tclsh [file join $::root cells tos.tcl]]
    set channel [open [file join $::root cells tos.spice]]
    set committed [string trimright [read $channel] \n]
    close $channel
    expr {$typed eq $committed}
} -result 1
