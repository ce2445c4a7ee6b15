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
| CML to CMOS | tocmos | hv PMOS tail of 180/0.5 um from vcc, lv PMOS pair of 24/0.13 um in an nwell tied to its sources, a 3/0.13 um lv NMOS diode on each pair drain, a 6 um NMOS mirror of side B and an 8 um PMOS mirror of side A (through a 3 um PMOS diode on dvdd) onto the master node, each behind a clocked rail switch |
| retiming | retime | transmission-gate master-slave flip-flop on dvdd: master node driven by tocmos, 2/4 um master inverter, keepers of 0.5/1 um behind 1 um gates, 4 um slave gate, 3/6 um slave inverter, output inverters of 1/2 um |
| bias | biasgen | ibias into a 20/1 um hv diode, 50 uA into an hv PMOS diode, 250 uA into the tail's reference, ibias / 27.5 into the trim reference |

The input pair is qin placed twice, which gives four Nx 2 units a side and the 1.98 mV of pair sigma at 27 C that the offset budget counts (baglet architecture, Offset and trim budget). A third placement stays in reserve until the memory and the trim study show whether it is needed, and the area estimate below leaves room for it.

The nets pre_p, pre_n (preamp outputs), mst_p, mst_n (master outputs), slv_p, slv_n (slave outputs), bias (bias line), ff_m (the flip-flop's master node) and ff_mb (the master latch output, which the slave samples) are plain nets of the top cell, so the bench probes them by the same names on the extracted netlist.

Three changes to the plan's stages came from the first clocked runs:
- The slave's track pair turns on at the master's latching edge. Its base-collector capacitance kicked the master outputs by about 5 mV toward the slave's last decision, which made the master decide low on every edge at tt. The slave therefore carries neutralization devices like the master.
- The lv switch under the master track pair coupled the clkn edge into the off pair's emitters and kicked them up by 0.35 V, which reached the inputs as a 15 mV common-mode kick. Half-width dummies with drain and source tied, driven by the opposite clock, now sit on both switched emitter nodes of each latch.
- With the clock's own 20 ps edges on the master switches, the track pair still pulled the preamp outputs' common mode down by about 25 mV within 10 ps of turning on, and both inputs followed by up to 8 mV. The master's switch gates are therefore fed through 450 Ohm of rppd (a time constant near 20 ps). The master decides about 20 ps later, which the timing below includes.

The converter departs from the plan in one place. The plan's PMOS pair was taken as hv, but an hv PMOS of 10/1 um carries only 47 uA at 1.2 V of VSG, and a pair wide enough for the converter's current loaded the followers so much that no decision reached the flip-flop in a period. The pair is lv instead, in an nwell tied to its common source, so no terminal of it rises above that node, which sits one lv VSG above the lower follower output (1.06 V to 1.18 V at the three corners). The converter and the flip-flop are described in their own section below.

## Converter and flip-flop

The converter folds the lv PMOS pair into two lv NMOS diodes (da, db), so the current from vcc always lands in a node held by a device, and no pair drain falls below one VGS (0.43 V at the least, at fast_hot). Side B's diode is mirrored 1:2 onto the flip-flop's master node ff_m as a pull-down, and side A's through a PMOS diode on dvdd and an 8/3 PMOS mirror as a pull-up, so ff_m is only ever pulled toward vss or dvdd, and no current from vcc reaches it. The two mirrors reach ff_m through switches on the rail side, open while clkp is low, so ff_m is driven by the converter itself in the flip-flop's transparent phase and no transmission gate or inverter stands between the converter and the master node. While clkp is high a 1 um transmission gate closes the keeper loop around ff_m. The slave is a transmission-gate latch on ff_mb, the master latch output. A decision high makes ff_m low and ff_mb high.

Every node of the flip-flop is driven by a gate, directly or through a transmission gate. The first flip-flop's clocked inverters had stack nodes that float, and the clock and data edges kicked them past the rails, down to -0.21 V on a keeper's NMOS stack at tt, which gave lv_settled_ratio 1.162 at tt.

### Settled lv stress

lv_settled_ratio is 1.031 at tt, 1.119 at slow_cold and 1.032 at fast_hot, and 1.016 to 1.090 at the crossings (Corner crossings), so the row is not met. It is read 5 ps before every clock edge of the run. The three corners' largest readings come at 0.495 ns, in the run's second period, while the latches are still leaving the operating point, where they start near their metastable points. From the fifth period on the same runs read 1.016, 1.079 and 1.020. The converter's own devices are not clear of it either: the pull-up mirror XPU reaches 1.009 of dvdd at tt, 1.023 at slow_cold and 1.031 at slow_cold with vcc 1.575 V, when the master node is carried a little below vss while the rail switch holds the device's source at dvdd (read from the same runs for the converter's devices alone, with a scratch script that is not kept). The bench's largest reading at each corner is an inverter of the flip-flop (the master inverter, the two keepers or an output inverter) whose input is still ramping within a few picoseconds of a clock edge, so that its output is carried past the rail by its gate-drain capacitance for a few tens of millivolts. At slow_cold the master latch settles just before the capturing edge and the slave just before the falling edge, which is where the largest readings are (1.079 on an output inverter 5 ps before a falling edge). At fast_hot the master node itself creeps above dvdd while it is held (1.330 V against 1.32 V), because the converter's mirror gates keep moving for the next decision and reach it through the mirrors' drain capacitance while the 1 um keeper gate holds it weakly, and the slave gate's clock feedthrough then carries ff_mb to -0.02 V at the falling edge. A stronger keeper would hold it, but at the slow corners it overwrites the master node before that node has settled (Attempts), so both open items come back to the master's late settling at ss with dvdd 1.08 V. The row stays open with these figures.

With the clock stopped, the slave's bleeds hold its off switch node at 1.065 V with clkp low and 1.067 V with clkp high at fast_hot, against 0.838 V on the on side, with +/-100 mV at the input. At ff, 125 C, vcc 1.575 V and dvdd 1.08 V the off node is 1.066 V with either phase held, so its drain-to-bulk voltage is 0.987 of dvdd. These are the bench's held operating points (op2 to op5 of the clocked bench, scratch runs of the schematic at those corners).

The fault lv_on_vcc puts the sources and nwell of the converter's three dvdd PMOS devices on vcc. Its lv_settled_ratio is 1.27 at tt, 1.34 at slow_cold and 1.20 at fast_hot, against 1.031, 1.119 and 1.032 without it, and lv_vmax_v reaches 1.625 V at fast_hot. signoff cannot count it as caught while the row fails without the fault too.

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
| kept: 6 um pull-down and 8 um pull-up mirrors, a 24 um pair | all 15 right at every corner and crossing; lv_settled_ratio 1.016 to 1.090 |
| kept sizes with a 2 um PMOS diode, or with a 12 um pull-up and 16 um switch | 7 wrong at slow_cold and at ss, 125 C |
| a weak lv PMOS from dvdd on the PMOS diode node, to cut the pull-up's tail | no better (1.121 at slow_cold); with a stronger pull-up, 7 wrong |
| keepers of 1/2 um instead of 0.5/1 um, or keeper gates of 2 um | lv_settled_ratio 1.010 and 1.018 at tt and 1.013 and 1.020 at fast_hot, but 7 or 8 wrong at slow_cold and at ss and 125 C, where the stronger keeper overwrites a master node that is still moving at the capturing edge |

On the same followers, the fold's output crosses half of dvdd 85 ps to 100 ps (falling) and 117 ps to 132 ps (rising) after the latching edge at slow_cold, and 105 ps to 120 ps and 139 ps to 153 ps at ss and 125 C, whatever the pair (12 um to 36 um), diode, mirror and tail sizes tried. That is why the converter now drives the master node itself instead of a flip-flop input.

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
| converter common node | 1.06 V to 1.13 V | 1.07 V to 1.15 V |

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
| dvdd (converter mirrors and flip-flop), see below | 0.533 mA | 0.719 mA |
| vcc and dvdd at DC | 4.536 mA | 5.314 mA |

The dvdd row and the total come from the bench's own deck with the clock held low (a scratch copy of run.sp, not kept), after the converter and flip-flop below replaced the first ones. The DC point leaves the latches at their metastable point, so both mirror paths of the converter are half on and the dvdd figure is an upper bound. The clocked bench's supply_ma, the mean over whole periods at 4 GHz, is 4.480 mA at tt, 3.699 mA at slow_cold and 5.214 mA at fast_hot (`signoff run signoff/cmp4g.toml`). That leaves 0.79 mA at fast_hot for the constant-gm preamp tail and the trim reference, about 0.36 mA by the plan's current budget. The test clocked-supply-branches compares the bench's own supply sum with 24 sense branches of this kind at tt.

## Timing

From the same runs, over the 15 latching edges after the first four periods.

| Event, after the latching edge | slow_cold | fast_hot | tt |
|---|---|---|---|
| master differential reaches 100 mV | 45 ps to 49 ps | 38 ps to 43 ps | 39 ps to 44 ps |
| slave output at 90% of its swing | 73 ps to 78 ps | 58 ps to 63 ps | 63 ps to 68 ps |
| follower outputs cross | 45 ps to 49 ps | 39 ps to 43 ps | 41 ps to 45 ps |
| master node ff_m crosses half of dvdd | 163 ps to 184 ps | 166 ps to 170 ps | 168 ps to 175 ps |
| master latch output ff_mb within 10% of dvdd of its rail | 229 ps to 230 ps, or not by the edge | 207 ps to 208 ps | 216 ps to 226 ps |
| setup margin to the next rising edge | 0 ps to 21 ps | 42 ps to 43 ps | 24 ps to 34 ps |

The setup margin is taken at ff_mb, the master latch output that the slave samples, so it includes the flip-flop's own setup: a decision counts as captured once ff_mb is within 10% of dvdd of the rail the decision drives it to, and one that is not there by the capturing edge has no margin. At slow_cold the decisions that make ff_m rise (8 of 16) leave ff_mb short of its band at the edge. The keeper loop, which closes at that edge, completes them, and every decision is right, but the flip-flop has no margin there by this measure. ff_m rises against the pull-down mirror's slowly dying current (77 uA at 0.65 V on its gate, against 0.49 mA from the pull-up), which is the weak point of this design and an open risk for the extracted wiring.

## Clocked figures

`signoff run signoff/cmp4g.toml` on the schematic, without mismatch. The bench drives 4 GHz complementary clocks with 20 ps edges, feeds each input from vcm through 200 Ohm, steps the differential source between +1 mV and -1 mV every period, holds the trim code at 16 (trim4 high) and loads each output with 5 fF. It runs 21 periods, and every figure but vce_max_v and lv_vmax_v skips the first four. memory_mv and preamp_gain come from a second transient and two more operating points (Memory).

| Figure | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| kick_mv | 3.05 | 2.26 | 3.64 | at most 5 |
| supply_ma | 4.48 | 3.70 | 5.21 | at most 6 |
| vce_max_v | 1.126 | 1.152 | 1.049 | at most 1.5 |
| lv_vmax_v | 1.320 | 1.228 | 1.422 | at most 1.6 |
| lv_settled_ratio | 1.031 | 1.119 | 1.032 | at most 1.01 |
| bias_min_v | 1.088 | 1.114 | 1.072 | none |
| tau_ps | 5.68 | 6.80 | 5.28 | at most 3, stretch |
| setup_margin_ps | 24.5 | 0 | 42.5 | none |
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

The kick figures in the table of attempts below were measured with the first converter and flip-flop. The largest lv voltage is on a converter mirror or a flip-flop keeper during an edge, and stays under the 1.6 V row. The regeneration time constant includes the 20 ps transfer of the tail current, and is 6.8 ps at slow_cold, inside the 7 ps that the plan asks there but not the 3 ps stretch row. The largest Vce is on the positive follower, 1.16 V at slow_cold.

## Memory

The clocked bench measures the memory in a second transient over 11 latching edges, run after the main one with the same clock. The input alternates between +1 mV and -1 mV for four latching edges, so that the latches leave the operating point, and then stands at +1 mV for two edges. It is switched to zero 10 ps to 20 ps after the second of them, like every input step of the main run, and the differential preamp output (pre_p less pre_n) is read 2 ps before the next latching edge. After one more decision high, the same is done with two decisions low. memory_mv is half the difference of the two reads divided by preamp_gain, which the bench takes from two DC operating points with the clock held low and +1 mV and -1 mV at the input pins. Taking half the difference removes the preamp's own offset, about -0.3 mV at the input at code 16.

memory_sign is +1 when decisions high leave a residue that favours high, which lowers the next threshold, -1 when they favour low, and 0 when the two reads agree exactly. The signed value is printed on a comment line. The figure reads only pre_p, pre_n, inp, inn and clkp. The bench fails the figure when a conditioning decision of the memory run does not follow its input on the master's outputs, 100 ps after its edge, so a comparator that decides the same way at every edge gives no memory_mv.

We ran the bench as drawn and on scratch copies of cells/cmp4g.spice with the named lines deleted. memory_sign was +1 in every run.

| Schematic | tt | slow_cold | fast_hot | wrong |
|---|---|---|---|---|
| as drawn | 0.0078 mV | 0.0107 mV | 0.0067 mV | 0 |
| latchtail devices removed (input step only) | 0.0067 mV | 0.0094 mV | 0.0058 mV | no decisions |
| XNP and XNN removed from master | 0.233 mV | 0.304 mV | 0.154 mV | 0 |
| XNP and XNN removed from slave, first converter and flip-flop | (0.0068 mV) | (0.0096 mV) | (0.0060 mV) | 7, 7 and 8 of 15 |
| XNP and XNN removed from both, first converter and flip-flop | (0.0077 mV) | (0.0110 mV) | (0.0066 mV) | 7, 7 and 8 of 15 |

The runs were made as follows:
- As drawn: `signoff run signoff/cmp4g.toml`, with the converter and flip-flop of this issue. The last two rows were run before the converter and flip-flop were replaced, on the first ones. The memory is read at the preamp, and the rows that were run on both (as drawn, tails removed, master's neutralization removed) moved by 0.0001 mV to 0.0015 mV between them.
- Copies: `tclsh benches/clocked.tcl` with SIGNOFF_NETLIST on cells/qin.spice, rl.spice, tail.spice and tos.spice followed by the copy, SIGNOFF_HEADER on the corner's header.spice from the run above, SIGNOFF_DVDD at 1.2 V, 1.08 V or 1.32 V and SIGNOFF_VCM at 1.2 V.
- Latch tails removed: the same command, which then stops at tau_ps because the master never regenerates. Its memory run was read in the run folder with `baglet::clocked::memory` on the preamp outputs of memory.txt and the gain of `baglet::clocked::gain` on gain_pos.txt and gain_neg.txt. The bench's own `clocked::memory` refuses such a run, because it requires each conditioning decision to follow its input on the master's outputs.

As drawn, the figure is mostly the input step's own settling. With the latch tails removed nothing regenerates, and the same read gives 0.0009 mV to 0.0013 mV less than the working comparator, which is the latch's own share with neutralization. The row is met with the step residue counted in. (With the first converter and flip-flop the working comparator read 0.0001 mV to 0.0004 mV less than the step alone, so the share was below what this read separates.) The step residue is 0.0058 mV to 0.0094 mV, above the 0.005 mV that the stand-in's 5 mV step scales to, and near the read it decays with about 80 ps (tt), far slower than the preamp output node (33.8 ps on the copy below).

Without the master's neutralization the memory is 0.15 mV to 0.30 mV, three to six times the 0.05 mV target and 2.7 to 5.5 times the stand-in's figures. The test clocked-memory-hand explains the tt figure. When the master returns to track at the falling clock edge, its 0.295 V differential swing reaches each preamp output through the 3.71 fF base-collector capacitance of the track device on it. On the 85.3 fF of the node, which includes the track pair's Miller capacitance, that is a step of 12.8 mV. With R of 396 Ohm it decays with 33.8 ps for the 110 ps from the return to the read, and through the gain of 2.38 that gives 0.209 mV at the input against 0.227 mV from the bench with the first converter and flip-flop, and 0.233 mV with the present ones. The return comes 13 ps after the falling clock edge, while the tail current moves through the gated switches.

Without the slave's neutralization the comparator decides the same way at every edge, as in the first clocked runs (Stages), so the figures in parentheses measure no memory.

## Corner crossings

The clocked bench was run once at these crossings on the schematic, outside CI, with `signoff sim signoff/cmp4g.toml clocked --corner CORNER --samples 0 --at ...`. Resistor and capacitor corners against the transistors were not run, because `--at` sets only temperature and parameters.

| Corner and crossing | kick_mv | lv_vmax_v | tau_ps | setup_margin_ps | wrong |
|---|---|---|---|---|---|
| Corner and crossing | kick_mv | lv_vmax_v | lv_settled_ratio | tau_ps | setup_margin_ps | wrong |
|---|---|---|---|---|---|---|
| fast_hot at vdd 1.425 V and dvdd 1.08 V (fast and hot at low supply) | 2.91 | 1.152 | 1.025 | 6.11 | 22.5 | 0 |
| fast_hot with dvdd 1.08 V | 2.97 | 1.191 | 1.016 | 5.88 | 25.5 | 0 |
| fast_hot at vdd 1.425 V | 3.28 | 1.405 | 1.030 | 5.55 | 39.5 | 0 |
| slow_cold at vdd 1.575 V and dvdd 1.08 V | 2.34 | 1.231 | 1.090 | 6.83 | 0 | 0 |
| slow_cold with dvdd 1.32 V | 2.75 | 1.465 | 1.030 | 5.91 | 22.5 | 0 |
| fast_hot at -40 C | 2.88 | 1.484 | 1.034 | 6.28 | 48.5 | 0 |
| slow_cold at 125 C | 3.16 | 1.178 | 1.067 | 9.34 | 0 | 0 |

The table above is the final converter and flip-flop, from `signoff sim signoff/cmp4g.toml clocked --samples 0 --corner CORNER --at ...` with one --at for each setting (for example `--corner fast_hot --at vdd=1.425 --at dvdd=1.08`). The project rows crossing_wrong, crossing_lv_settled and crossing_lv_stress in signoff/cmp4g.toml hold the cases that failed before in CI: ss at 85 C and 125 C with dvdd 1.08 V at both vcc ends, and slow_cold with dvdd 1.32 V. In `signoff run signoff/cmp4g.toml` every decision is right at the four ss crossings (setup margin 0 ps at each), lv_settled_ratio is 1.051 to 1.067 there, and lv_vmax_v is 1.465 V with dvdd 1.32 V at slow_cold, where the first flip-flop's keepers came within 0.02 V of 1.6 V.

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

The clocked bench now runs ngspice on one thread (the kit's OSDI models took two until `set num_threads=1` was added to the bench's .spiceinit) and adds the memory transient (2.6 ns at 2 ps). `signoff sim signoff/cmp4g.toml clocked --samples 0 --corner tt -j 1` ran its six tt runs (the corner and the crossing rows' settings) in 110 s, about 18 s a run. `signoff run signoff/cmp4g.toml` makes eleven such runs, the three corners, the five crossings and the fault's three, and took 37 s on a machine of eight cores. The whole of .ci/run took 147 s on a clean clone there, and the closing note of each issue records it again.
