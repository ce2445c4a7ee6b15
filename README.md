# baglet

baglet is a Tcl package for Magic 8.3 on ihp-sg13g2. It draws matched primitives (HBT pairs, rppd pairs, hv mirrors, trim DACs and substrate rings) and assembles them into clocked comparators. Every cell has its own SPICE netlist, which LVS compares against the layout, and every layout is built from source and signed off by `signoff`. The first block is cmp4g, a 4 GHz SiGe comparator with a 5-bit offset trim.

## Commands

On a fresh machine these two commands do all the set-up and run everything:

    make signoff        # builds every layout and runs signoff run signoff/prims.toml
                        # (make signoff CELL=cmp4g runs signoff/cmp4g.toml)
    make test           # builds every layout, runs the unit tests and the layout check

The model benches of one cell run through `signoff sim` at every corner, or at one:

    make bench CELL=qin CORNER=all      # qin, rl, follower, cascode, tail, tos, nmos10 or cmp4g
    make bench CELL=follower CORNER=tt SCHEMATIC=1

Each prints the table of its rows (also in build/signoff/prims.sim.BENCH/spec/table.md). SCHEMATIC=1 runs on the schematic netlists in cells/ in place of the extracted ones.

The unit tests end with a line `N passed, N failed`, and the layout check (`make check-layout` on its own) with `layout check: N cells, N failed checks`. `.ci/run` runs `make`, `make test`, `signoff run signoff/prims.toml`, `signoff run signoff/cmp4g.toml` and `signoff run signoff/cmp4g_crossings.toml` (the crossings of the ranges that need a model section of their own, with the clocked bench's rows only), prints signoff/pending and fails when any of them fails. cmp4g has no layout yet, so its rows are held on the schematic (cells/cmp4g.spice), and `make bench CELL=cmp4g` runs the clocked and trimdac benches on it. signoff/cmp4g.toml also runs the clocked bench with 4 fF to vss on every net of the converter and the retiming latch (clocked_loaded, standing in for the extracted wiring) and with a 4.4 GHz clock (clocked_fast). Its wrong decisions count the sign of outp less outn only.

cmp4g's decisions hold for the drive of the clocked bench: complementary clocks at the dvdd level with 20 ps edges at the pins and clkn never later than clkp, +/-1 mV inputs in consecutive periods that change 10 ps to 20 ps after the latching edge, and 5 fF on each output, captured 100 ps after the latching edge that follows the decision. A 50 Ohm clock driver, clkn 5 ps late, 20 fF on each output or inputs of 20 mV next to a +/-1 mV input make decisions wrong at ss, 125 C, vcc 1.425 V, dvdd 1.08 V, and after decisions near the threshold the threshold moves by 0.20 mV to 0.37 mV each way, far more than memory_mv reads (cmp4g design notes, Ports and Memory).

Outside CI, `make mc CELL=cmp4g N=200 BENCH=trimdac` runs one bench with N mismatch samples at every corner of its rows, and `make trim-study` runs the trim budget study (signoff/trim_study.toml, cmp4g trim budget notes), 60 samples by default (STUDY_N). `make trim-acceptance` runs the trim acceptance on the decision's offset at the corners and PR1 crossings, the trimdac and reference benches with STUDY_N samples and the clocked bench without mismatch, and prints the table of benches/trim_acceptance.tcl; NETLIST=PATH runs a trial schematic. The trimdac bench prints decision_offset_mv, the input that nulls the master's outputs in track at mid-scale, beside the preamp's offset_mv.

Two scripts check the trimdac bench outside CI, in a run folder that the bench has filled. `make trim-compare` runs the bench at tt without mismatch and at the first slow_cold sample, then benches/trimdac_sweep.tcl in each folder, which sweeps every code's input in 2.5 mV steps as the earlier bench did and prints the largest difference between the two sets of nulls, failing when it is over 2 uV. `tclsh benches/trimdac_aids.tcl RUN_FOLDER LABEL [OPTION ...]` runs the bench's two passes again with the ngspice options given in place of its convergence aids, with no second attempt, and prints the figures and their largest difference from the bench's run (cmp4g trim budget notes, Trimdac bench).

`make crossing-study` runs the clocked bench from both of the slave's starts at the 145 crossings of MOS corner, passives, temperature, supplies and ibias that benches/crossing_study.tcl lists, and writes the table worst first to the crossing study notes (doc/crossing_study.md); NETLIST=PATH runs a trial schematic. The clocked bench takes `--slave-start low|high`, `--load-ff FF` (added to vss on every net of the converter and the retiming latch) and `--clock-ghz GHZ`.

The clocked, trimdac and reference benches run ngspice through one procedure of the package, `baglet::spice::run` (tcl/baglet/spice.tcl): it puts the kit's .spiceinit with one thread beside the deck, runs ngspice in batch and fails on an error that ngspice reports without failing.

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 with the kit's ihp-sg13g2.magicrc | draws every cell, runs the package and its tests |
| KLayout | npn13G2 units from the kit's PCell, and GDS fix-ups (the Python module `klayout`, in `$PYTHON_EXE` or `python3`) |
| ngspice 45 | benches |
| `signoff` | the project's sign-off: DRC and LVS with the kit's decks, extraction, benches against the specification |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending, and is not a sign-off.

`make setup` checks that Magic, KLayout, ngspice, tclsh and `signoff` are on the path and installs the KLayout Python module from PyPI when it is missing. PDK_ROOT defaults to /opt/pdk.

## Loading the package

The package lives in tcl/baglet. Put the project's tcl folder on Tcl's auto_path, either in the environment or in Magic itself:

    export TCLLIBPATH=/path/to/baglet/tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

or, at the Magic prompt, `lappend auto_path /path/to/baglet/tcl`. Then:

    package require baglet
    baglet::hbtpair qin -nx 2 -pattern ABBA -dummies 1
    baglet::ring qin -kind ptap
    baglet::write qin

npn13G2 units are made by KLayout from the kit's PCell on first use and kept under `$BAGLET_BUILD/units` (default ./build/units). `baglet::write` writes `$BAGLET_BUILD/magic/NAME.gds`. The Makefile then runs rules/fixup.py, which adds the layers that Magic leaves out, to give build/gds/NAME.gds, the layout that is signed off.

## Commands of the package

| Command | Draws |
|---|---|
| `baglet::hbtpair NAME -nx N -pattern P -dummies D` | one npn13G2 of Nx N per pattern letter, D dummy units at each end, ports ca ba ea cb bb eb vss |
| `baglet::respair NAME -dev rppd -segments S -pattern P` | S rppd segments, each side's in series, one dummy at each end, ports a1 a2 b1 b2 vss |
| `baglet::mirror NAME -dev sg13_hv_nmos -ratio A:B -dummies D` | A reference and B output units of sg13_hv_nmos (-w 20 -l 1 by default) spread through one row, D dummies at each end, ports ref out vss |
| `baglet::trimdac NAME -bits N -dev sg13_hv_nmos` | 2^N - 1 unit current sources (-w 2 -l 10 by default) and two reference units in a common-centroid row, one dummy at each end (-dummies), a switch pair per bit sized with its weight, ports outa outb ref b0.. b0n.. vss |
| `baglet::npn NAME -nx N` | one npn13G2 of Nx N for a test cell, no dummies, ports c b e vss |
| `baglet::cascode NAME -nx N` | two npn13G2 of Nx N stacked as a cascode, no dummies, ports c2 b2 x b1 e1 vss |
| `baglet::mos NAME -dev sg13_hv_nmos -w W -l L` | one single-finger sg13_hv_nmos, no dummies, ports d g s vss |
| `baglet::ring CELL -kind ptap` | a closed ptap ring around CELL, tied to its vss |
| `baglet::write NAME` | the GDS of NAME |

Every argument is checked before anything is drawn. A bad value stops the command with an error that starts with `baglet:` and leaves the session's cells as they were.

## Layout of the repository

| Path | Contents |
|---|---|
| tcl/baglet/ | the package |
| layout/ | the build script of every cell |
| cells/ | the netlist of every cell, the schematic for LVS, and the script that types out the regular tos netlist |
| benches/ | ngspice decks run by `signoff sim` and `signoff run` on the extracted cells |
| rules/ | KLayout scripts run on built GDS |
| signoff/ | sign-off configurations, copies of the locked limits, and the pending list |
| doc/ | design notes and the design review |
| tests/ | tcltest suites, tests/cases for the project's own inputs, tests/faults for the deliberate test bugs that signoff plants in a copy |
