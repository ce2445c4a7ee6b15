# cmp4g schematic

cmp4g is drawn at transistor level in cells/cmp4g.spice. The preamp uses the cells qin, rl, tail and tos from their own netlists, and every other stage is a subcircuit of its own in the same file. Only kit devices are used (npn13G2, rppd, sg13_hv_nmos, sg13_hv_pmos, sg13_lv_nmos, sg13_lv_pmos). The layout does not exist yet, so every figure below comes from the schematic.

## Ports

| Port | Use |
|---|---|
| vcc | preamp, trim, reference, latches, followers and the converter's pair, 1.425 V to 1.575 V |
| dvdd | converter sense nodes, retiming latch, outputs and the trim shifters' inputs, 1.08 V to 1.32 V |
| vss | ground |
| inp, inn | differential input at 1.2 V common mode, from 200 Ohm on each side |
| clkp, clkn | complementary CMOS clocks at the dvdd level with 20 ps edges at the pins, clkn never later than clkp, 4 GHz. The master latches on the rising edge of clkp. |
| ibias | 90 uA to 110 uA into the pin, for the latch tails, followers and bleeds |
| trim0 to trim4 | trim code at the dvdd level, trim4 the most significant bit, mid-scale 16 |
| outp, outn | CMOS outputs on dvdd, specified for 5 fF each |

Decisions are specified for +/-1 mV inputs in consecutive periods, each input changing 10 ps to 20 ps after a latching edge, and the outputs are captured 100 ps after the latching edge that follows the decision, which is how the clocked bench drives and reads cmp4g. At slow corners the outputs still hold the previous decision at that next latching edge. With ideal clocks, each output read against dvdd/2 there is on the right side on every decision at the three corners, at the crossing rows of signoff/cmp4g.toml and at the 145 crossings of the Crossing study (slave starting low).

The margin is small at ss, 125 C, vcc 1.425 V, dvdd 1.08 V, where the retiming latch finishes as the next latching edge arrives (Timing). A clock driver, a clock skew or an output load that the bench does not have leaves the outputs still switching at the capture point there. The table gives the wrong decisions of the 16 that the bench counts, with each output read against dvdd/2. Its last three columns are ss, 125 C, vcc 1.425 V, dvdd 1.08 V with res, cap and hbt at the corner named.

| Drive | tt | slow_cold | fast_hot | ibias 90 uA, wcs | ibias 110 uA, bcs | ibias 110 uA, wcs |
|---|---|---|---|---|---|---|
| as benched | 0 | 0 | 0 | 0 | 0 | 0 |
| 50 Ohm in series with each clock source | 0 | 0 | 0 | 0 | 16 | 16 |
| clkn 5 ps after clkp | 0 | 0 | 0 | 0 | 16 | 16 |
| clkn 10 ps after clkp | 0 | 0 | 0 | 16 | 16 | 16 |
| clkn 10 ps before clkp | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 fF on each output | 0 | 0 | 0 | 0 | 0 | 0 |
| 20 fF on each output | 0 | 0 | 0 | 8 | 16 | 16 |
| 40 fF on each output | 0 | 4 | 0 | 13 | 16 | 16 |

The sign of outp less outn, which is all the clocked bench counts, stays right in these runs except with clkn 10 ps late at ibias 90 uA and with 40 fF away from tt and fast_hot, where 3 to 8 of the 16 are wrong by it too. A larger load, such as a flip-flop at the end of a long wire or a buffer's input, therefore needs a buffer placed at the outputs.

An input of 10 mV or more of the other sign can make the +/-1 mV decisions next to it wrong, depending on when in the period the input changes. With +/-5 mV to +/-40 mV inputs placed between +/-1 mV inputs, these +/-1 mV decisions were wrong (5 mV made none wrong):

| Input changes after the latching edge | tt | ss, 125 C, vcc 1.425 V, dvdd 1.08 V, ibias 90 uA, wcs |
|---|---|---|
| 0 ps to 10 ps | before 20 mV or 40 mV of the other sign | before 10 mV to 40 mV, and after 40 mV |
| 10 ps to 20 ps, as benched | none up to 40 mV, and before 100 mV | before 20 mV or 40 mV, and after 40 mV held for three periods |
| 40 ps to 50 ps and 60 ps to 70 ps | none | after 40 mV |
| 100 ps to 110 ps | after 40 mV | after 20 mV or 40 mV |
| 125 ps to 135 ps | after 20 mV or 40 mV | after 10 mV to 40 mV |

An input that arrives within about 20 ps of the latching edge overrides the decision the master is still making, and one that arrives late leaves too little of the period to recover from it. Which stage holds the residue was not read.

These runs were scratch copies of the clocked bench's decks from `signoff sim signoff/cmp4g.toml clocked --samples 0`, the same with clocked_fast, and `signoff sim signoff/crossing_study.toml clocked --samples 0` (2026-12-26), with the clock sources, output capacitors or input sources changed, each output read against dvdd/2 100 ps after the following latching edge at the clkp pin by a short NumPy script. They are not kept.

## Stages

| Stage | Subcircuit | Devices and sizes |
|---|---|---|
| preamp | two qin, rl, degen, tail | qin placed twice in parallel (four Nx 2 units a side), one rppd segment of 4 um by 0.635 um per side as RE, rl as loads, tail (1:4, 20/1 um units) with its reference from gmref |
| trim | tos, five shifter | tos outa on pre_p and outb on pre_n, its reference from gmref; each shifter is an hv inverter on dvdd and a cross-coupled hv pair on vcc |
| master latch | master | Nx 2 track and cross pairs, Nx 2 neutralization devices, rppd loads of 2 um by 1.7 um, lv switches of 20 um with their gates fed through 450 Ohm of rppd, half-width feedthrough dummies, 30 uA bleeds |
| slave latch | slave | the same form with rppd loads of 2 um by 2.8 um, lv switches of 12 um, neutralization devices and bleeds of a few uA |
| latch tails | latchtail | five 20/1 um hv units for the master, three for the slave, gates on the bias line |
| followers | followers | one Nx 1 npn13G2 per slave output, 24/1 um hv sources |
| CML to CMOS | tocmos | hv PMOS tail of 180/0.5 um from vcc, lv PMOS pair of 24/0.13 um in an nwell tied to its sources, a 1.75/0.13 um lv NMOS diode on each pair drain, a 7.5 um NMOS mirror of each diode onto a sense node through a 32 um evaluate switch, 4 um precharge devices, 1.2 um cross-coupled keepers, 0.4/0.3 um weak pull-ups, half-width dummies on the switch and sense nodes |
| retiming | retime | set/reset latch on dvdd: 3 um PMOS set devices on the sense nodes, 2 um NMOS set devices through 1.7/0.5 um inverters, half-width dummies, cross-coupled inverters of 1.7/1.1 um, output inverters of 1/0.5 um |
| bias | biasgen | ibias into a 20/1 um hv diode, 50 uA into an hv PMOS diode, 62.5 uA into the bias line's 5/1 um diode |
| preamp and trim reference | gmref | delta-VBE core of two Nx 1 against two Nx 8 npn13G2 over 14 rppd segments of 4/1.27 um, 20/1 um hv PMOS units (2 and 2 in the core, 11 to the tail's reference) and four 17.8/1 um units in series to tos, start-up (Preamp and trim reference) |

The input pair is qin placed twice, which gives four Nx 2 units a side and the 1.98 mV of pair sigma at 27 C that the offset budget counts (baglet architecture, Offset and trim budget). A third placement stays in reserve until the memory and the trim study show whether it is needed, and the area estimate below leaves room for it.

The nets pre_p, pre_n (preamp outputs), mst_p, mst_n (master outputs), slv_p, slv_n (slave outputs), bias (bias line), sn_p, sn_n (the converter's sense nodes) and ff_p, ff_n (the retiming latch) are plain nets of the top cell, so the bench probes them by the same names on the extracted netlist.

Three changes to the plan's stages came from the first clocked runs:
- The slave's track pair turns on at the master's latching edge. Its base-collector capacitance kicked the master outputs by about 5 mV toward the slave's last decision, which made the master decide low on every edge at tt. The slave therefore carries neutralization devices like the master.
- The lv switch under the master track pair coupled the clkn edge into the off pair's emitters and kicked them up by 0.35 V, which reached the inputs as a 15 mV common-mode kick. Half-width dummies with drain and source tied, driven by the opposite clock, now sit on both switched emitter nodes of each latch.
- With the clock's own 20 ps edges on the master switches, the track pair still pulled the preamp outputs' common mode down by about 25 mV within 10 ps of turning on, and both inputs followed by up to 8 mV. The master's switch gates are therefore fed through 450 Ohm of rppd (a time constant near 20 ps). The master decides about 20 ps later, which the timing below includes.

The converter departs from the plan in one place. The plan's PMOS pair was taken as hv, but an hv PMOS of 10/1 um carries only 47 uA at 1.2 V of VSG, and a pair wide enough for the converter's current loaded the followers so much that no decision reached the flip-flop in a period. The pair is lv instead, in an nwell tied to its common source, so no terminal of it rises above that node, which sits one lv VSG above the lower follower output (1.06 V to 1.18 V at the three corners). The converter and the retiming latch are described in their own section below.

## Preamp and trim reference

The preamp tail and the trim current come from one self-biased reference (gmref), so that neither follows ibias. Its core is a delta-VBE cell: two Nx 1 npn13G2 in parallel, diode-connected at vb, against two Nx 8 whose emitters return to ground through 14 rppd segments of 4 um by 1.27 um in series, each twice the preamp's RE in length. A mirror of 20/1 um hv PMOS units forces equal collector currents, so the core current is VT ln 8 over the string. The Nx 8 collector is the mirror's diode.

- The preamp tail takes 11 units of that mirror into the tail cell's reference, so the tail current is 22 times the core current and gm times RE is fixed to first order over temperature, process and the resistor corner. The gain is 3.06 to 3.08 at the three corners (preamp_gain of the clocked bench). It was 2.31 to 2.33 with RE at 1.27 um, and 2.19 to 2.56 with the tail from ibias before that. RE was halved so that the master's track pair, referred back through the gain, adds less to the decision's offset (cmp4g trim budget notes, Acceptance on the decision's offset).
- The trim reference is four 17.8/1 um units in series, 0.89 of a quarter unit, into tos's two reference units, so the trim current is PTAT over the resistor like the tail (the choice of law is in the trim budget notes). With RE halved it is 1.33 times the earlier one sixth of a unit, which keeps the LSB within 1 % of what it was.
- Each side of the core is two instances, because each npn13G2 instance draws its area with 10 % sigma whatever its Nx.
- The PMOS units are 20 um wide so that they run near weak inversion. With 10 um units the Nx 8 collector sat 0.43 V below its base at slow_cold, and the trimdac sweeps at slow_cold needed gmin stepping at every code. With 20 um units it sits 0.34 V below.
- Start-up: a 0.3/20 um hv PMOS with its gate at ground pulls the start node up, and a 2/1 um hv NMOS on that node pulls the mirror gate down until the core conducts. A 10/1 um hv NMOS with its gate on vb then holds the start node near 1 mV. An always-on leak into vb alone did not let the DC solve of the whole comparator converge at slow_cold.

The bias line (latch tails, followers and bleeds) keeps ibias. It lost its diode when the tail cell's reference moved to gmref, and now has one of its own, 5/1 um with 62.5 uA at tt, a quarter of a tail unit, which saves 0.2 mA at fast_hot against a 20/1 um diode at 250 uA.

Operating points of the reference alone, its loads copies of the tail cell's reference diode and of tos's reference units (benches/gmref.tcl without mismatch, the nominal runs of the Acceptance run in the trim budget notes, 2026-12-26):

| Corner | tail reference | trim reference | VBE at vb | RE string | start node | tail reference at vcc 1.425 V and 1.575 V |
|---|---|---|---|---|---|---|
| tt | 215.8 uA | 4.408 uA | 0.745 V | 55.4 mV | 1.2 mV | 214.9 uA and 216.6 uA |
| slow_cold | 152.4 uA | 3.109 uA | 0.817 V | 42.5 mV | 1.0 mV | 152.4 uA and 153.4 uA |
| fast_hot | 317.7 uA | 6.515 uA | 0.635 V | 74.8 mV | 1.5 mV | 310.5 uA and 317.8 uA |
| 125 C, res wcs | 269.2 uA | 5.506 uA | 0.629 V | 74.8 mV | 1.5 mV | 265.9 uA and 269.3 uA |

The voltage across the RE string follows VT ln 8 (53.8 mV at 27 C, 41.8 mV at -40 C, 71.3 mV at 125 C) plus the drop of the base currents. At 125 C, ibias does not reach the reference, so the crossings at ibias 90 uA and 110 uA are the same as fast_hot and the resistor corner alone moves the currents, by 1/R.

The same bench ramps vcc from 0 to 1.6 V over 20 us and back. The tail reference on the way up and on the way down differs by at most 0.19 uA at tt, slow_cold and 125 C with res wcs and 0.18 uA at fast_hot over vcc 1.2 V to 1.6 V, so there is no second stable point in the supply range. The reference reaches half its current at vcc 0.98 V to 1.02 V on the way up. The ramp's step is held to 5 ns, because with ngspice's own step the ramp stopped near 0.78 V at 36 of 360 mismatch samples at the hot corners. Below that the start-up NMOS has too little gate drive, and on the way down the core keeps running to about 0.8 V (slow_cold), so the two ramps part between 0.8 V and 1.0 V, well below the lowest vcc of 1.425 V.

Two hand calculations at tt are tests in tests/trim.test. The core current from VT ln 8 over 14 segments of 99.93 Ohm (260 Ohm/sq times 1.27/4.006 plus 35 Ohm um / 4 um at each end) gives 38.4 uA, so 211 uA for the tail reference and 4.27 uA for the trim reference (0.89 of an eighth of the core current), against 215.8 uA and 4.408 uA simulated (within 5 %, test trim-hand-reference-tail and trim-hand-reference-trim). The LSB from the trim reference times RE (58.71 Ohm for the 0.635 um segment), 1/gm at half the tail current and re of the input units is within 10 % of the trimdac bench's (trim-hand-lsb).

## Converter and retiming latch

The converter folds the lv PMOS pair into two lv NMOS diodes (da, db) of 1.75/0.13 um, so the current from vcc always lands in a node held by a device, and no pair drain falls below one VGS. Each diode is mirrored by a 7.5 um lv NMOS onto a sense node on dvdd (db onto sn_p, da onto sn_n). The sense nodes are precharged to dvdd by 4 um PMOS devices while clkp is high, and the mirrors pull them down through 32 um evaluate switches while clkn is high. Evaluation starts 125 ps after the latching edge, when the diodes already carry the decision, so the side that carries the tail current pulls its sense node through half of dvdd 13 ps to 18 ps after that edge at every corner, and the fold's slow turn-off tail no longer sits in the capture path. The losing sense node is held up against its mirror's leftover current by a cross-coupled 1.2 um PMOS and a weak 0.4/0.3 um PMOS that is always on. Keepers of 0.8 um and 0.3/0.5 um, the first sizing, let the losing node sag to about 0.2 V when the clock stops in evaluation at ss, 85 C and 125 C with vcc 1.425 V, and on restart the outputs stood 1.5 % to 1.9 % above dvdd at the first edge (Settled lv stress). Half-width dummies with drain and source tied, clocked in antiphase, sit on the switch nodes (ep, en) and on the sense nodes, and take up the charge that the switches and the precharge devices release at the clock edges.

The retiming latch (retime) holds the decision while the sense nodes precharge. A falling sense node sets its own latch node high through a 3 um PMOS and, through a 1.7/0.5 um inverter, pulls the other latch node low with a 2 um NMOS. The latch nodes ff_p and ff_n are cross-coupled by inverters of 1.7/1.1 um and drive the output inverters (1/0.5 um). A decision high pulls sn_p low and sets ff_p high, ff_n low and outp high. Each set device has a half-width dummy driven by the opposite signal (the other inverter's output, or the other sense node), which takes up the charge the set device releases when its sense node precharges. No node of the latch sits between two series devices, so none floats.

The outputs change 80 ps (fast_hot) to 170 ps (ss, 125 C, vcc 1.425 V) after the evaluate edge, 205 ps to 294 ps after the latching edge, and hold for a period. At slow corners the outputs still hold the previous decision at the next latching edge, so they are captured 100 ps after it (350 ps after their own), where the bench reads them.

### Settled lv stress

`signoff run signoff/cmp4g.toml` gives lv_settled_ratio 1.00995 at tt, 1.0060 at slow_cold and 1.0034 at fast_hot, and 1.0065 to 1.0094 at the four ss crossings of the row crossing_lv_settled, so both rows are met on the schematic (run of 2026-12-26, RE at half length). The margin at tt is under 0.1 mV.

The run reads every clock edge from the first, so the state it starts from matters. The DC solution with clkp low can be the slave's unstable equilibrium, with both outputs at one level, and it was at tt once the preamp tail came from the reference. The retiming latch then starts half set, and an output still resolving was read at 1.0149 of dvdd 5 ps before the first falling edge. The bench therefore starts the transient with the slave holding a low decision (an .ic on slv_p and slv_n, released at the first time point). The operating point op1 is still solved without it. From that start, the first keepers (0.8 um, with 0.3/0.5 um weak pull-ups) let the losing sense node sag to about 0.2 V during the held evaluation at ss, 85 C and 125 C with vcc 1.425 V, and the outputs were read at 1.015 to 1.019 of dvdd at the first edge, on the first converter and the present one alike. The starts from a metastable slave had hidden this. Keepers of 1.2 um and weak pull-ups of 0.4/0.3 um hold the node, and every corner and crossing row is met from the resolved start. Other starts were tried with the first keepers on scratch copies of the bench: the slave high gave 1.014 and 1.017 at those two crossings, and the slave, sense nodes and latch all set gave 1.019 at slow_cold, where the first real decision then overturned the preset latch. The figure read from the first edge still depends on the start, which is an open risk for the extracted netlist.

With the clock stopped, the slave's bleeds hold its off switch node at 1.065 V with clkp low and 1.067 V with clkp high at fast_hot, against 0.838 V on the on side, with +/-100 mV at the input. At ff, 125 C, vcc 1.575 V and dvdd 1.08 V the off node is 1.066 V with either phase held, so its drain-to-bulk voltage is 0.987 of dvdd. These are the bench's held operating points (op2 to op5 in the run folders of `signoff run signoff/cmp4g.toml` at fast_hot and of `signoff sim signoff/cmp4g.toml clocked --samples 0 --corner fast_hot --at dvdd=1.08`).

The fault lv_on_vcc puts the sources and nwell of the sense nodes' PMOS devices (precharge, keepers, weak pull-ups) and the nwell of the precharge dummies on vcc. The sense nodes then precharge to vcc, and lv_settled_ratio is 1.25 at tt, 1.32 at slow_cold and 1.19 at fast_hot, which signoff counts as caught.

### Open risks

- The losing sense node sags while its mirror's leftover current flows and before the keeper is fully on. With the 1.2 um keepers the lowest it reaches in an evaluation after the first nanosecond is 0.92 V at tt, 0.71 V at slow_cold, 1.05 V at fast_hot, and 0.47 V to 0.63 V at the four ss crossings, the lowest at 125 C with vcc 1.425 V, below half of dvdd (0.84 V, 0.62 V, 0.95 V and 0.33 V to 0.52 V with the first keepers). Every decision is right, because the winning node is at vss first and its set devices win, but the inverter of the losing side is partly on for tens of picoseconds. Mismatch has not been run on the clocked bench.
- setup_margin_ps, taken at ff_p before the next latching edge, is 34.5 ps at tt and 54.5 ps at fast_hot but 0.5 ps at slow_cold and 0 ps at the ss crossings: there the latch node reaches its 10% band only after the sense nodes begin to precharge, and the cross-coupled inverters finish the transition. The fold's diodes cross 67 ps to 98 ps after the latching edge over the corners and ss crossings, 27 ps to 58 ps before evaluation starts.
- The on-side diode of the fold peaks at 1.057 V at slow_cold and 1.065 V at ss with vcc 1.575 V (dvdd 1.08 V), 0.986 of dvdd, because the diode is small enough to give the mirrors their gate drive. Diodes of 1.5 um went past dvdd.
- The operating point with the clock held low can leave the slave latch metastable (at tt and fast_hot in the DC deck of Current per branch, and at tt in the clocked bench's op1). The fold is then balanced, both sense nodes are pulled down and the latch's set devices fight. The clocked run starts from a resolved slave (Settled lv stress), and the test clocked-supply-bench, which compares the run's supply with that DC point, is a listed miss in tests/misses.

Figures in this section come from the signoff run above and from the waveforms in its run folders (build/signoff/cmp4g/spec/clocked/CORNER/run.txt), read with scratch scripts that are not kept.

### Attempts

The first folded converter, 1:2 mirrors onto one output in front of the clocked-inverter flip-flop, missed 7 of 15 decisions at ss from 85 C up (design review, case RV1). We tried the following on scratch copies of the schematic, each through benches/clocked.tcl with corner headers written like signoff's (the decks are not kept). "wrong" counts the 15 decisions of one run. lv_settled_ratio in this table was read from the fifth period on, as the bench did while these runs were made; it now reads every clock edge (Settled lv stress).

| Attempt | Result |
|---|---|
| first folded converter with 1.5 times its current, 12 um pair, the clocked-inverter flip-flop as it was | 7 wrong at slow_cold and at ss with 85 C and 125 C |
| 36 um pair | 7 wrong at slow_cold |
| 36 um pair and 3 um input NMOS in the flip-flop | right at the three corners, 7 wrong at ss with 85 C and 125 C; lv_settled_ratio 1.149, 1.169 and 1.075 on the flip-flop's keeper |
| longer slave loads for more follower swing (3.6 um and 4.4 um), a 120 um tail with a 24 um pair, cross-coupled NMOS on the diodes, wider diodes and mirrors | 7 wrong at ss, 125 C, vcc 1.575 V in each |
| a standing current into both diodes from the tail's gate (25 um and 45 um hv PMOS) | 7 wrong; the push-pull output stops at 0.92 of dvdd |
| StrongARM flip-flop on the two outputs of a folded converter (tails of 4 um to 16 um) | 7 or 8 wrong at slow_cold; its nodes share charge with the internal nodes and take 70 ps to 100 ps to resolve, and the precharged nodes stand up to 1.18 times dvdd |
| one NMOS mirror against a constant lv PMOS pull-up | 7 or 8 wrong; the high level stops at 0.58 V to 0.73 V at ss and 125 C, held down by the off side's current |
| hv sinks on the diode nodes | at ss, 125 C and vcc 1.575 V the off pair drain falls to 44 mV and its device holds 1.14 V (1.055 times dvdd), DC run of the converter alone |
| the same with an lv NMOS diode above each sink as a floor | the off node decays over about 250 ps; 8 wrong |
| lv PMOS cascodes with their gates on vss between pair and diodes, with sinks | 7 or 8 wrong; the pair drains' charge keeps the off side on |
| a master latch of cross-coupled inverters set and reset by the two mirrors | 7 or 8 wrong at the slow corners, or at the fast ones with the latch's PMOS at 3 um and 4 um |
| transmission-gate flip-flop behind the first folded converter | 7 wrong at slow_cold, the master node trails the converter output through the gate |
| the same with an input inverter | its output overshoots to 1.16 V to 1.20 V whenever the converter output ramps near the falling edge |
| the master's gates clocked two or three inverters after clkp | the delay came out at 90 ps to 100 ps at ss, and the clock inverters overshoot at every edge (lv_settled_ratio 1.05 to 1.15) |
| mirrors onto the master node through rail switches, 6 um and 16 um mirrors | all decisions right at the three corners and both ss crossings; lv_settled_ratio 1.031 to 1.081 |
| the same with 8 um mirrors and 4 um slave gate | all right; 1.012 to 1.085 |
| the same with the master inverter's threshold lowered (NMOS 4 um or 6 um against PMOS 3 um or 2 um) | 7 wrong at slow_cold and ss, 125 C |
| 6 um pull-down and 8 um pull-up mirrors, a 24 um pair (kept until the sense nodes below replaced it) | all 15 right at every corner and crossing; lv_settled_ratio 1.016 to 1.090 |
| kept sizes with a 2 um PMOS diode, or with a 12 um pull-up and 16 um switch | 7 wrong at slow_cold and at ss, 125 C |
| a weak lv PMOS from dvdd on the PMOS diode node, to cut the pull-up's tail | no better (1.121 at slow_cold); with a stronger pull-up, 7 wrong |
| keepers of 1/2 um instead of 0.5/1 um, or keeper gates of 2 um | lv_settled_ratio 1.010 and 1.018 at tt and 1.013 and 1.020 at fast_hot, but 7 or 8 wrong at slow_cold and at ss and 125 C, where the stronger keeper overwrites a master node that is still moving at the capturing edge |

On the same followers, the fold's output crosses half of dvdd 85 ps to 100 ps (falling) and 117 ps to 132 ps (rising) after the latching edge at slow_cold, and 105 ps to 120 ps and 139 ps to 153 ps at ss and 125 C, whatever the pair (12 um to 36 um), diode, mirror and tail sizes tried. That is why the rail-switched design drove the master node itself instead of a flip-flop input.

That design left the rising decision with no setup margin at every ss corner with dvdd 1.08 V and lv_settled_ratio at 1.031 (tt), 1.119 (slow_cold) and 1.032 (fast_hot). The attempts below were made first on a converter bench (the converter and flip-flop alone, driven by follower waveforms taken from clocked runs at tt, slow_cold, fast_hot and ss, 125 C, with the corner's bias generator) and then on the clocked bench with corner headers written like signoff's. Neither the decks nor the scripts are kept. "wrong" now counts 16 decisions.

| Attempt | Result |
|---|---|
| half-width dummies in antiphase on the rail-switch nodes and on the keepers' transmission gates | 1.010 to 1.011 at tt and fast_hot on the converter bench, 1.06 to 1.08 at the slow corners, where the master still settles at the capturing edge |
| a standing current of 9 um to 36 um hv PMOS from the tail's gate into each diode | the falling decision gains 28 ps to 76 ps of margin, the rising one keeps none; with the pull-down narrowed and the pull-up widened the master node sticks high (3 wrong) |
| mirrors, switches and master inverter resized (pull-down 3 um to 12 um, pull-up 8 um to 16 um, inverter 2/2 um to 6/4 um), tail of 240 um and 300 um | each change moves margin from one decision to the other; 1 to 3 wrong at the ss corners, or 0 wrong with no margin |
| cross-coupled NMOS on the diodes, each through a diode to vss as a floor | no change in timing |
| the converter's output unswitched, into a transmission-gate master with a jam keeper or a gated keeper, gates of 1 um to 4 um | 3 wrong at the ss corners: at 1.08 V the gate passes the rising edge too weakly, the master node trails the converter output by 60 ps |
| StrongARM on the diode nodes or on rail-to-rail outputs of doubled mirrors, evaluated on clkp or clkn, NAND or ratioed set/reset latch | resolves in 50 ps to 110 ps at tt with tails of 4 um to 24 um, 3 to 6 wrong at the slow corners; precharged nodes coupled 0.1 V above dvdd, NAND stack nodes past the rails (1.10 to 1.17) |
| precharged sense nodes pulled down by mirrors of the diodes, evaluated on clkn (kept) | each sense node falls 13 ps to 18 ps after the evaluate edge at every corner |
| the same with a ratioed latch set by PMOS devices from the sense nodes | 0 or 1 wrong; the latch flips in 50 ps to 75 ps at the ss corners against its own keeper, lv_settled_ratio 1.03 to 1.05 on the converter bench |
| the same with a NAND latch | 3 wrong at the ss corners; the NAND stack node is kicked to -0.23 V (1.15 to 1.26) |
| set/reset latch with PMOS set devices from the sense nodes and NMOS set devices through inverters, without dummies | 0 wrong; the released set devices carry the latch nodes up to 90 mV past the rails (1.02 to 1.13) |
| the same with half-width dummies on the latch nodes (kept) | 1.014 at best on the converter bench; 1.018 at tt and 1.037 at slow_cold on the clocked bench before the search below |
| the dummies driven by added inverters, for closer timing | worse, 1.02 to 1.07 on the added inverters (clocked bench) |
| sizes by a coordinate search on the clocked bench at tt, slow_cold, fast_hot and ss with vcc 1.575 V at 125 C and 85 C | 1.0099, 1.0095 and 1.0052 at the corners, 1.0048 to 1.0085 at the ss crossings (kept, the table above) |
| the kept sizes with 1.2 um keepers on the sense nodes and latch NMOS of 1.2 um | the losing sense node sags less (0.5 V at ss with vcc 1.575 V), but 1.017 at ss, 125 C, vcc 1.425 V |
| the kept sizes with a 36 um pair | 1.0175 at ss, 125 C, vcc 1.575 V, no less sag |
| diodes of 2 um | 1.014 at tt at best; diodes of 1.5 um reach 1.10 V at ss, 125 C in the first period (1.019) |
| the kept sizes with a 24 um evaluate switch, a 5 um precharge device and 1.2 um keepers | 1.040 at slow_cold |

The coordinate search changed one size at a time by a factor of 1.2 or 1.3 and kept a change when the largest lv_settled_ratio of the runs fell, with one wrong decision counted as 0.01. Its best sizes were rounded to the values in cells/cmp4g.spice and run again.

## Headroom at slow_cold

Node voltages from the clocked bench (`signoff run signoff/cmp4g.toml`, run folders build/signoff/cmp4g/spec/clocked/CORNER), read 5 ps before a latching edge (end of track), 100 ps after it (master latched) and 225 ps after it (slave and converter).

| Node | slow_cold | tt |
|---|---|---|
| vcc | 1.425 V | 1.5 V |
| preamp output common mode, end of track | 1.255 V | 1.316 V |
| master track emitters, end of track | 0.374 V | 0.495 V |
| master tail node, end of track | 0.244 V | 0.371 V |
| master outputs, latched | 1.115 V and 1.428 V | 1.179 V and 1.502 V |
| master cross emitters, latched | 0.514 V | 0.647 V |
| slave outputs, holding | 1.190 V and 1.427 V | 1.237 V and 1.501 V |
| slave tail node | 0.287 V | 0.433 V |
| follower outputs | 0.306 V and 0.544 V | 0.416 V and 0.679 V |
| converter common node | 1.08 V to 1.16 V | 1.09 V to 1.18 V |

The master tail keeps 0.24 V at the end of the track phase at slow_cold, about the 0.25 V of the plan, and delivers 0.89 mA at DC (table below). The lowest bias line voltage during clocking (bias_min_v) is 1.114 V at slow_cold, 1.087 V at tt and 1.071 V at fast_hot.

## Current per branch

DC operating point with the clock held low (the evaluate phase), inputs at vcm less and plus 0.5 mV through 200 Ohm and code 16, with a 0 V source in each branch. The tt column is the deck of the test clocked-supply-branches (build/tests/clocked/dc, from `make test`), which compares the bench's own supply sum with these branches. The fast_hot column is the same deck on the fast_hot header of `signoff run signoff/cmp4g.toml` (a scratch copy, not kept).

| Branch | tt | fast_hot |
|---|---|---|
| preamp tail | 0.873 mA | 1.002 mA |
| master tail | 1.088 mA | 1.264 mA |
| slave tail | 0.667 mA | 0.766 mA |
| followers | 0.544 mA | 0.626 mA |
| converter tail (vcc) | 0.427 mA | 0.478 mA |
| bias branches | 0.290 mA | 0.328 mA |
| trim DAC outputs and latch bleeds | 0.119 mA | 0.132 mA |
| converter sense nodes (dvdd) | 0.173 mA | 0.523 mA |
| retiming latch (dvdd) | 0.037 mA | 1.846 mA |
| vcc and dvdd at DC | 4.214 mA | 6.963 mA |

At tt the DC solve resolves the slave latch, the losing sense node sits at 0.68 V and the dvdd branches draw 0.21 mA. At fast_hot it leaves the slave latch at its metastable point (slv_p and slv_n both at 1.435 V), so the fold is balanced, both sense nodes are pulled down to 0.064 V and the latch's set devices fight, which is where the 1.85 mA comes from. None of the clocked runs reached that state, because the slave resolves at every edge (Open risks). The clocked bench's supply_ma, the mean over whole periods at 4 GHz, is 4.500 mA at tt, 3.767 mA at slow_cold and 5.235 mA at fast_hot (`signoff run signoff/cmp4g.toml`). That leaves 0.76 mA at fast_hot for the constant-gm preamp tail and the trim reference, about 0.36 mA by the plan's current budget.

The table above is from the schematic before the preamp tail moved to the reference, and the DC deck now lands on the slave's metastable point at tt as well. With the reference the preamp tail is 4 times the tail reference (0.86 mA at tt, 0.61 mA at slow_cold, 1.27 mA at fast_hot), the reference's own branches draw twice the core current plus the tail and trim references (about 0.30 mA at tt and 0.44 mA at fast_hot, from benches/gmref.tcl), and the bias line's diode draws 62.5 uA at tt instead of 250 uA. The clocked bench's supply_ma is 4.53 mA at tt, 3.57 mA at slow_cold and 5.68 mA at fast_hot (`signoff run signoff/cmp4g.toml`, with RE at half length and the trim reference 1.33 times larger), which leaves 0.32 mA at fast_hot.

## Timing

From the same runs, over the latching edges after the first four periods. The CML rows were measured on the first schematic and the latches have not changed; the converter rows are from `signoff run signoff/cmp4g.toml`, read from run.txt in its run folders with a scratch script. The evaluate edge is 125 ps after the latching edge.

| Event, after the latching edge | slow_cold | fast_hot | tt |
|---|---|---|---|
| master differential reaches 100 mV | 45 ps to 49 ps | 38 ps to 43 ps | 39 ps to 44 ps |
| slave output at 90% of its swing | 73 ps to 78 ps | 58 ps to 63 ps | 63 ps to 68 ps |
| follower outputs cross | 45 ps to 49 ps | 39 ps to 43 ps | 41 ps to 45 ps |
| the fold's diodes cross | 72 ps to 74 ps | 65 ps to 68 ps | 67 ps to 69 ps |
| the winning sense node crosses half of dvdd | 142 ps | 138 ps to 139 ps | 140 ps |
| lowest level of the losing sense node | 0.62 V | 0.95 V | 0.84 V |
| outp and outn cross | 278 ps | 205 ps | 231 ps |
| setup margin at ff_p to the next latching edge | 2.5 ps | 55.5 ps | 35.5 ps |

At ss with dvdd 1.08 V the diodes cross 84 ps to 98 ps after the latching edge, the winning sense node crosses half of dvdd at 139 ps to 141 ps, the losing one sags to 0.33 V (125 C, vcc 1.425 V) to 0.52 V (85 C, vcc 1.575 V), and the outputs cross at 278 ps to 294 ps.

The setup margin is taken at the latch node ff_p, which must hold the decision before the next latching edge starts the precharge of the sense nodes: a decision counts as held once ff_p is within 10% of dvdd of the rail the decision drives it to, and one that is not there by the edge has no margin. At the ss crossings ff_p reaches its band only after the edge, and the cross-coupled inverters finish the transition while the sense nodes precharge. Every decision is right, but there is no margin by this measure, which is an open risk for the extracted wiring.

## Clocked figures

`signoff run signoff/cmp4g.toml` on the schematic, without mismatch. The bench drives 4 GHz complementary clocks with 20 ps edges, feeds each input from vcm through 200 Ohm, steps the differential source between +1 mV and -1 mV every period, holds the trim code at 16 (trim4 high) and loads each output with 5 fF. It runs 21 periods, and every figure but vce_max_v, lv_vmax_v and lv_settled_ratio skips the first four. wrong counts 16 decisions, each read as the sign of outp less outn 100 ps after the latching edge that follows it. memory_mv and preamp_gain come from a second transient and two more operating points (Memory).

| Figure | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| kick_mv | 3.73 | 3.10 | 3.97 | at most 5 |
| supply_ma | 4.53 | 3.57 | 5.68 | at most 6 |
| vce_max_v | 1.115 | 1.149 | 1.046 | at most 1.5 |
| lv_vmax_v | 1.295 | 1.197 | 1.427 | at most 1.6 |
| lv_settled_ratio | 1.0099 | 1.0060 | 1.0034 | at most 1.01 |
| bias_min_v | 1.077 | 1.099 | 1.066 | none |
| tau_ps | 6.12 | 7.07 | 5.67 | at most 3, stretch |
| setup_margin_ps | 34.5 | 0.5 | 54.5 | none |
| wrong | 0 | 0 | 0 | none |
| memory_mv | 0.0086 | 0.0114 | 0.0090 | at most 0.05, stretch |
| preamp_gain | 3.078 | 3.056 | 3.082 | none |

The table is the run of 2026-12-26 with RE at half length. With RE at 1.27 um the kick was 3.70 mV, 3.08 mV and 3.97 mV, tau 5.62 ps, 6.57 ps and 5.30 ps, the memory 0.0077 mV, 0.0100 mV and 0.0068 mV and the supply 0.02 mA to 0.04 mA lower. The higher gain lowers the preamp's output pole, which tau and the memory's step residue see. With the preamp tail from the reference the kick had risen from 3.04 mV, 2.24 mV and 3.62 mV, and the setup margin at slow_cold fell from 2.5 ps to 0.5 ps with the stronger keepers.

memory_mv holds only for the threshold after +/-1 mV decisions. After decisions near the threshold the threshold moves by 0.20 mV to 0.37 mV each way, which misses the 0.05 mV target (Memory).

The kick is common mode. Most of it comes from the master track pair turning on at the falling clock edge, which pulls charge from the preamp outputs, and the input pair's base-collector capacitance carries part of that to both inputs. We tried the following, each at all three corners unless noted.

| Attempt | kick_mv at tt | Worst corner | Kept |
|---|---|---|---|
| first schematic | 15.56 | | |
| feedthrough dummies on the switched emitter nodes | 8.57 | | yes |
| 30 uA bleeds in the master pairs | 7.84 | 8.32 (fast_hot) | yes |
| 100 uA bleeds in the master pairs (tt only) | 7.11 | | no, tau rose to 10.7 ps |
| master track switch at 10 um instead of 20 um (tt only) | 7.59 | | no, it costs headroom at slow_cold |
| 1.1 kOhm on the track switch gate, rising edge only (a fast pull-down for the falling one) | 7.05 | 7.05 (tt) | no |
| 610 Ohm on the track switch gate only | 4.03 | 4.03 (tt) | no, tau 10.8 ps at slow_cold |
| 1.1 kOhm on both master switch gates | 2.12 | 2.61 (fast_hot) | no, 8 wrong decisions at slow_cold |
| 610 Ohm on both master switch gates | 2.69 | 3.24 (fast_hot) | no, tau 7.3 ps at slow_cold |
| 450 Ohm on both master switch gates | 3.09 | 3.69 (fast_hot) | yes |

The kick figures in the table of attempts below were measured with the first converter and flip-flop. The largest lv voltage is on the PMOS of an inverter of the retiming latch (the one that drives an NMOS set device) during an edge, and stays under the 1.6 V row. The regeneration time constant includes the 20 ps transfer of the tail current, and is 6.8 ps at slow_cold, inside the 7 ps that the plan asks there but not the 3 ps stretch row. The largest Vce is on a follower, 1.149 V at slow_cold (xef.xqn).

## Memory

The clocked bench measures the memory in a second transient over 11 latching edges, run after the main one with the same clock. The input alternates between +1 mV and -1 mV for four latching edges, so that the latches leave the operating point, and then stands at +1 mV for two edges. It is switched to zero 10 ps to 20 ps after the second of them, like every input step of the main run, and the differential preamp output (pre_p less pre_n) is read 2 ps before the next latching edge. After one more decision high, the same is done with two decisions low. memory_mv is half the difference of the two reads divided by preamp_gain, which the bench takes from two DC operating points with the clock held low and +1 mV and -1 mV at the input pins. Taking half the difference removes the preamp's own offset, about -0.3 mV at the input at code 16.

memory_sign is +1 when decisions high leave a residue that favours high, which lowers the next threshold, -1 when they favour low, and 0 when the two reads agree exactly. The signed value is printed on a comment line. The figure reads only pre_p, pre_n, inp, inn and clkp. The bench fails the figure when a conditioning decision of the memory run does not follow its input on the master's outputs, 100 ps after its edge, so a comparator that decides the same way at every edge gives no memory_mv.

We ran the bench as drawn and on scratch copies of cells/cmp4g.spice with the named lines deleted. memory_sign was +1 in every run.

| Schematic | tt | slow_cold | fast_hot | wrong |
|---|---|---|---|---|
| as drawn, RE at 1.27 um | 0.0077 mV | 0.0107 mV | 0.0067 mV | 0 |
| as drawn, RE at half length | 0.0086 mV | 0.0114 mV | 0.0090 mV | 0 |
| latchtail devices removed (input step only) | 0.0067 mV | 0.0094 mV | 0.0058 mV | no decisions |
| XNP and XNN removed from master | 0.233 mV | 0.304 mV | 0.154 mV | 0 |
| XNP and XNN removed from slave, first converter and flip-flop | (0.0068 mV) | (0.0096 mV) | (0.0060 mV) | 7, 7 and 8 of 15 |
| XNP and XNN removed from both, first converter and flip-flop | (0.0077 mV) | (0.0110 mV) | (0.0066 mV) | 7, 7 and 8 of 15 |

The runs were made as follows:
- As drawn: `signoff run signoff/cmp4g.toml`, with the sense nodes and retiming latch. The rail-switched converter before them gave 0.0078 mV, 0.0107 mV and 0.0067 mV, and the rows with latch tails or the master's neutralization removed were run on it, not again since. The last two rows were run on the first converter and flip-flop. The memory is read at the preamp, and the rows that were run on both (as drawn, tails removed, master's neutralization removed) moved by 0.0001 mV to 0.0015 mV between them.
- Copies: `tclsh benches/clocked.tcl` with SIGNOFF_NETLIST on cells/qin.spice, rl.spice, tail.spice and tos.spice followed by the copy, SIGNOFF_HEADER on the corner's header.spice from the run above, SIGNOFF_DVDD at 1.2 V, 1.08 V or 1.32 V and SIGNOFF_VCM at 1.2 V.
- Latch tails removed: the same command, which then stops at tau_ps because the master never regenerates. Its memory run was read in the run folder with `baglet::clocked::memory` on the preamp outputs of memory.txt and the gain of `baglet::clocked::gain` on gain_pos.txt and gain_neg.txt. The bench's own `clocked::memory` refuses such a run, because it requires each conditioning decision to follow its input on the master's outputs.

As drawn, the figure is mostly the input step's own settling. With the latch tails removed nothing regenerates, and the same read gives 0.0009 mV to 0.0013 mV less than the working comparator, which is the latch's own share with neutralization. The row is met with the step residue counted in. (With the first converter and flip-flop the working comparator read 0.0001 mV to 0.0004 mV less than the step alone, so the share was below what this read separates.) The step residue is 0.0058 mV to 0.0094 mV, above the 0.005 mV that the stand-in's 5 mV step scales to, and near the read it decays with about 80 ps (tt), far slower than the preamp output node (33.8 ps on the copy below).

Without the master's neutralization the memory is 0.15 mV to 0.30 mV, three to six times the 0.05 mV target and 2.7 to 5.5 times the stand-in's figures. The test clocked-memory-hand explains the tt figure. When the master returns to track at the falling clock edge, its 0.295 V differential swing reaches each preamp output through the 3.71 fF base-collector capacitance of the track device on it. On the 85.3 fF of the node, which includes the track pair's Miller capacitance, that is a step of 12.8 mV. With R of 396 Ohm it decays with 33.8 ps for the 110 ps from the return to the read, and through the gain of 2.38 that gives 0.209 mV at the input against 0.227 mV from the bench with the first converter and flip-flop, and 0.233 mV with the rail-switched converter. The return comes 13 ps after the falling clock edge, while the tail current moves through the gated switches.

Without the slave's neutralization the comparator decides the same way at every edge, as in the first clocked runs (Stages), so the figures in parentheses measure no memory.

memory_mv reads the threshold after +/-1 mV decisions only. After decisions near the threshold, which a calibration trial with its inputs shorted makes, the threshold moves far more, toward the previous decisions. With the input stepped by 0.02 mV a period from -0.22 mV to +0.98 mV and back, the decisions turned high at +0.61 mV going up and low at -0.11 mV going down at tt, 0.72 mV apart, and 0.64 mV to 0.74 mV apart at slow_cold, fast_hot and ss, 125 C, vcc 1.425 V, dvdd 1.08 V. With 0.1 mV steps the two turns were 0.40 mV to 0.50 mV apart at the same corners. Half the distance between the turns, the measure that memory_mv takes, is 0.20 mV to 0.37 mV, 4 to 7 times the 0.05 mV target, so decisions near the threshold miss it. The residual budget does not count this shift yet (cmp4g trim budget notes, Acceptance on the decision's offset). The runs are those listed under Ports, read on outp at the capture point. outn gave the same decisions, except at ss, 125 C, where it was still switching on the decisions at the turns.

## Corner crossings

The clocked bench was run once at these crossings on the schematic, outside CI, with `signoff sim signoff/cmp4g.toml clocked --samples 0 -j 1 --corner CORNER --at ...`, one --at for each setting (for example `--corner fast_hot --at vdd=1.425 --at dvdd=1.08`). Resistor and capacitor corners against the transistors were not run, because `--at` sets only temperature and parameters.

| Corner and crossing | kick_mv | lv_vmax_v | lv_settled_ratio | tau_ps | setup_margin_ps | wrong |
|---|---|---|---|---|---|---|
| fast_hot at vdd 1.425 V and dvdd 1.08 V (fast and hot at low supply) | 3.29 | 1.154 | 1.012 | 6.11 | 39.5 | 0 |
| fast_hot with dvdd 1.08 V | 3.54 | 1.164 | 1.012 | 5.94 | 39.5 | 0 |
| fast_hot at vdd 1.425 V | 3.15 | 1.426 | 1.003 | 5.56 | 54.5 | 0 |
| slow_cold at vdd 1.575 V and dvdd 1.08 V | 3.17 | 1.193 | 1.006 | 6.48 | 1.5 | 0 |
| slow_cold with dvdd 1.32 V | 3.34 | 1.409 | 1.007 | 5.76 | 33.5 | 0 |
| fast_hot at -40 C | 3.69 | 1.420 | 1.007 | 6.28 | 56.5 | 0 |
| slow_cold at 125 C | 3.63 | 1.178 | 1.007 | 9.39 | 0 | 0 |

These figures come from scratch copies of the bench with corner headers written like signoff's, on the present schematic (the runs are not kept). Every decision is right. lv_settled_ratio is above 1.01 only at fast_hot with dvdd 1.08 V, at either vcc, which is listed in signoff/pending with the crossings study. The 1.016 at slow_cold with dvdd 1.32 V of the first converter sizing came from a start at the slave's unstable equilibrium (Settled lv stress). The project rows crossing_wrong, crossing_lv_settled and crossing_lv_stress in signoff/cmp4g.toml hold the cases that failed before in CI: ss at 85 C and 125 C with dvdd 1.08 V at both vcc ends, and slow_cold with dvdd 1.32 V. In `signoff run signoff/cmp4g.toml` every decision is right at the four ss crossings, lv_settled_ratio is 1.0065 to 1.0095 there, and lv_vmax_v is 1.409 V with dvdd 1.32 V at slow_cold.

### Crossing study

`make crossing-study` runs the clocked bench at the 145 crossings of benches/crossing_study.tcl (MOS tt, ss, ff, sf and fs; res, cap and hbt together at typ, bcs and wcs; -40 C, 27 C and 125 C; vcc and dvdd at 1.575 V and 1.08 V, 1.425 V and 1.08 V, and 1.425 V and 1.32 V; ibias 110 uA, and 90 uA at -40 C; and res against cap at 125 C with vcc 1.575 V and dvdd 1.08 V for every MOS corner), each from both of the slave's starts, through signoff/crossing_study.toml, which the script writes. It writes the table of the Crossing study of the clocked bench, worst first.

On the present schematic, with RE at half length (`make crossing-study`, 2026-12-26, 17 minutes on six cores), every decision of the 290 runs was right, and the supply (at most 5.52 mA), lv peak (at most 1.440 V) and Vce (at most 1.190 V) held. lv_settled_ratio was above 1.01 at 77 of the 145 crossings, from either start, the same count as in the first study with RE at 1.27 um:
- on the retiming latch at every MOS corner with dvdd 1.08 V, worst 1.066 at sf, bcs, -40 C, vcc 1.425 V, on its input inverter (xff.xipp). In the first study's run there the losing sense node sagged to 0.66 V in the evaluate phase, the latch nodes finished their transition about 15 ps before the next edge, and the falling latch node pulled the inverter output to -0.1 V through the set device's dummy, whose gate it drives;
- on the fold's diode and its mirror at ss with vcc 1.575 V, worst 1.034 at res wcs with cap bcs, 125 C (xcm.xna);
- setup_margin_ps, the retiming latch's settled margin before the next latching edge, was 0 ps at 28 runs, both starts of 14 ss crossings, every one with dvdd 1.08 V, at all three temperatures; away from ss the smallest was 10.5 ps (fs, bcs, -40 C, vcc 1.575 V).

The fold's diodes stand highest at 1.138 V, above the lowest dvdd of 1.08 V, at ss, wcs, 125 C, vcc 1.575 V, dvdd 1.08 V, 10 ps after the first latching edge, and at 1.137 V at ss with res wcs against cap bcs there (the largest of v(xdut.xcm.da) and v(xdut.xcm.db) in each run's table, run.txt, of the study's run folders, found with a short NumPy script that is not kept, the same in both studies; the study's table does not carry it).
In the first study, at two crossings, ss, typ, 27 C, vcc 1.425 V, dvdd 1.32 V, and ss, bcs, -40 C, vcc 1.575 V, dvdd 1.08 V, one of the bench's operating points failed to converge from either start. The bench now runs such a run once more with the slave's starting decision also given as a .nodeset (its report says so), and those four runs finished that way (in the present study one run needed it, sf, typ, 27 C, vcc 1.575 V, slave low); the first study, without the second attempt, had the same figures at every other run. With the .nodeset on every run instead, a run at fs, bcs, 27 C failed, and at the 37 runs of the attempts' trial set that finished both ways the wrong decisions and lv_settled_ratio were the same, and no other figure of the bench moved by more than 0.01 % (memory_mv and tau_ps in their fifth or sixth digit).

The six corners of signoff/cmp4g_crossings.toml read lv_settled_ratio 1.0128 to 1.0656 with every decision right (`signoff run signoff/cmp4g_crossings.toml`, 2026-12-26); the worst, at sf, bcs, -40 C, was 1.0655 with RE at 1.27 um.

### Loaded and 4.4 GHz entries

signoff/cmp4g.toml runs the clocked bench twice more: clocked_loaded with `--load-ff 4`, 4 fF to vss on every net of the converter and the retiming latch (their devices' nets other than the rails and clocks, 24 nets), which stands in for the extracted wiring (design review RW4), and clocked_fast with `--clock-ghz 4.4` (HB2). Their rows hold at the three corners and at the crossing rows. On the schematic (`signoff sim signoff/cmp4g.toml clocked clocked_loaded clocked_fast --samples 0`, 2026-12-26) the sign of outp less outn is right on every decision at 4.4 GHz, which is all that wrong counts. At ss, 125 C, vcc 1.425 V the outputs are still switching at the read point, and outn stands above dvdd/2 there on every decision high (8 of the 16), so decisions read on each output fail there (the runs listed under Ports). With the load the comparator makes 8 to 16 wrong decisions of 16 at ss with 85 C and 125 C and dvdd 1.08 V, and lv_settled_ratio reaches 1.030 at slow_cold and 1.018 to 1.023 at those crossings. The supply (at most 5.76 mA), kick (at most 3.97 mV) and lv peak (at most 1.393 V) hold with the load. The misses are listed in signoff/pending. In the loaded run at ss, 125 C, vcc 1.425 V (the run of the attempts' trial set, corner ci_ss125_1425) the followers differ by only 0.24 V, so the losing fold diode still stands at 0.63 V and carries a large share of the tail; its mirror pulls the losing sense node down to 0.45 V in the evaluate phase, the precharge takes the whole of the other phase, the inverter on the losing side never goes low, and the latch nodes and the outputs stay between the rails.

### Converter and retiming latch: attempts

Each attempt but the last ran the clocked bench from both slave starts at twelve of the worst crossings of the study (`signoff sim signoff/crossing_study.toml clocked clocked_high --corner C -D netlist=TRIAL`), 24 runs. The trial netlists were copies of the schematic with the sizes below changed and are not kept. Every decision was right in every attempt.

| Attempt | Change | Worst lv_settled_ratio, where | Smallest setup margin |
|---|---|---|---|
| schematic with RE at 1.27 um | | 1.065, sf, bcs, -40 C, vcc 1.425 V, input inverter | 0 ps |
| 1 | sense-node keepers 2.4 um (from 1.2 um) | 1.035, ss, bcs, -40 C, output inverter | 0 ps |
| 1a | and input inverter NMOS 1 um (from 0.5 um) | 1.058, same crossing, output inverter | 0 ps |
| 1b | and set 4 um, reset 3 um (from 3 um and 2 um) | 1.058, same | 0 ps |
| 1c | attempt 1 with output inverters twice as wide | 1.060, same | 0 ps |
| 1d | 1c with the latch 1.5 times as wide | 1.070, same | 0 ps |
| 2 | attempt 1 with the latch's keepers at half width | 1.033, ss, res wcs, cap bcs, 125 C, vcc 1.575 V, fold diode | 11.5 ps |
| 2a | the present schematic with the latch's keepers at half width | 1.055, sf, bcs, -40 C, input inverter | 15.5 ps |
| 2b | attempt 2 without the four latch dummies | 1.049, fs, bcs, 27 C, latch keeper | 25.5 ps |
| 2c | attempt 2 with precharge devices twice as wide | 1.075, ss, bcs, -40 C, input inverter | 8.5 ps |
| 2d | 2b and 2c together | 1.052, ss, bcs, -40 C, set device | 19.5 ps |
| 3 | attempt 2 with fold diodes 2.5 um and mirrors 10.7 um (ratio kept) | 1.026, ss, wcs, 125 C, vcc 1.575 V, reset device | 6.5 ps |
| 3a | attempt 2 with fold diodes 2.5 um, mirrors as they are | 1.037, ss, bcs, -40 C, output inverter | 3.5 ps |
| 3b | attempt 2 with fold diodes 3.5 um and mirrors 15 um | 1.055, same | 1.5 ps |
| 3c to 3i | attempt 3 with the latch's keepers at 0.7 and 1.0 of their width, set 3 or 4 um, reset 2 or 3 um, sense-node keepers 1.8 or 2.4 um, seven sizings | 1.031 to 1.067, at ss or sf, -40 C | 0 ps to 1.5 ps |
| 3j | attempt 3 with the latch's keepers at 0.6 of their width; stopped after 10 of its 24 runs | 1.024 in those runs, sf, bcs, -40 C, input inverter | 22.5 ps in those runs |
| 4 | the present schematic with the fold pair 48 um wide (from 24 um), run on the twelve crossings and on the seven corners and ss crossing rows of signoff/cmp4g.toml with and without the load, 38 runs | 1.044, ss, res wcs, cap bcs, 125 C, vcc 1.575 V, fold mirror; 8 wrong decisions without the load at ss, 125 C, vcc 1.425 V | 0 ps |
| 5 | the present schematic with a fourth slave tail unit, for a larger follower swing; the same 38 runs as attempt 4 | 1.049, ss, res wcs, cap bcs, 125 C, vcc 1.575 V, fold diode; 1.010 at tt and 1.012 at ss, 125 C, vcc 1.575 V on rows met today; with the load 8 wrong decisions at three ss crossing rows | 0 ps |
| 6 | attempt 5 with fold diodes 2.5 um and mirrors 10.7 um; the same 38 runs | 1.037, ss, bcs, -40 C, output inverter; 1.013 at slow_cold and 1.011 at tt on rows met today; with the load 8 to 16 wrong decisions at the four ss crossing rows | 0 ps |

Attempt 3, the best on those twelve crossings, was then run on the rows of signoff/cmp4g.toml and broke rows met today: lv_settled_ratio 1.022 at tt and 1.018 at slow_cold, and 1.021 to 1.023 at the four ss crossing rows, with the load 8 wrong decisions at ss, 125 C, vcc 1.425 V. So the schematic stays as it is. What the attempts show: the losing sense node sags to 0.64 V to 0.71 V in the evaluate phase, because the losing fold diode still carries current that its mirror copies about four times, and a stronger sense-node keeper holds it up but slows the winner at ss, -40 C. The latch's keepers set how fast it flips and how far a sense node's slow precharge ramp drives the held latch node past dvdd through the set device's gate; no width serves both at every MOS corner. And the input inverter's output is driven below ground or above dvdd through the gate of the set device's dummy, whose channel the latch node swings. The next attempts were in the converter, below.

The attempts below ran the clocked bench from the slave's low start at six crossings of the study (sf, ss and tt with bcs at -40 C and vcc 1.425 V, fs with bcs at 27 C and vcc 1.425 V, and ss with wcs, or res wcs against cap bcs, at 125 C and vcc 1.575 V, all with dvdd 1.08 V), six runs each, on copies of the schematic that are not kept (2026-12-26).

| Attempt | Change | Result |
|---|---|---|
| 7 | cross-coupled lv NMOS on the fold diodes, drain on one diode and gate on the other, 0.6 um and 1.0 um | the losing diode falls to 0.34 V and the losing sense node stays at 1.00 V to 1.03 V through evaluation at sf, bcs, -40 C (0.66 V before), so the input inverter is no longer the worst there; but 1.035 at -40 C on the sense node's mirror at the first edge, where the held-high losing node is carried to 1.096 V by the clock edge, and 1.073 (0.6 um) and 1.120 (1.0 um) at ss, 125 C, vcc 1.575 V in the bench's held operating points, where the cross device pulls the losing diode to 0.11 V and the fold pair's device holds the common node's 1.27 V less that |
| 8 | attempt 7 with a diode-connected lv NMOS floor under the cross devices, one shared (1 um to 16 um) or one a side (2 um to 16 um) | no effect; the floor stands near a threshold at -40 C, the losing diode stays at 0.69 V, and the input inverter reads 1.063 to 1.075 at sf, bcs, -40 C |
| 9 | the two evaluate nodes joined, with 64 um, 40 um or 32 um of switch | 1.061 to 1.073 at sf, bcs, -40 C, input inverter |
| 10 | a retiming latch set by NMOS devices only (the PMOS set devices and their dummies removed, input inverters 1/1 um or 0.8/1.5 um, set devices 2 um or 3 um, latch PMOS 1.2 um or 1.7 um), with and without attempt 7 | 8 or 16 wrong decisions of 16 at the ss crossings |
| 11 | attempt 7 with a 36 um or 48 um fold pair, precharge dummies of 0.5 um, 1 um or none, and fold diodes of 2.5 um with 10.7 um mirrors | best with 0.6 um cross devices, a 48 um pair, 2.5 um diodes and no precharge dummies: 1.016 at both ss, 125 C crossings, but 1.043 at sf, bcs, -40 C on the input inverter, where the weaker cross devices leave the losing diode at 0.60 V to 0.68 V; without the precharge dummies both sense nodes are carried to 1.10 V and 1.12 V at the evaluate edge |
| 12 | a coordinate search from 1.2 um cross devices, 2.5 um diodes and a 48 um pair, on the six crossings, tt, slow_cold and fast_hot, and the loaded ss, 125 C, vcc 1.425 V and ss, 85 C, vcc 1.575 V rows (11 runs a point) | the first six points read 1.054 to 1.071 and 16 wrong decisions of 16 in both loaded runs, with 1.043 to 1.061 at slow_cold; stopped |

The cross-coupled devices remove the sag, which confirms the mechanism, but they pull the losing diode towards ground whenever the pair is fully switched, and at ss, 125 C, vcc 1.575 V the fold pair's common node stands at 1.27 V, so the lv PMOS then holds more than dvdd. A floor that keeps the diode up also keeps it up at -40 C, where the threshold is highest. No attempt kept the rows met today, and the loaded ss rows fail with every variant, so the schematic is unchanged and the crossings and loaded rows stay listed in signoff/pending.

## Area estimate

No part of cmp4g beyond the primitives is drawn. The estimate takes the drawn cells' areas (qin 546 um2, rl 861 um2, tail 421 um2, tos 1612 um2, in Primitives) and, for the rest, the area per unit of those cells with their rings: 91 um2 per npn13G2 unit (qin), 60 um2 per 20/1 um hv unit (tail) and 86 um2 per rppd segment (rl).

| Part | Estimate | Budget |
|---|---|---|
| input pair, two qin | 1092 um2 | 1100 um2 |
| preamp loads and degeneration resistors | 1033 um2 | 1000 um2 |
| master and slave latches with loads and neutralization | 1920 um2 | 2000 um2 |
| followers and their sources | 270 um2 | 300 um2 |
| tails, bias, bleeds and trim current mirrors | 1230 um2 | 900 um2 |
| trim DAC and its level shifters | 1760 um2 | 1500 um2 |
| CML-to-CMOS and retiming latch | 250 um2 | 400 um2 |
| preamp and trim reference (gmref) | 2934 um2 | 400 um2 |
| sum before wiring | 10489 um2 | 7600 um2 |

Four parts are over their lines. Three of them were found by the review of the primitives (design review, case PR3). The fourth is the reference, whose estimate is 560 um2 for its four npn13G2 (71 um2 per Nx 1 and 209 um2 per Nx 8, scaled from the qin unit by the PCell's box), 1204 um2 for 14 rppd segments and 1174 um2 for 15 hv PMOS units of 20/1 um, four of 17.8/1 um and the start-up devices, each at the density of the drawn cells with their rings. The degeneration segments at half length count half of an rl segment each (43 um2). With the plan's 1700 um2 for wiring and rings the estimate is 12189 um2, which is over the specification's 10000 um2, so the reference cannot be drawn as it stands. The ways to pay for it, none tried yet, are PMOS units of 10/0.5 um (a quarter of the area, with about twice the threshold mismatch), a string of plain segments with two dummies in one ring instead of the rl density, and fewer segments at more core current, which the 0.32 mA left at fast_hot limits. This is listed in signoff/pending with the area row. The converter and retiming latch line counts about 205 um of lv gate width (64 um of it in the evaluate switches and 32 um in their dummies) and the 180/0.5 um hv tail, at about the density of the drawn tail cell.

## Simulation rate and CI time

The clocked bench now runs ngspice on one thread (the kit's OSDI models took two until `set num_threads=1` was added to the bench's .spiceinit) and adds the memory transient (2.6 ns at 2 ps). `signoff sim signoff/cmp4g.toml clocked --samples 0 --corner tt -j 1` ran its six tt runs (the corner and the crossing rows' settings) in 110 s, about 18 s a run. `signoff run signoff/cmp4g.toml` makes eleven such runs, the three corners, the five crossings and the fault's three, and took 41 s on a machine of eight cores. The whole of .ci/run took 165 s on a clean clone there (CI wall time printed by .ci/run), and the closing note of each issue records it again.

The trimdac bench finds the 32 nulls in two DC sweeps of 64 points (cmp4g trim budget notes, Trimdac bench). On one core at slow_cold a run takes 14.4 s without mismatch and 23.3 s at sample 2, against 21.2 s for a clocked run, 2.7 s per simulated ns; sample 1, whose first pass stops and runs again with 500 iterations a point, takes 48.7 s (same notes, Time on one core). The earlier bench took about 2.5 minutes a slow_cold sample.

On 2026-12-26 `.ci/run` on a clean clone with an empty HOME, pinned to two cores (`taskset -c 0,1`), was green in 881 s (CI wall time), while a crossing study ran on six other cores of the same machine: `signoff run signoff/cmp4g.toml` spent 319 s in spec and 380 s in faults, where the 24 trimdac runs of trim_msb_half go one after another. In spec the trimdac runs took 6 s to 54 s (19 s on average) and the clocked runs 19 s to 24 s, two at a time. The verdicts were those of the earlier bench: the smallest range 6.652 mV at slow_cold sample 4, every sample monotonic, and trim_msb_half caught on all 24 samples.

With the loaded and 4.4 GHz entries and signoff/cmp4g_crossings.toml added, `.ci/run` on a clean clone pinned to two cores was green in 1177 s (2026-12-26, with other runs on four more cores of the machine for part of it): `signoff run signoff/cmp4g.toml` spent 501 s in spec and 400 s in faults, and `signoff run signoff/cmp4g_crossings.toml` 65 s in spec. Run again on the same checks with nothing else on the machine (commit baec05d), it was green in 1144 s: 502 s in spec and 362 s in faults for cmp4g, 54 s for cmp4g_crossings, and about 230 s for make, make test and prims.
