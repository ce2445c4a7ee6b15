Design review of cmp4g
======================

The plan for cmp4g was given, with the specification and its locked limits, to reviewers who had no part in it. Each finding below comes with a failing case worked in numbers, and the plan was changed to fix it. The last column names the test or run that covers the fix. Where that test arrives with a later part of the block, the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Latch tails switched at their gates. Each hv tail gate holds about 132 fC to 156 fC, so charging two of them every 250 ps draws 1.06 mA to 1.25 mA from a bias line fed with 90 uA at slow_cold. The line settled near 0.1 V with every tail off. A buffer would cost about 1.1 mA and break the 6 mA row at fast_hot.
     - high
     - The tail is a static hv mirror, and an lv NMOS pair in triode (about 50 mV) steers its current between the track and latch pairs. The headroom table was redone, leaving 0.25 V for the hv tail at slow_cold.
     - The clocked bench prints bias_min_v on the cmp4g schematic (1.113 V at slow_cold, 1.087 V at tt, 1.070 V at fast_hot, from ``signoff run signoff/cmp4g.toml``), the cases clocked-figures-early and clocked-figures-late hold the measurement with the lowest dip early and late in a run, and the slow_cold headroom table is in the cmp4g design notes.
   * - DR2
     - The offset budget counted four input units a side while qin was written with two. One unit pair gives 0.1 VT, so the input sigma was 2.8 mV at 27 C and 3.7 mV at 125 C, beyond the trim.
     - high
     - The input pair has four Nx 2 units a side, and the budget was recounted to 2.15 mV at 27 C and 2.85 mV at 125 C. After the second review (SR2) the four units come from the typed ABBA qin placed twice.
     - qin is the typed ABBA form with two Nx 2 units a side, built and signed off in signoff/prims.toml, and its unit count (four active, two dummies) is read from the extracted layout by the test qin-built-units. The comparator will place qin twice to reach the four units a side of the budget. The Monte Carlo sigma of the untrimmed offset is open and comes with the trimdac bench.
   * - DR3
     - The CMOS output cannot finish within the latch phase at slow_cold. The plan used an lv stage delay at 1.425 V (33 ps), but dvdd is 1.08 V there (59 ps to 95 ps a stage), so a read at 125 ps sees the previous decision.
     - high
     - A retiming latch in the dvdd domain. outp and outn are captured 100 ps after the latching edge that follows the decision, and the timing budget is worked at ss, -40 C and dvdd 1.08 V.
     - The clocked bench reads the retimed outputs 100 ps after the next edge with an input that alternates in sign, and prints wrong = 0 at slow_cold, tt and fast_hot on the cmp4g schematic. The cal bench comes later. See also SR1.
   * - DR4
     - The residual budget used the typical LSB. At fast_hot the LSB is widest, and half an LSB plus the allowed DNL left 0.02 mV for measuring the residual.
     - medium
     - The range is sized at 3.5 sigma per corner with a constant trim current, DNL is held to 0.15 LSB at 3 sigma (about 0.9% unit matching), the re-check ramp steps by 20 uV or less, and the table is worked at fast_hot.
     - Partly covered. tos is drawn with units matched to 0.77% at slow_cold, and the project's row trim_dnl holds the largest DNL of every sample of the extracted tos to 0.15 LSB at every corner (tos_dc bench, 8 samples a corner, worst 0.127 LSB). The cal bench and its test against a known offset source are open.
   * - DR5
     - With an offset beyond the trim range (the nx fault, about 18 mV) the calibration ends on a rail code, asks for a neighbour outside 0..31, finds no crossing in a short ramp and crashes. signoff counts a crash as no catch.
     - medium
     - Neighbours are clamped to 0..31. At a rail code the ramp widens to the whole range and prints the residual it finds, and the run exits normally.
     - Open: comes with the calibration (a 20 mV source in series with one input must give residual_mv above 0.5 and exit 0, and the nx fault entry).
   * - DR6
     - Without a fixed seed ngspice draws a new mismatch sample at every reset, so the search, the re-check and the decisions could each see another sample.
     - medium
     - The calibration includes signoff's header, whose seed keeps the sample across alterparam and reset, and never sets a seed of its own.
     - Open: comes with the calibration (offset at code c, then c', then c in one process agreeing within 1 uV, and two seeds giving different offsets).
   * - DR7
     - Hybrid-pi parameters read by device name (such as @m...[gm]) fail on the extracted netlist, whose devices are renumbered, so every model row would void.
     - medium
     - Small-signal parameters are measured at the test cell's pins with small steps or AC.
     - Every prims bench runs on the extracted netlists in ``signoff run signoff/prims.toml``, and each was also run with --schematic, with the same figures (model report).
   * - DR8
     - The regeneration time constant was fitted to the CMOS output difference, which shows an inverter edge or the previous state. An Nx 1 latch device at 0.72 mA gives only 42% of Ic/VT at -40 C, so tau there is near 7 ps.
     - medium
     - tau is fitted on the latch's own labelled nets from 10 mV to 100 mV, and the latch devices are Nx 2 or more.
     - The clocked bench fits tau_ps on mst_p and mst_n, and tests/clocked.test holds the fit on a synthetic exponential and on its mirror image. The latch devices are Nx 2, and tau is 6.8 ps at slow_cold on the schematic.
   * - DR9
     - The converter's input levels follow vcc while its tail hung from dvdd. At vcc 1.575 V with dvdd 1.08 V the tail kept 0.10 V and the pair current fell to 54 uA to 80 uA, making the converter 2.5 to 3.7 times slower.
     - medium
     - The converter's tail takes current from vcc, and the node that enters the dvdd domain is held within dvdd.
     - The converter's tail takes its current from vcc (cmp4g design notes), and the clocked bench prints lv_vmax_v at every corner. The supply crossings outside CI are not run yet. See also SR4.

One risk was raised without a failing case and stays open: the CI time. A 150-device stand-in ran at 0.9 s to 2.8 s per simulated ns, so 48 calibrations could take 30 minutes on two cores. The rate will be measured on the extracted cmp4g netlist as soon as it exists.

Second review
-------------

These cases were found by reading the plan and the specification after the first primitives were built. Each held for the plan as written, and the plan now carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The latch holds its decision only in the latch phase, from about 35 ps to 135 ps after the edge, and the retimer captures at 250 ps. The output path must then take between about 115 ps and 215 ps. Three lv stages fit at slow_cold (59 ps or more each) but give under 100 ps at fast_hot, where the retimer captures the next tracked input. With alternating inputs that is a wrong decision.
     - high
     - A CML slave latch, transparent while clkp is high and holding while it is low, is placed before the followers, and the retimer becomes an edge-triggered flip-flop. Both are counted in the current and timing budgets.
     - The clocked bench on the cmp4g schematic, whose input alternates in sign every period, prints wrong = 0 and setup_margin_ps of 111.5 (slow_cold), 126.5 (tt) and 119.5 (fast_hot) in ``signoff run signoff/cmp4g.toml``. The timing of the slave output and the flip-flop input at slow_cold and fast_hot is in the cmp4g design notes (Timing). The cal bench's decisions rows come later.
   * - SR2
     - Engineers type ``hbtpair qin -nx 2 -pattern ABBA``, two units a side, while the budget and the signed-off cell had four. With two units, 3.5 sigma at 125 C is about 13 mV against a trim range of +/-10 mV, and the typed cell fails LVS against the four-unit netlist.
     - high
     - qin is the typed ABBA cell, and the comparator places it twice in parallel, so the signed-off cmp4g is built by the typed commands.
     - qin is the typed ABBA cell (test qin-built-units), and cells/cmp4g.spice places it twice. LVS of cmp4g comes with its layout, and the untrimmed offset sigma with the trimdac bench.
   * - SR3
     - A one-way ramp sees only one threshold. If the comparator remembers its last decision, thresholds of -0.30 mV rising and -0.80 mV falling print 0.30 mV and pass, while a falling input sees 0.80 mV.
     - high
     - The re-check finds each code's threshold after two decisions high and after two decisions low, residual_mv is the larger magnitude and hyst_mv half the difference, and memory is budgeted near 0.05 mV.
     - Open: comes with the cal bench (the two-threshold test on a stand-in with known hysteresis of both signs, and hyst_mv at every corner).
   * - SR4
     - lv overvoltage was printed by the clocked bench but held by no row, so a missing clamp where the converter enters the dvdd domain could ship with lv gates near 1.5 V at fast_hot.
     - medium
     - Locked rows hold it, replaced by lv_stress and lv_settled after RC2.
     - lv_stress is held on the schematic at every corner (lv_vmax_v of 1.320 V at tt, 1.228 V at slow_cold and 1.422 V at fast_hot, ``signoff run signoff/cmp4g.toml``). The clocked bench prints lv_settled_ratio, which is not met yet (see CV1).
   * - SR5
     - Area. The built qin (ABBA) is 546 um2 and rl 861 um2 with their rings. Scaled to every stage with the same density, the sum is near 11000 um2 before the comparator's own wiring, against the 10000 um2 limit.
     - medium
     - An area budget per part (9450 um2 in all), and every cell drawn to its line.
     - Partly covered. The cmp4g design notes estimate each part from the drawn cells' unit areas (9327 um2 with wiring). cmp4g.area_um2 comes with the layout.

Review of the changed plan
--------------------------

One reviewer read the specification and the plan after the second round and worked these cases by arithmetic and two short ngspice runs on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1
     - A kick through the master track pair's base-collector capacitance is still there at the next edge, so the threshold follows the previous decision. A preamp and latch stand-in gave 0.06 mV at tt, 0.11 mV at slow_cold and 0.03 mV at fast_hot, against about 0.05 mV that the residual budget leaves.
     - high
     - Dummy npn13G2 cross-coupled to the opposite preamp output neutralize the track pair (under 0.002 mV in the stand-in), and the preamp pole is kept fast. A third qin is held in reserve.
     - The neutralization devices are in the cmp4g schematic, and the slave carries its own, because its track pair kicked the master outputs at the latching edge. memory_mv comes with the next part of the clocked bench, and hyst_mv with the cal bench.
   * - RC2
     - A peak limit of 1.32 V on sg13_lv devices cannot be met at fast_hot, where dvdd itself is 1.32 V and an lv inverter with 20 ps edges overshot to 1.386 V, and it would not catch a missing clamp.
     - high
     - Two locked rows, lv_stress (peak at most 1.6 V) and lv_settled (settled voltage over dvdd at most 1.01).
     - Both rows are in the configuration and printed at every corner. lv_stress is met. lv_settled is not met (1.016 to 1.119, see CV1), and the clamp fault became lv_on_vcc, which signoff cannot count while the row fails without it.
   * - RC3
     - With the clock stopped at fast_hot and a 0.1 V input, the slave's off lv clock switch sees 1.34 V to 1.39 V.
     - medium
     - A bleed of a few microamperes from each pair's emitter node holds the switch nodes near 1.05 V.
     - The bleeds hold the slave's off switch node at 1.065 V to 1.067 V with either phase held at fast_hot, and at 1.066 V (0.987 of dvdd) at ff, 125 C, vcc 1.575 V and dvdd 1.08 V (cmp4g design notes, Settled lv stress). The held operating points are part of lv_settled_ratio, where they are not the largest reading.
   * - RC4
     - Trials that restart from the operating point and read the retimed output take 56 ns to 59 ns a calibration, so 48 calibrations take over an hour on two cores.
     - medium
     - Trials continue one transient and read the master latch's nets, bisection starts from a one-LSB bracket, and only the neighbour on the residual's side is re-checked.
     - Partly covered. The simulator rate on the cmp4g schematic is 1.1 s per simulated ns at tt (cmp4g design notes). The calibration and its CI time come later.
   * - RC5
     - The trim table used 2.85 mV of sigma at 125 C where 60 samples gave 2.60 mV for the pair and about 3.0 mV in total, so 3.5 sigma is 10.5 mV.
     - medium
     - Trim table redone at +/-10.5 mV and an LSB of 0.68 mV at fast_hot, with 550 um2 of area held for a third qin.
     - Partly covered. The extracted tos gives 61.9 uA of trim current at fast_hot, +/-10.5 mV through the budget's 169 Ohm (tos sizing). The area estimate in the cmp4g design notes leaves room for a third qin. The Monte Carlo study comes with the trimdac bench.

Drawing the primitives
----------------------

The tail and tos cells changed the plan in one place. With the trim switches' gates at the dvdd level of trim[4:0] (1.08 V at slow_cold) the bit nodes of the extracted tos fall to 0.20 V, the units leave saturation, and the largest DNL is 0.60 LSB (``signoff sim signoff/prims.toml tos_dc --corner slow_cold --samples 0 --at vdd=1.08``). The switch gates are therefore driven from vcc, and the comparator must shift the static trim bits from dvdd to vcc.

That change, the tail sizing and the trim current were then given with the specification and the plan to one reviewer who had no part in them. The reviewer worked cases by arithmetic and by ngspice runs on the kit's models, on the schematic cells and on a copy of the extracted tos, including the corner crossings of process, temperature, supplies and ibias.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TS1
     - Trim switches with their gates at dvdd. At slow_cold the bit nodes sit at 0.20 V, the LSB falls from 3.25 uA to 2.93 uA and the DNL rises to 0.60 LSB.
     - high
     - Switch gates at vcc, with five static hv level shifters on trim[4:0] in the comparator. The reviewer ran such shifters at every corner and supply crossing and found them switching, with at most 27 nA of static current.
     - tos_dc at every corner in ``signoff run`` (row trim_dnl). The level shifters are open with the comparator.
   * - PR1
     - The trim current follows ibias and RE follows the resistor corner. On the preamp's own resistances the range is +/-10.17 mV at fast_hot and +/-9.04 mV at ff, 125 C and ibias 90 uA, against 10.5 mV (3.5 sigma), so 9% to 40% of 200-sample runs hold a sample beyond the range. At res wcs, 125 C and ibias 110 uA the LSB is 0.74 mV, and half an LSB plus 0.15 LSB of DNL leaves 22 uV for memory and measurement. A constant ratio of range to LSB (15.5) means no trim current from ibias meets both ends.
     - high
     - The trim current and the preamp tail come from one delta-VBE reference over 14 segments of RE (gmref in cells/cmp4g.spice), so both are VT ln 8 over RE and neither follows ibias. tos takes the trim reference at its port and does not change.
     - The trimdac bench at every corner with 8 samples in ``signoff run signoff/cmp4g.toml`` (rows trim_range_pos, trim_range_neg and trim_monotonic on the schematic) and the trim study at the four crossings (cmp4g trim budget notes). Without mismatch the LSB at 125 C is 0.753 mV to 0.760 mV over ibias 90 uA to 110 uA and both resistor corners, where the trim current from ibias gave 0.630 mV to 0.773 mV.
   * - PR2
     - The level shifters delay a code change. Kit-topology shifters driving tos settled to 5% of an LSB in 4 ns to 5.7 ns, with a glitch larger than full scale, while a calibration trial is three clock cycles (750 ps). The search would decide on the previous code.
     - medium
     - Not fixed yet. The calibration must wait for the code to settle, or change it between transients, and the CI time must be worked again.
     - Open: comes with the calibration (cmp4g:spec:residual_offset in signoff/pending).
   * - PR3
     - The area budget does not close. Drawn with the same unit, master and slave tails of 473 um2 and 369 um2 with the preamp tail's 421 um2 make 1263 um2 against the 900 um2 line for every tail, bias and trim mirror, before the followers, bias and bleeds. The five level shifters have no line (about 475 um2, estimated from a kit cell), and tos is 112 um2 over its own.
     - medium
     - Not fixed yet. The budget is to be redone from drawn cells with a line for the level shifters, with the mirrors sharing one row and one ring, and the third qin's reserve decided.
     - Open: cmp4g.area_um2 (cmp4g:spec:area in signoff/pending).
   * - PR4
     - The tail note sized the preamp tail against 0.25 V, which is the latch stack's headroom. The preamp tail sits at 0.31 V at slow_cold and 0.38 V at tt, carrying 0.81 mA and 0.91 mA.
     - low
     - tail_sizing.md now gives both, and the latch tails will be sized against 0.25 V on their own.
     - tail_dc (ratio at 0.25 V and 0.42 V, and the drain voltages for 90% and 95%).

Checked and held by the same reviewer: the PMOS source that feeds the trim reference copies within 3% with 0.30 V across it at slow_cold (for W/L of 1 or more); nothing else in the plan assumes dvdd-level switch gates; the trim line of the current budget stays near 64 uA at tt and 70 uA at fast_hot; the range at the cold corners stays at +/-7.21 mV or more; 100 mismatch samples on the extracted tos gave a largest DNL of 0.136 LSB at slow_cold.

Review of the first schematic
-----------------------------

The first cmp4g schematic and a folded form of its converter were given, with the changed plan, to one reviewer who had no part in them and who ran the project's clocked bench on copies of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CV1
     - The first converter's lv PMOS pair sits on a common node fed from vcc, 1.10 V to 1.13 V at slow_cold. With its output low, the pair device on that side holds the whole common node, 1.02 times dvdd, and with it high the output settles at 1.14 times dvdd with a keeper as its only path.
     - high
     - Both pair drains land in lv NMOS diodes, so the current from vcc always reaches a node held by a device and no pair drain falls below one VGS. The diodes' NMOS mirrors pull down two sense nodes on dvdd, precharged by PMOS devices on dvdd, and a set/reset latch on dvdd holds the decision. No stack node of the latch floats.
     - lv_settled_ratio from the clocked bench at every corner (1.0099 at tt, 1.0060 at slow_cold, 1.0034 at fast_hot) and at the project row crossing_lv_settled (1.0065 to 1.0095 at ss with 85 C and 125 C, dvdd 1.08 V, both vcc ends), all met on the schematic in ``signoff run signoff/cmp4g.toml``. The run now starts with the slave resolved, because the DC solution could be its unstable equilibrium, and from that start the first keepers let the outputs stand 1.5 % to 1.9 % above dvdd at the first edge at ss with vcc 1.425 V, so the keepers were strengthened (cmp4g design notes, Settled lv stress). The margin is under 0.2 mV at tt. The fault lv_on_vcc puts the sense nodes' PMOS devices on vcc and gives 1.19 to 1.32, which signoff counts as caught.
   * - RV1
     - The folded converter with 1:2 mirrors and the clocked-inverter flip-flop missed 7 of 15 decisions at ss from 85 C up with dvdd 1.08 V, at both vcc ends.
     - high
     - The sense nodes evaluate the fold's diodes from the falling clkp edge, 125 ps after the latching edge, when the diodes have crossed (67 ps to 95 ps after it over the corners and ss crossings), so the fold's slow turn-off no longer delays the capture. Every design and sizing tried is listed in the cmp4g design notes (Converter and retiming latch, Attempts).
     - The project rows crossing_wrong and crossing_lv_settled in signoff/cmp4g.toml, both met on the schematic, and the seven crossings of the design notes, all with 0 wrong. The setup margin is measured at the retiming latch node ff_p before the precharge edge (tests clocked-figures-master-late and clocked-figures-master-just-in-time). It is 0 ps to 1.5 ps at the ss corners with dvdd 1.08 V (with the 1.2 um keepers), where the latch finishes its transition while the sense nodes start to precharge, and the losing sense node sags to 0.47 V (below half of dvdd) at ss, 125 C and vcc 1.425 V before its keeper holds it, while the winning one is already at vss. Both are open risks for the extracted wiring and for mismatch, which has not been run.
   * - RV2
     - A V/R trim reference on an rppd matched to RE leaves the spread of 1/gm, which follows the preamp tail and so ibias: 1.164 of spread against 1.104 that the residual budget allows.
     - high
     - One reference sets the preamp tail as a constant-gm current and the trim current as V/R on a matched rppd.
     - The trim study at the corners and the four PR1 crossings (cmp4g trim budget notes). The preamp gain is 2.31 to 2.33 at the three corners, and the supply at fast_hot is 5.64 mA with the reference (``signoff run signoff/cmp4g.toml``).
   * - RV3
     - A sense amplifier on dvdd fed straight from the followers has no input headroom, 0.48 V of VSG for a PMOS input at ss, 125 C, vcc 1.575 V.
     - medium
     - A sense amplifier only on rail-to-rail converter outputs, run at ss with 125 C and -40 C first.
     - A StrongARM flip-flop on the two outputs of a folded converter missed 7 or 8 of 15 decisions at slow_cold, and StrongARMs on the diode nodes or on rail-to-rail mirror outputs resolved too slowly at 1.08 V (cmp4g design notes, Attempts). The kept design evaluates the fold's diodes with one NMOS mirror per side into precharged sense nodes, with no sense amplifier stack.
   * - RV4
     - A PTAT core of two npn13G2 instances spreads by 6.8% of its PTAT share per sample, because each instance draws its area with 10% sigma whatever its Nx.
     - medium
     - The smallest PTAT share that works, the reference's spread carried in the residual budget, and the area its units need.
     - The core has two Nx 1 against two Nx 8 instances. The trim study's test holds on the LSB's sigma at every corner and crossing, but on the trim current's own sigma the range at slow_cold is 5.76 mV against 6.03 mV (cmp4g trim budget notes), listed in signoff/pending. 60 samples gave a trim reference sigma of 4.4 % to 4.5 % at the corners and an LSB sigma of 3.0 % to 3.3 %, less than the reference alone because the tail, and with it 1/gm, moves with it (cmp4g trim budget notes). The reference's area, about 3000 um2 by the drawn cells' densities, is far over its 400 um2 line (cmp4g design notes, Area estimate).


Review of the schematic's cost and crossings
--------------------------------------------

A reviewer who had no part in the schematic ran .ci/run on a clean clone pinned to two cores and the clocked bench at crossings that the project's configurations do not run. The rows below are added as each is worked; the others of that review stand in the plan (Design review of the cmp4g plan, cases HB1, HB2, RW1 to RW5, TL1 and AR1).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI1
     - .ci/run on a clean clone pinned to two cores took 4985 s (83 minutes) against the 60 minutes allowed, green otherwise: 1672 s in spec and 3043 s in faults, where signoff ran the 24 trimdac samples of trim_msb_half one after another. A trimdac run at slow_cold took two to three minutes against about 20 s for a clocked run.
     - high
     - The trimdac bench finds the 32 nulls in two DC sweeps of a point index, a secant estimate and then a 0.5 mV bracket per code, with nulls within 0.28 uV of the earlier bench's sweep at tt and at slow_cold sample 1 (make trim-compare). A pass that stops runs once more with 500 iterations a point.
     - .ci/run on a clean clone pinned to two cores, 2026-12-26: green in 881 s, 319 s in spec and 380 s in faults, with the same trim verdicts. On one core at slow_cold a trimdac run took 14.4 s to 23.3 s against 21.2 s for a clocked run, and 48.7 s at the sample whose first pass ran twice (cmp4g trim budget notes, Time on one core).
   * - HB1
     - The fold's 1.75/0.13 um diodes carry the whole vcc-fed tail current, so their VGS, not dvdd, sets their voltage: at ss, hbt, res and cap wcs, 125 C, vcc 1.575 V, dvdd 1.08 V and ibias 110 uA they reach 1.13 V and lv_settled reads 1.029.
     - high
     - The fold current, the diode size and the mirror ratio are chosen together, so that the diodes stay below the lowest dvdd with margin at the top of ibias and 125 C at every MOS corner. Not done yet: 2.5 um diodes with 10.7 um mirrors moved the worst reading off the diode but broke lv_settled at tt and slow_cold (cmp4g design notes, Converter and retiming latch: attempts).
     - The crossing study (cmp4g design notes, Crossing study, run again with RE halved): 1.034 on the diode at ss, res wcs against cap bcs, 125 C, vcc 1.575 V, dvdd 1.08 V, which is the corner ss_rwcs_cbcs_hot of signoff/cmp4g_crossings.toml, listed in signoff/pending.
   * - HB2
     - At 4.4 GHz the clocked bench counted no wrong decision at the three corners and at ss with 125 C, but lv_settled rose to 1.04 to 1.05 at the ss corners.
     - medium
     - Every decision must be right at 4.4 GHz without the added load; only wrong is held there.
     - The clocked_fast entry of signoff/cmp4g.toml, rows clock_margin, clock_margin_crossing and clock_margin_dvdd: 0 wrong at the three corners, the four ss crossings and slow_cold with dvdd 1.32 V on the schematic (signoff sim signoff/cmp4g.toml clocked_fast --samples 0, 2026-12-26). wrong counts the sign of outp less outn. Read on each output, decisions fail at ss, 125 C, vcc 1.425 V, where the outputs are still switching at the read point (cmp4g design notes, Loaded and 4.4 GHz entries).
   * - RW1
     - At tt with dvdd at its low end the retiming latch misses lv_settled: 1.024 at 27 C with vcc 1.5 V, on its input inverter, whose output stands below ground 5 ps before a latching edge while the losing sense node sags.
     - high
     - The retiming latch is sized for settled margin at dvdd 1.08 V first, then the fold. Not done yet: resizing the converter's keepers and the latch's keepers, set and reset devices moved the worst reading between the latch's devices and corners, and no sizing tried kept every corner row (cmp4g design notes, Converter and retiming latch: attempts).
     - The crossing study: 77 of 145 crossings above 1.01, worst 1.066 at sf, bcs, -40 C, vcc 1.425 V, dvdd 1.08 V on the input inverter; the six corners of signoff/cmp4g_crossings.toml hold the worst of them in CI, listed in signoff/pending.
   * - RW4
     - With 2 fF on each of sn_p, sn_n, ff_p and ff_n at ss, 125 C, vcc 1.575 V, dvdd 1.08 V, lv_settled read 1.018 at 4 GHz while the clocked bench counted no wrong decision at 4.4 GHz.
     - high
     - The clocked rows are also held on the schematic with 4 fF to vss on every net of the converter and the retiming latch, at 4 GHz, at every corner and at the crossing rows.
     - The clocked_loaded entry of signoff/cmp4g.toml (rows loaded_wrong, loaded_lv_settled, loaded_lv_stress, loaded_kickback, loaded_supply and their crossing rows): with the load, 8 to 16 wrong decisions at ss with 85 C and 125 C, dvdd 1.08 V, and lv_settled_ratio up to 1.030 at slow_cold (signoff sim signoff/cmp4g.toml clocked_loaded --samples 0, 2026-12-26), listed in signoff/pending.
   * - TL1
     - The master's track pair is one Nx 2 instance a side, so its own offset, referred through a preamp gain of 2.3, is about as large as the preamp's, and the trim acceptance on the preamp's null alone left it out.
     - high
     - The trimdac bench prints the decision's offset (decision_offset_mv, the master's null in track at mid-scale) per sample, and benches/trim_acceptance.tcl works the acceptance on it at every corner and PR1 crossing. RE is halved and the trim reference raised to match, which lowers the decision's sigma by 11 % to 12 % on the same samples. Not closed: the budget misses at every corner after six recorded attempts (more track devices, RE halved, a third qin), because more track devices or a third qin cost kick and the PTAT law at today's spread cannot hold the range at slow_cold and the residual at fast_hot together (cmp4g trim budget notes, Acceptance on the decision's offset).
     - The Acceptance run of the trim budget notes (make trim-acceptance), 60 samples at each of six corners and crossings: the decision's sigma is 2.540 mV at tt, 2.038 mV at slow_cold and 3.312 mV at fast_hot against 1.899, 1.474 and 2.543 mV for the preamp alone (2.864, 2.320 and 3.706 mV with RE at 1.27 um); listed in signoff/pending with the residual row.
