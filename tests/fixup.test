# GDS FIX-UP
proc fixup {source target} {
    set script [file join $::root rules fixup.py]
    set status [catch {exec $::env(BAGLET_PYTHON) $script $source $target 2>@1} output]
    return [list $status $output]
}

case fixup-input-missing {an input layout that is not there} -body {
    fixup [file join $tests cases no_such.gds] [file join [baglet::build_dir] tests no_such.gds]
} -match glob -result {1 {*no input layout*}}

case fixup-input-garbled {an input that is no GDS} -body {
    fixup [file join $tests cases not_a_layout.txt] [file join [baglet::build_dir] tests garbled.gds]
} -match glob -result {1 {*cannot read*}}

case fixup-rl {every rppd body of rl gets EXTBlock} -body {
    fixup [file join $::root build magic rl.gds] [file join [baglet::build_dir] tests rl.gds]
} -match glob -result {0 {*EXTBlock added over 10 rppd bodies*}}

case fixup-no-resistor {a layout with no rppd passes through with none added} -body {
    fixup [file join $::root build magic qin.gds] [file join [baglet::build_dir] tests qin.gds]
} -match glob -result {0 {*EXTBlock added over 0 rppd bodies*}}

case write-cell-missing {writing a cell that is not in the session} -body {
    rejects {baglet::write nosuchcell}
} -match glob -result {*no cell "nosuchcell" in this session*}
