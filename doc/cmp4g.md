# cmp4g schematic

cmp4g is drawn at transistor level in cells/cmp4g.spice. The preamp uses the cells qin, rl, tail and tos from their own netlists, and every other stage is a subcircuit of its own in the same file. Only kit devices are used (npn13G2, rppd, sg13_hv_nmos, sg13_hv_pmos, sg13_lv_nmos, sg13_lv_pmos). The layout does not exist yet, so every figure below comes from the schematic.

## Stages

| Stage | Subcircuit | Devices and sizes |
|---|---|---|
| preamp | two qin, rl, degen, tail | qin placed twice in parallel (four Nx 2 units a side), one rppd segment of 4 um by 1.27 um per side as RE, rl as loads, tail (1:4, 20/1 um units) |
| trim | tos, five shifter | tos outa on pre_p and outb on pre_n; each shifter is an hv inverter on dvdd and a cross-coupled hv pair on vcc |
| master latch | master | Nx 2 track and cross pairs, Nx 2 neutralization devices, rppd loads of 2 um by 1.7 um, lv switches of 20 um with their gates fed through 450 Ohm of rppd, half-width feedthrough dummies, 30 uA bleeds |
| slave latch | slave | the same form with rppd loads of 2 um by 2.8 um, lv switches of 12 um, neutralization devices and bleeds of a few uA |
| latch tails | latchtail | five 20/1 um hv units for the master, three for the slave, gates on the bias line |
| followers | followers | one Nx 1 npn13G2 per slave output, 24/1 um hv sources |
| CML to CMOS | tocmos | hv PMOS tail of 180/0.5 um from vcc, lv PMOS pair of 12/0.13 um in an nwell tied to its sources, lv NMOS mirror with a sink on its diode, lv keeper on ff_d |
| retiming | dff | clocked-inverter master-slave flip-flop on dvdd with an input stage of 6/1.5 um, output inverters of 3/1.5 um |
| bias | biasgen | ibias into a 20/1 um hv diode, 50 uA into an hv PMOS diode, 250 uA into the tail's reference, ibias / 27.5 into the trim reference |

The input pair is qin placed twice, which gives four Nx 2 units a side and the 1.98 mV of pair sigma at 27 C that the offset budget counts (baglet architecture, Offset and trim budget). A third placement stays in reserve until the memory and the trim study show whether it is needed, and the area estimate below leaves room for it.

The nets pre_p, pre_n (preamp outputs), mst_p, mst_n (master outputs), slv_p, slv_n (slave outputs), bias (bias line) and ff_d (flip-flop input) are plain nets of the top cell, so the bench probes them by the same names on the extracted netlist.

Three changes to the plan's stages came from the first clocked runs:
- The slave's track pair turns on at the master's latching edge. Its base-collector capacitance kicked the master outputs by about 5 mV toward the slave's last decision, which made the master decide low on every edge at tt. The slave therefore carries neutralization devices like the master.
- The lv switch under the master track pair coupled the clkn edge into the off pair's emitters and kicked them up by 0.35 V, which reached the inputs as a 15 mV common-mode kick. Half-width dummies with drain and source tied, driven by the opposite clock, now sit on both switched emitter nodes of each latch.
- With the clock's own 20 ps edges on the master switches, the track pair still pulled the preamp outputs' common mode down by about 25 mV within 10 ps of turning on, and both inputs followed by up to 8 mV. The master's switch gates are therefore fed through 450 Ohm of rppd (a time constant near 20 ps). The master decides about 20 ps later, which the timing below includes.

The converter departs from the plan in one place. The plan's PMOS pair was taken as hv, but an hv PMOS of 10/1 um carries only 47 uA at 1.2 V of VSG, and a pair wide enough for the converter's current loaded the followers so much that no decision reached the flip-flop in a period. The pair is lv instead, in an nwell tied to its common source, so no terminal of it rises above that node, which sits one lv VSG above the lower follower output (1.12 V to 1.19 V at the three corners).

The converter has no working dvdd clamp yet. When PMOS B is on, its tail current has no path out of ff_d but the keeper into dvdd, so ff_d and the common node rise together until the hv tail leaves saturation. 5 ps before the clock edges ff_d reaches 1.281 V at tt, 1.236 V at slow_cold and 1.325 V at fast_hot, 1.07, 1.14 and 1.004 times dvdd, so the lv_settled row (at most 1.01) would fail at tt and slow_cold. lv_stress holds. We tried four clamps, and none is kept:
- A replica clamp on the common node, an hv NMOS with its gate one VGS above dvdd. The kit's hv NMOS needs more than vcc less dvdd for that VGS, so its gate sat at vcc and the common node fell to 0.8 V.
- Both sides of the pair folded into lv NMOS diodes, with a cross-coupled stage on dvdd after them, so no current from vcc reaches a node that is not held at one VGS. The diode nodes moved too slowly (about 200 ps for a swing) and the flip-flop missed 7 of 15 decisions at every corner, through five sizings.
- The keeper itself: holding ff_d within 1% of dvdd while it carries the tail current needs a keeper of about 25 Ohm.
- A PMOS clamp from ff_d to ground (16 um), its gate one VSG under dvdd, set by a 1 um replica diode on 10 uA and a 20/2 um lv NMOS as the gate's capacitor. It held ff_d at 0.997, 1.006 and 0.970 times dvdd before the edges at tt, slow_cold and fast_hot, with every decision right. It cut the setup margin to 48.5 ps at slow_cold, and the flip-flop then missed 8 of 15 decisions at ss and 125 C and at slow_cold with vdd 1.575 V and dvdd 1.08 V. It is the nearest to a working clamp so far.
A clamp of that kind on a faster output path, or a converter whose output never carries the tail current, comes with the lv_settled row.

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
| converter common node | 1.120 V | 1.153 V |

The master tail keeps 0.24 V at the end of the track phase at slow_cold, about the 0.25 V of the plan, and delivers 0.89 mA at DC (table below). The lowest bias line voltage during clocking (bias_min_v) is 1.113 V at slow_cold, 1.087 V at tt and 1.070 V at fast_hot.

## Current per branch

DC operating point with the clock held low, inputs at vcm and code 16, on a copy of the schematic with zero-volt sources in each branch (a scratch deck, not kept).

| Branch | tt | fast_hot |
|---|---|---|
| preamp tail | 0.873 mA | 1.002 mA |
| master tail | 1.088 mA | 1.264 mA |
| slave tail | 0.661 mA | 0.766 mA |
| followers | 0.547 mA | 0.625 mA |
| converter tail (vcc) | 0.418 mA | 0.467 mA |
| bias branches | 0.290 mA | 0.328 mA |
| trim DAC and bleeds (vcc less the above) | 0.118 mA | 0.132 mA |
| dvdd (keeper and flip-flop, static) | 0.048 mA | 0.097 mA |
| vcc and dvdd at DC | 4.043 mA | 4.680 mA |

The clocked bench's supply_ma, the mean over whole periods at 4 GHz, is 4.116 mA at tt, 3.425 mA at slow_cold and 4.760 mA at fast_hot (`signoff run signoff/cmp4g.toml`). The test clocked-supply-branches compares the bench's own supply sum with 24 sense branches of this kind at tt.

## Timing

From the same runs, over the 15 latching edges after the first four periods.

| Event, after the latching edge | slow_cold | fast_hot | tt |
|---|---|---|---|
| master differential reaches 100 mV | 45 ps to 49 ps | 38 ps to 43 ps | 39 ps to 44 ps |
| slave output at 90% of its swing | 73 ps to 78 ps | 58 ps to 63 ps | 63 ps to 68 ps |
| ff_d within 10% of dvdd of the decision's rail, or beyond it | 118 ps to 138 ps | 116 ps to 130 ps | 121 ps to 124 ps |
| setup margin to the next rising edge | 111 ps to 132 ps | 119 ps to 134 ps | 127 ps to 129 ps |

ff_d counts as settled once it is within 10% of dvdd of the rail its decision drives it to, or beyond that rail, because a high ff_d settles above dvdd (see the converter above). The smallest margin, 111 ps at slow_cold, leaves room for the extracted wiring. The earlier figures in this section (80 ps and 65 ps) were measured with a band around ff_d's own value at the edge, as are the margins in the crossings table below. With two thirds of the converter's current and a 3 um input stage in the flip-flop the margin was 80 ps at slow_cold, and at ss and 125 C the flip-flop missed 8 of 15 decisions (Corner crossings). An earlier trial with 1.1 kOhm on the master's switch gates left 65 ps, and the flip-flop then missed 8 of 15 decisions at slow_cold, so its setup time there lies between 65 ps and 80 ps by this measure.

## Clocked figures

`signoff run signoff/cmp4g.toml` on the schematic, without mismatch. The bench drives 4 GHz complementary clocks with 20 ps edges, feeds each input from vcm through 200 Ohm, steps the differential source between +1 mV and -1 mV every period, holds the trim code at 16 (trim4 high) and loads each output with 5 fF. It runs 21 periods, and every figure but vce_max_v and lv_vmax_v skips the first four. memory_mv and preamp_gain come from a second transient and two more operating points (Memory).

| Figure | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| kick_mv | 3.10 | 2.31 | 3.68 | at most 5 |
| supply_ma | 4.12 | 3.42 | 4.76 | at most 6 |
| vce_max_v | 1.137 | 1.159 | 1.062 | at most 1.5 |
| lv_vmax_v | 1.415 | 1.289 | 1.526 | at most 1.6 |
| bias_min_v | 1.087 | 1.113 | 1.070 | none |
| tau_ps | 5.69 | 6.80 | 5.28 | at most 3, stretch |
| setup_margin_ps | 126.5 | 111.5 | 119.5 | none |
| wrong | 0 | 0 | 0 | none |
| memory_mv | 0.0063 | 0.0093 | 0.0054 | at most 0.05, stretch |
| preamp_gain | 2.404 | 2.557 | 2.187 | none |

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

The largest lv voltage is on a stacked device of the flip-flop during an edge, and stays under the 1.6 V row. The regeneration time constant includes the 20 ps transfer of the tail current, and is 6.8 ps at slow_cold, inside the 7 ps that the plan asks there but not the 3 ps stretch row. The largest Vce is on the positive follower, 1.16 V at slow_cold.

## Memory

The clocked bench measures the memory in a second transient over 11 latching edges, run after the main one with the same clock. The input alternates between +1 mV and -1 mV for four latching edges, so that the latches leave the operating point, and then stands at +1 mV for two edges. It is switched to zero 10 ps to 20 ps after the second of them, like every input step of the main run, and the differential preamp output (pre_p less pre_n) is read 2 ps before the next latching edge. After one more decision high, the same is done with two decisions low. memory_mv is half the difference of the two reads divided by preamp_gain, which the bench takes from two DC operating points with the clock held low and +1 mV and -1 mV at the input pins. Taking half the difference removes the preamp's own offset, about -0.3 mV at the input at code 16.

memory_sign is +1 when decisions high leave a residue that favours high, which lowers the next threshold, and -1 otherwise. The signed value is printed on a comment line. The figure reads only pre_p, pre_n, inp, inn and clkp. A comparator that decides the same way at every edge still gives a figure, so memory_mv counts only where the same run has wrong at 0.

We ran the bench as drawn and on scratch copies of cells/cmp4g.spice with the named lines deleted. memory_sign was +1 in every run.

| Schematic | tt | slow_cold | fast_hot | wrong |
|---|---|---|---|---|
| as drawn | 0.0063 mV | 0.0093 mV | 0.0054 mV | 0 |
| latchtail devices removed (input step only) | 0.0067 mV | 0.0094 mV | 0.0058 mV | no decisions |
| XNP and XNN removed from master | 0.227 mV | 0.299 mV | 0.153 mV | 0 |
| XNP and XNN removed from slave | (0.0068 mV) | (0.0096 mV) | (0.0060 mV) | 7, 7 and 8 of 15 |
| XNP and XNN removed from both | (0.0077 mV) | (0.0110 mV) | (0.0066 mV) | 7, 7 and 8 of 15 |

The runs were made as follows:
- As drawn: `signoff sim signoff/cmp4g.toml clocked --samples 0 --corner tt,slow_cold,fast_hot -j 3`.
- Copies: `tclsh benches/clocked.tcl` with SIGNOFF_NETLIST on cells/qin.spice, rl.spice, tail.spice and tos.spice followed by the copy, SIGNOFF_HEADER on the corner's header.spice from the run above, SIGNOFF_DVDD at 1.2 V, 1.08 V or 1.32 V and SIGNOFF_VCM at 1.2 V.
- Latch tails removed: the same command, which then stops at tau_ps because the master never regenerates. Its memory run was read in the run folder with `clocked::memory [baglet::clocked::read_table memory.txt] [baglet::clocked::read_point gain_pos.txt] [baglet::clocked::read_point gain_neg.txt] DVDD` after sourcing benches/clocked.tcl.

As drawn, the figure is the input step's own settling. With the latch tails removed nothing regenerates, and the same read gives 0.0001 mV to 0.0004 mV more than the working comparator at every corner. The latch's own share with neutralization is therefore below what this read separates, and the row is met with the step residue counted in. The step residue is 0.0058 mV to 0.0094 mV, above the 0.005 mV that the stand-in's 5 mV step scales to, and near the read it decays with about 80 ps (tt), far slower than the preamp output node (33.8 ps on the copy below).

Without the master's neutralization the memory is 0.15 mV to 0.30 mV, three to six times the 0.05 mV target and 2.7 to 5.5 times the stand-in's figures. The test clocked-memory-hand explains the tt figure. When the master returns to track at the falling clock edge, its 0.295 V differential swing reaches each preamp output through the 3.71 fF base-collector capacitance of the track device on it. On the 85.3 fF of the node, which includes the track pair's Miller capacitance, that is a step of 12.8 mV. With R of 396 Ohm it decays with 33.8 ps for the 110 ps from the return to the read, and through the gain of 2.38 that gives 0.209 mV at the input against 0.227 mV from the bench. The return comes 13 ps after the falling clock edge, while the tail current moves through the gated switches.

Without the slave's neutralization the comparator decides the same way at every edge, as in the first clocked runs (Stages), so the figures in parentheses measure no memory.

## Corner crossings

The clocked bench was run once at these crossings on the schematic, outside CI, with `signoff sim signoff/cmp4g.toml clocked --corner CORNER --samples 0 --at ...`. Resistor and capacitor corners against the transistors were not run, because `--at` sets only temperature and parameters.

| Corner and crossing | kick_mv | lv_vmax_v | tau_ps | setup_margin_ps | wrong |
|---|---|---|---|---|---|
| fast_hot at vdd 1.425 V and dvdd 1.08 V (fast and hot at low supply) | 2.97 | 1.259 | 6.11 | 102.5 | 0 |
| fast_hot with dvdd 1.08 V | 3.03 | 1.356 | 5.88 | 92.5 | 0 |
| fast_hot at vdd 1.425 V | 3.33 | 1.526 | 5.55 | 120.5 | 0 |
| slow_cold at vdd 1.575 V and dvdd 1.08 V | 2.37 | 1.423 | 6.83 | 83.5 | 0 |
| slow_cold with dvdd 1.32 V | 2.80 | 1.580 | 5.90 | 113.5 | 0 |
| fast_hot at -40 C | 2.92 | 1.564 | 6.30 | 141.5 | 0 |
| slow_cold at 125 C | 3.23 | 1.319 | 9.35 | 55.5 | 0 |

At ss and 125 C with dvdd 1.08 V the master decides about 80 ps after the edge, and with the first converter and flip-flop 8 of 15 decisions were missed. The converter now carries 1.5 times its first current and the flip-flop's input stage has 6 um PMOS, and all seven crossings decide correctly. A static keeper in place of the flip-flop's clocked ones was tried and missed 7 of 15 decisions at slow_cold, and a transmission-gate flip-flop loaded ff_d and missed 8 there. The lv peak comes within 0.02 V of the 1.6 V row with dvdd at 1.32 V and the HBTs and MOS cold, on a stacked PMOS of the flip-flop's keepers during an edge. That case stands as a finding for the crossings study.

## Area estimate

No part of cmp4g beyond the primitives is drawn. The estimate takes the drawn cells' areas (qin 546 um2, rl 861 um2, tail 421 um2, tos 1612 um2, in Primitives) and, for the rest, the area per unit of those cells with their rings: 91 um2 per npn13G2 unit (qin), 60 um2 per 20/1 um hv unit (tail) and 86 um2 per rppd segment (rl).

| Part | Estimate | Budget |
|---|---|---|
| input pair, two qin | 1092 um2 | 1100 um2 |
| preamp loads and degeneration resistors | 1205 um2 | 1000 um2 |
| master and slave latches with loads and neutralization | 1920 um2 | 2000 um2 |
| followers and their sources | 270 um2 | 300 um2 |
| tails, bias, bleeds and trim current mirrors | 1230 um2 | 900 um2 |
| trim DAC and its level shifters | 1760 um2 | 1500 um2 |
| CML-to-CMOS and flip-flop | 150 um2 | 400 um2 |
| sum before wiring | 7627 um2 | 7200 um2 |

Three parts are over their lines, as the review of the primitives found (design review, case PR3). With the plan's 1700 um2 for wiring and rings the estimate is 9327 um2, which leaves 673 um2 under the limit, about one more qin.

## Simulation rate and CI time

The clocked bench's transient (5.25 ns at 1 ps, one ngspice thread) ran in 6.1 s and 7.1 s in two runs on the schematic at tt, 1.2 s to 1.4 s per simulated ns including the netlist load and the first operating point. The whole bench with its five operating points took 7.1 s, and `signoff run signoff/cmp4g.toml` runs the three corners in about 10 s. The whole of .ci/run took 81 s on a clean clone with this schematic, and the closing note of each issue records it again.

The memory run adds 2.645 ns of transient at a 2 ps step and two operating points. On this machine, with other jobs running, one tt run of the bench (`tclsh benches/clocked.tcl` on the same run folder) took 15 s before it was added and 19 s after, and the three corners on three cores took 22 s.
