# LAYOUT CHECK
# Layouts are checked by tcl/check_layout.tcl in a fresh Magic, as in make
# check-layout.
set check_root [file join [baglet::build_dir] tests check]

proc check_dir {name} {
    set dir [file join $::check_root $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# A copy of the built CELL with DAMAGE done by tests/damage.py.
proc damaged {damage cell} {
    set dir [file join $::check_root $damage]
    file mkdir $dir
    set script [file join $::root tests damage.py]
    exec $::env(BAGLET_PYTHON) $script $damage \
        [file join $::root build gds $cell.gds] [file join $dir $cell.gds]
    return $dir
}

# A build script with TEXT in a folder of its own.
proc build_script {name cell text} {
    set dir [check_dir $name]
    set channel [open [file join $dir $cell.tcl] w]
    puts -nonewline $channel $text
    close $channel
    return $dir
}

# Exit status of the check and the lines it printed for the cells.
proc check_layout {cells {gds_dir ""} {layout_dir ""}} {
    set saved $::env(BAGLET_SCRIPT)
    set ::env(BAGLET_SCRIPT) [file join $::root tcl check_layout.tcl]
    set ::env(BAGLET_CELLS) $cells
    set ::env(BAGLET_CHECK_GDS) $gds_dir
    set ::env(BAGLET_CHECK_LAYOUT) $layout_dir
    set command [list magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        [file join $::root tcl batch.tcl]]
    set status [catch {exec {*}$command </dev/null 2>@1} output options]
    set ::env(BAGLET_SCRIPT) $saved
    unset ::env(BAGLET_CELLS) ::env(BAGLET_CHECK_GDS) ::env(BAGLET_CHECK_LAYOUT)

    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^[A-Za-z0-9_]+: (dummies|ring|vss): } $line]
                || [string match "layout check: *" $line]} {
            lappend lines $line
        }
    }
    return [list $status [join $lines \n]]
}

# BUILT CELLS
case check-qin {the built qin passes every check} -body {
    check_layout qin
} -result {0 {qin: dummies: pass, 1 at each end of a row of 6 npn13g2
qin: ring: pass, closed ptap ring (-4.45, -5.33) to (49.05, 4.81) um around all 6 devices
qin: vss: pass, ring, 2 vss labels and 2 dummies on one net
layout check: 1 cells, 0 failed checks}}

case check-all-in-one-session {two cells in one Magic session, each read on its own} -body {
    check_layout {qin rl}
} -match glob -result {0 {qin: dummies: pass, 1 at each end of a row of 6 npn13g2
qin: ring: pass, *around all 6 devices
qin: vss: pass, *
rl: dummies: pass, 1 at each end of a row of 10 rppd
rl: ring: pass, *around all 10 devices
rl: vss: pass, ring, 2 vss labels and 2 dummies on one net
layout check: 2 cells, 0 failed checks}}

# DAMAGED COPIES
case check-no-ring {qin and rl with the ring removed} -body {
    set dir [damaged no-ring qin]
    damaged no-ring rl
    check_layout {qin rl} $dir
} -match glob -result {1 {qin: dummies: pass, *
qin: ring: FAIL, no ptap ring around all 6 devices
qin: vss: FAIL, no closed ptap ring to tie to vss
rl: dummies: pass, *
rl: ring: FAIL, no ptap ring around all 10 devices
rl: vss: FAIL, no closed ptap ring to tie to vss
layout check: 2 cells, 4 failed checks}}

case check-ring-gap {qin and rl with a 2 um gap cut in the top side of the ring} -body {
    set dir [damaged ring-gap qin]
    damaged ring-gap rl
    check_layout {qin rl} $dir
} -match glob -result {1 {qin: dummies: pass, *
qin: ring: FAIL, the ptap ring (-4.45, -5.33) to (49.05, 4.81) um is open, 6 of 6 devices can be reached from outside
qin: vss: FAIL, no closed ptap ring to tie to vss
rl: dummies: pass, *
rl: ring: FAIL, the ptap ring * um is open, 10 of 10 devices can be reached from outside
rl: vss: FAIL, no closed ptap ring to tie to vss
layout check: 2 cells, 4 failed checks}}

case check-no-ring-contacts {qin with the contacts of its ring removed} -body {
    check_layout qin [damaged no-ring-contacts qin]
} -result {1 {qin: dummies: pass, 1 at each end of a row of 6 npn13g2
qin: ring: FAIL, the ptap ring (-4.45, -5.33) to (49.05, 4.81) um has no contacts
qin: vss: FAIL, no closed ptap ring to tie to vss
layout check: 1 cells, 2 failed checks}}

case check-no-tie {qin and rl with the straps between ring and vss rail erased} -body {
    set dir [damaged no-tie qin]
    damaged no-tie rl
    check_layout {qin rl} $dir
} -match glob -result {1 {qin: dummies: pass, *
qin: ring: pass, *
qin: vss: FAIL, the ring is not connected to the vss label at (-3.35, -4.23) um
rl: dummies: pass, *
rl: ring: pass, *
rl: vss: FAIL, the ring is not connected to the vss label at (-2, -7.265) um
layout check: 2 cells, 2 failed checks}}

case check-no-left-dummy {qin and rl with the leftmost dummy unit deleted} -body {
    set dir [damaged no-left-dummy qin]
    damaged no-left-dummy rl
    check_layout {qin rl} $dir
} -match glob -result {1 {qin: dummies: FAIL, 0 at the left end and 1 at the right end of a row of 5 npn13g2, qin.tcl asks for 1
qin: ring: pass, *
qin: vss: pass, ring, 2 vss labels and 1 dummy on one net
rl: dummies: FAIL, 0 at the left end and 1 at the right end of a row of 9 rppd, rl.tcl asks for 1
rl: ring: pass, *
rl: vss: pass, *
layout check: 2 cells, 2 failed checks}}

case check-no-right-dummy {qin with the rightmost dummy unit deleted} -body {
    check_layout qin [damaged no-right-dummy qin]
} -match glob -result {1 {qin: dummies: FAIL, 1 at the left end and 0 at the right end of a row of 5 npn13g2, qin.tcl asks for 1
qin: ring: pass, *
qin: vss: pass, *
layout check: 1 cells, 1 failed checks}}

case check-no-vss-label {qin with its vss labels removed} -body {
    check_layout qin [damaged no-vss-label qin]
} -match glob -result {1 {qin: dummies: FAIL, no vss label
qin: ring: pass, *
qin: vss: FAIL, no vss label
layout check: 1 cells, 2 failed checks}}

# TEST CELLS
case check-test-cells {the built test cells pass every check, with no dummies asked or found} -body {
    check_layout {follower cascode nmos10}
} -result {0 {follower: dummies: pass, none asked and none found among 1 device
follower: ring: pass, closed ptap ring (-4.45, -5.33) to (4.45, 4.81) um around all 1 devices
follower: vss: pass, ring, 2 vss labels and 0 dummies on one net
cascode: dummies: pass, none asked and none found among 2 devices
cascode: ring: pass, closed ptap ring (-4.45, -5.33) to (4.45, 11.92) um around all 2 devices
cascode: vss: pass, ring, 2 vss labels and 0 dummies on one net
nmos10: dummies: pass, none asked and none found among 1 device
nmos10: ring: pass, closed ptap ring (-2.24, -7.395) to (2.24, 6.375) um around all 1 devices
nmos10: vss: pass, ring, 2 vss labels and 0 dummies on one net
layout check: 3 cells, 0 failed checks}}

case check-test-cells-no-tie {the test cells with the straps between ring and vss rail erased} -body {
    set dir [damaged no-tie follower]
    damaged no-tie cascode
    damaged no-tie nmos10
    check_layout {follower cascode nmos10} $dir
} -match glob -result {1 {follower: dummies: pass, *
follower: ring: pass, *
follower: vss: FAIL, the ring is not connected to the vss label at *
cascode: dummies: pass, *
cascode: ring: pass, *
cascode: vss: FAIL, the ring is not connected to the vss label at *
nmos10: dummies: pass, *
nmos10: ring: pass, *
nmos10: vss: FAIL, the ring is not connected to the vss label at *
layout check: 3 cells, 3 failed checks}}

case check-test-cells-no-ring {the test cells with the ring removed} -body {
    set dir [damaged no-ring follower]
    damaged no-ring cascode
    damaged no-ring nmos10
    check_layout {follower cascode nmos10} $dir
} -match glob -result {1 {follower: dummies: pass, *
follower: ring: FAIL, no ptap ring around all 1 devices
follower: vss: FAIL, no closed ptap ring to tie to vss
cascode: dummies: pass, *
cascode: ring: FAIL, no ptap ring around all 2 devices
cascode: vss: FAIL, no closed ptap ring to tie to vss
nmos10: dummies: pass, *
nmos10: ring: FAIL, no ptap ring around all 1 devices
nmos10: vss: FAIL, no closed ptap ring to tie to vss
layout check: 3 cells, 6 failed checks}}

case check-test-cells-no-ring-unit-loop {the test cells with the ring removed, where the follower's own unit loop encloses its one device} -body {
    set dir [damaged no-ring follower]
    damaged no-ring cascode
    damaged no-ring nmos10
    check_layout {follower cascode nmos10} $dir
} -match glob -result {1 {follower: dummies: pass, *
follower: ring: FAIL, the ptap ring (-3.15, -3.13) to (3.15, 3.58) um has no contacts
follower: vss: FAIL, no closed ptap ring to tie to vss
cascode: dummies: pass, *
cascode: ring: FAIL, no ptap ring around all 2 devices
cascode: vss: FAIL, no closed ptap ring to tie to vss
nmos10: dummies: pass, *
nmos10: ring: FAIL, no ptap ring around all 1 devices
nmos10: vss: FAIL, no closed ptap ring to tie to vss
layout check: 3 cells, 6 failed checks}}

# FILES THAT CANNOT BE READ
# MOS CELLS
# tos has its switch block at the right end of the cell, so only its left
# dummy is deleted.
case check-mos-no-ring {tail and tos with the ring removed} -body {
    set dir [damaged no-ring tail]
    damaged no-ring tos
    check_layout {tail tos} $dir
} -match glob -result {1 {tail: dummies: pass, *
tail: ring: FAIL, no ptap ring around all 7 devices
tail: vss: FAIL, no closed ptap ring to tie to vss
tos: dummies: pass, *
tos: ring: FAIL, no ptap ring around all 45 devices
tos: vss: FAIL, no closed ptap ring to tie to vss
layout check: 2 cells, 4 failed checks}}

case check-mos-ring-gap {tail and tos with a gap cut in the top side of the ring} -body {
    set dir [damaged ring-gap tail]
    damaged ring-gap tos
    check_layout {tail tos} $dir
} -match glob -result {1 {tail: dummies: pass, *
tail: ring: FAIL, the ptap ring * um is open, 7 of 7 devices can be reached from outside
tail: vss: FAIL, no closed ptap ring to tie to vss
tos: dummies: pass, *
tos: ring: FAIL, the ptap ring * um is open, 45 of 45 devices can be reached from outside
tos: vss: FAIL, no closed ptap ring to tie to vss
layout check: 2 cells, 4 failed checks}}

case check-mos-no-tie {tail and tos with the straps between ring and vss rail erased} -body {
    set dir [damaged no-tie tail]
    damaged no-tie tos
    check_layout {tail tos} $dir
} -match glob -result {1 {tail: dummies: pass, *
tail: ring: pass, *
tail: vss: FAIL, the ring is not connected to the vss label at *
tos: dummies: pass, *
tos: ring: pass, *
tos: vss: FAIL, the ring is not connected to the vss label at *
layout check: 2 cells, 2 failed checks}}

case check-mos-no-left-dummy {tail and tos with the leftmost dummy unit deleted} -body {
    set dir [damaged no-left-dummy tail]
    damaged no-left-dummy tos
    check_layout {tail tos} $dir
} -match glob -result {1 {tail: dummies: FAIL, 0 at the left end and 1 at the right end of a row of 6 sg13_hv_nmos, tail.tcl asks for 1
tail: ring: pass, *
tail: vss: pass, *
tos: dummies: FAIL, 0 at the left end and 1 at the right end of a row of 34 sg13_hv_nmos, tos.tcl asks for 1
tos: ring: pass, *
tos: vss: pass, *
layout check: 2 cells, 2 failed checks}}

case check-mos-no-right-dummy {tail with the rightmost dummy unit deleted} -body {
    check_layout tail [damaged no-right-dummy tail]
} -match glob -result {1 {tail: dummies: FAIL, 1 at the left end and 0 at the right end of a row of 6 sg13_hv_nmos, tail.tcl asks for 1
tail: ring: pass, *
tail: vss: pass, *
layout check: 1 cells, 1 failed checks}}

case check-gds-missing {a cell with no GDS} -body {
    check_layout qin [check_dir missing]
} -match glob -result {1 {qin: dummies: FAIL, no layout */missing/qin.gds
qin: ring: FAIL, no layout */missing/qin.gds
qin: vss: FAIL, no layout */missing/qin.gds
layout check: 1 cells, 3 failed checks}}

case check-gds-garbled {a text file in place of the GDS} -body {
    set dir [check_dir garbled]
    file copy [file join $tests cases not_a_layout.txt] [file join $dir qin.gds]
    check_layout qin $dir
} -match glob -result {1 {qin: dummies: FAIL, */garbled/qin.gds is not a GDS stream
qin: ring: FAIL, *
qin: vss: FAIL, *
layout check: 1 cells, 3 failed checks}}

case check-gds-cut-short {a GDS cut off after its first 3000 bytes} -body {
    set dir [check_dir cut_short]
    set channel [open [file join $::root build gds qin.gds] rb]
    set data [read $channel 3000]
    close $channel
    set channel [open [file join $dir qin.gds] wb]
    puts -nonewline $channel $data
    close $channel
    check_layout qin $dir
} -match glob -result {1 {qin: dummies: FAIL, */cut_short/qin.gds stops before ENDLIB
qin: ring: FAIL, *
qin: vss: FAIL, *
layout check: 1 cells, 3 failed checks}}

case check-gds-other-cell {a GDS that holds another cell under the name of qin} -body {
    set dir [check_dir other_cell]
    file copy [file join $::root build gds rl.gds] [file join $dir qin.gds]
    check_layout qin $dir
} -match glob -result {1 {qin: dummies: FAIL, */other_cell/qin.gds holds no cell qin
*
layout check: 1 cells, 3 failed checks}}

case check-no-devices {a vss rail inside a ring, with no device} -body {
    set dir [check_dir bare]
    lassign [run_magic check_bare "set out $dir\nsource [file join $tests cases bare.tcl]"] status output
    set layout [build_script bare_layout bare "baglet::hbtpair bare -nx 1 -pattern AB -dummies 1\n"]
    check_layout bare $dir $layout
} -result {1 {bare: dummies: FAIL, no devices found
bare: ring: FAIL, no devices found
bare: vss: FAIL, no devices found
layout check: 1 cells, 3 failed checks}}

case check-no-cells {the check run without cell names} -body {
    lindex [check_layout {}] 0
} -result 2

case check-session-busy {a session that already holds cells is refused} -body {
    cellname create check_busy
    set results [baglet::check_cell qin [file join $::root build gds qin.gds] [file join $::root layout qin.tcl]]
    cellname delete check_busy
    lindex $results 0
} -match glob -result {dummies FAIL {run in a fresh Magic, because this session already holds *check_busy*}}

# EXTRACTION AND SAVED CELLS
case ext-line-unknown {an extraction line the check does not know} -body {
    rejects {baglet::read_ext [file join $tests cases unknown.ext]}
} -match glob -result {baglet: check: */unknown.ext line 7 cannot be read: flux "check_label_0" 12}

case ext-device-mosfet {a device line in the mosfet form} -body {
    rejects {baglet::read_ext [file join $tests cases mosfet.ext]}
} -match glob -result {baglet: check: */mosfet.ext line 6 is a device the check cannot read: *}

case mag-cut-short {a saved cell that stops before its end line} -body {
    rejects {baglet::read_mag [file join $tests cases cut_short.mag]}
} -match glob -result {baglet: check: */cut_short.mag stops before << end >>}

case mag-garbled {a rectangle with a word for a coordinate} -body {
    rejects {baglet::read_mag [file join $tests cases garbled.mag]}
} -match glob -result {baglet: check: */garbled.mag line 7 cannot be read: rect 0 20 twenty 80}

case mag-lambda {a cell without magscale is in lambda, two internal units each} -body {
    baglet::read_mag [file join $tests cases lambda.mag]
} -result {rects {psubdiff {{0 0 100 20}}} labels {{metal1 0 0 10 10 vss} {comment 6 924 6 924 unit.C}}}

# COUNTS FROM THE BUILD SCRIPT
case check-asks-two {a build script asking for 2 dummies when 1 is drawn} -body {
    set layout [build_script asks_two qin "package require baglet\n\nbaglet::hbtpair qin -nx 2 -pattern ABBA -dummies 2\nbaglet::ring qin -kind ptap\nbaglet::write qin\n"]
    lrange [split [lindex [check_layout qin "" $layout] 1] \n] 0 0
} -result {{qin: dummies: FAIL, 1 at the left end and 1 at the right end of a row of 6 npn13g2, qin.tcl asks for 2}}

case check-asks-none {a build script asking for no dummies when 1 is drawn} -body {
    set layout [build_script asks_none qin "baglet::hbtpair qin -nx 2 -pattern ABBA -dummies 0\n"]
    lrange [split [lindex [check_layout qin "" $layout] 1] \n] 0 0
} -result {{qin: dummies: FAIL, 1 at the left end and 1 at the right end of a row of 6 npn13g2, qin.tcl asks for 0}}

case check-script-missing {a cell with no build script} -body {
    check_layout qin "" [check_dir no_script]
} -match glob -result {1 {qin: dummies: FAIL, no build script */no_script/qin.tcl
qin: ring: pass, *
qin: vss: pass, *
layout check: 1 cells, 1 failed checks}}

case check-script-no-command {a build script with no command for the cell} -body {
    set layout [build_script no_command qin "package require baglet\n\nbaglet::hbtpair qother -nx 2 -pattern ABBA -dummies 1\nbaglet::ring qin -kind ptap\n"]
    lrange [split [lindex [check_layout qin "" $layout] 1] \n] 0 0
} -result {{qin: dummies: FAIL, qin.tcl has no hbtpair, respair, mirror, trimdac command for qin}}

proc asked {text} {
    set dir [build_script asked qin $text]
    return [rejects {baglet::asked_dummies qin [file join $dir qin.tcl]}]
}

proc asked_count {text} {
    set dir [build_script asked qin $text]
    return [baglet::asked_dummies qin [file join $dir qin.tcl]]
}

case asked-default {hbtpair without -dummies draws one at each end} -body {
    asked_count "baglet::hbtpair qin -nx 2 -pattern ABBA\n"
} -result 1

case asked-respair {respair always draws one at each end} -body {
    asked_count "package require baglet\nbaglet::respair qin -dev rppd -segments 4 -pattern ABBA\n"
} -result 1

case asked-mirror {mirror with -dummies 2} -body {
    asked_count "baglet::mirror qin -dev sg13_hv_nmos -dummies 2\n"
} -result 2

case asked-trimdac-default {trimdac without -dummies} -body {
    asked_count "::baglet::trimdac qin -bits 5\n"
} -result 1

case asked-continued {a command continued over two lines} -body {
    asked_count "# input pair\nbaglet::hbtpair qin -nx 2 \\\n    -pattern ABBA -dummies 3\n"
} -result 3

case asked-negative {-dummies just below zero} -body {
    asked "baglet::hbtpair qin -nx 2 -pattern ABBA -dummies -1\n"
} -result {baglet: check: qin.tcl line 1: -dummies must be a count, got "-1"}

case asked-not-a-number {-dummies that is not a number} -body {
    asked "baglet::hbtpair qin -nx 2 -pattern ABBA -dummies one\n"
} -result {baglet: check: qin.tcl line 1: -dummies must be a count, got "one"}

case asked-variable {a count given by a variable} -body {
    asked "set count 1\nbaglet::hbtpair qin -nx 2 -pattern ABBA -dummies \$count\n"
} -result {baglet: check: qin.tcl line 1 is not a baglet command known to the check: set count 1}

case asked-substitution {a command with a substitution} -body {
    asked "baglet::hbtpair qin -nx 2 -pattern ABBA -dummies \[expr 1\]\n"
} -match glob -result {baglet: check: qin.tcl line 1 cannot be read by the check: *}

case asked-unknown-command {a baglet command the check does not know} -body {
    asked "baglet::hbtpair qin -nx 2 -pattern ABBA\nbaglet::stretch qin 2\n"
} -result {baglet: check: qin.tcl line 2 is not a baglet command known to the check: baglet::stretch qin 2}

case asked-twice {two commands for the cell} -body {
    asked "baglet::hbtpair qin -nx 2 -pattern ABBA\n\nbaglet::hbtpair qin -nx 2 -pattern ABBA -dummies 2\n"
} -result {baglet: check: qin.tcl has 2 commands for qin, on lines 1, 3}

case asked-open-brace {a command left open at the end of the file} -body {
    asked "baglet::hbtpair qin -nx 2 -pattern \{ABBA\n"
} -result {baglet: check: qin.tcl ends inside the command that starts on line 1}

case asked-odd-options {an option without its value} -body {
    asked "baglet::hbtpair qin -nx 2 -pattern ABBA -dummies\n"
} -result {baglet: check: qin.tcl line 1: hbtpair qin has an option without its value}

case asked-respair-dummies {respair given -dummies} -body {
    asked "baglet::respair qin -dev rppd -segments 4 -pattern ABBA -dummies 2\n"
} -result {baglet: check: qin.tcl line 1: respair takes no -dummies, it always draws one at each end}

case asked-test-cell {a test cell asks for no dummies} -body {
    list [asked_count "baglet::npn qin -nx 1\n"] [asked_count "baglet::cascode qin -nx 1\n"] \
        [asked_count "baglet::mos qin -dev sg13_hv_nmos -w 10 -l 1\n"]
} -result {none none none}

case asked-test-cell-dummies {a test cell given -dummies} -body {
    asked "baglet::npn qin -nx 1 -dummies 1\n"
} -result {baglet: check: qin.tcl line 1: npn takes no -dummies, it draws none}

case check-test-cell-with-dummies {qin checked against a build script for a test cell} -body {
    set layout [build_script test_cell qin "package require baglet\n\nbaglet::npn qin -nx 2\nbaglet::ring qin -kind ptap\n"]
    lrange [split [lindex [check_layout qin "" $layout] 1] \n] 0 0
} -result {{qin: dummies: FAIL, 2 dummies found among 6 devices, qin.tcl asks for none}}

# ORDER ALONG THE ROW
# A row of {model size x y dummy} entries, one unit a micron apart along x,
# from a string of D (dummy) and A (active) letters.
proc row {letters {axis x}} {
    set row {}
    set index 0
    foreach letter [split $letters ""] {
        set along [expr {$index * 200}]
        set position [expr {$axis eq "x" ? [list $along 0] : [list 0 $along]}]
        lappend row [list npn13g2 {l1=14 w1=180} {*}$position [expr {$letter eq "D"}]]
        incr index
    }
    return $row
}

case row-two-each-end {two dummies at each end, two asked} -body {
    baglet::dummy_row [row DDAAAADD] 2 qin.tcl
} -result {pass {2 at each end of a row of 8 npn13g2}}

case row-left-short {one dummy on the left and two on the right, two asked} -body {
    baglet::dummy_row [row DAAAADD] 2 qin.tcl
} -result {FAIL {1 at the left end and 2 at the right end of a row of 7 npn13g2, qin.tcl asks for 2}}

case row-right-short {two dummies on the left and one on the right, two asked} -body {
    baglet::dummy_row [row DDAAAAD] 2 qin.tcl
} -result {FAIL {2 at the left end and 1 at the right end of a row of 7 npn13g2, qin.tcl asks for 2}}

case row-left-extra {two dummies on the left and one on the right, one asked} -body {
    baglet::dummy_row [row DDAAAAD] 1 qin.tcl
} -result {FAIL {2 at the left end and 1 at the right end of a row of 7 npn13g2, qin.tcl asks for 1}}

case row-unordered {units listed out of order are sorted along the row first} -body {
    set row [row DDAAAD]
    baglet::dummy_row [lmap index {3 0 5 1 4 2} {lindex $row $index}] 1 qin.tcl
} -result {FAIL {2 at the left end and 1 at the right end of a row of 6 npn13g2, qin.tcl asks for 1}}

case row-vertical {a row that runs along y} -body {
    baglet::dummy_row [row DAAAAAD y] 2 qin.tcl
} -result {FAIL {1 at the bottom end and 1 at the top end of a row of 7 npn13g2, qin.tcl asks for 2}}

case row-switches-beside {larger devices of another size beside the row do not count} -body {
    set row [row DAAAAAD]
    foreach x {100 300 500 700 900 1100 1300 1500} {
        lappend row [list sg13_hv_nmos {l=100 w=200} $x 900 0]
    }
    baglet::dummy_row $row 1 tos.tcl
} -result {pass {1 at each end of a row of 7 npn13g2}}

case row-no-dummy {no dummy at all takes the largest group} -body {
    set row [row AAAA]
    lappend row [list rppd {l=254 w=800} 0 900 0]
    list [baglet::dummy_row $row 0 qin.tcl] [baglet::dummy_row $row 1 qin.tcl]
} -result {{pass {0 at each end of a row of 4 npn13g2}} {FAIL {0 at the left end and 0 at the right end of a row of 4 npn13g2, qin.tcl asks for 1}}}

case row-no-active {a row of dummies only} -body {
    baglet::dummy_row [row DDD] 1 qin.tcl
} -result {FAIL {the row of 3 npn13g2 has no active device}}

# MOS ROWS
# tests/cases/mosrow.tcl draws a row in the form of tail and tos: seven
# sg13_hv_nmos units and two switches of another size above them.
case check-mos-row {seven sg13_hv_nmos units with a dummy at each end and two switches beside them} -body {
    set dir [check_dir mosrow]
    lassign [run_magic check_mosrow "set out $dir\nsource [file join $tests cases mosrow.tcl]"] status output
    set layout [build_script mosrow_layout mosrow "package require baglet\n\nbaglet::mirror mosrow -dev sg13_hv_nmos -dummies 1\nbaglet::ring mosrow -kind ptap\nbaglet::write mosrow\n"]
    check_layout mosrow $dir $layout
} -match glob -result {0 {mosrow: dummies: pass, 1 at each end of a row of 7 sg13_hv_nmos
mosrow: ring: pass, closed ptap ring * around all 9 devices
mosrow: vss: pass, ring, 2 vss labels and 2 dummies on one net
layout check: 1 cells, 0 failed checks}}
