# Hybrid-pi models against ngspice

The single-stage models of the amplifier chapter (Chapter 4, Single-Stage Amplifiers) are written in hybrid-pi form as procedures of the package (tcl/baglet/models.tcl). Each takes gm, r_pi and ro of one device and the resistances around it, and returns a magnitude. An r_pi or ro of Inf stands for a device without base current or output conductance, which is how the chapter writes its MOS hand calculations.

| Procedure | Form |
|---|---|
| `baglet::degenerated_gain -gm -rd -rs -rpi -ro` | gm RD / (1 + gm RS), with r_pi and ro kept |
| `baglet::follower_gain -gm -rpi -rl -rs -ro` | (gm + 1/r_pi)(RL \|\| ro) / (1 + RS/r_pi + (gm + 1/r_pi)(RL \|\| ro)) |
| `baglet::follower_rout -gm -rpi -rs -ro` | 1/gm plus RS over beta + 1, beside ro |
| `baglet::common_base_rin -gm -ro -rl -rpi -rmu` | (RL + ro) / (1 + gm ro) beside r_pi, with an optional r_mu |
| `baglet::cascode_rout -gm2 -ro2 -ro1 -rpi2 -rmu2` | ro2 (1 + gm2 (r_pi2 \|\| ro1)) + (r_pi2 \|\| ro1), with an optional r_mu2 |
| `baglet::cascode_ceiling -gm2 -ro2 -rpi2` | (beta2 + 1) ro2 + r_pi2 |
| `baglet::headroom_bound -gm -id -vdd -vmin` | (gm / ID)(VDD - Vmin), with Vmin = 2 ID / gm by default |

The unit tests hold every procedure to the chapter's own hand calculations, which come from another process and are test values for the algebra only.

## How the benches measure

Every bench drives a test cell, or a primitive, and places beside it a copy of the same cell whose pins follow the first one's node voltages through E sources. The copy sits at the same operating point, and one pin at a time is stepped on it alone, so gm, r_pi, ro and beta are read at the cell's pins through sense sources. No value is read from a device name, because the extracted netlist renumbers devices. The post script benches/model.tcl evaluates the procedure on those parameters and prints the model, the ngspice value and the error as the limits name them.

Every small-signal value is a central difference of DC steps, not an ac result. With self-heating on, the npn13G2 has a thermal pole in the tens of MHz, and below it ngspice ac gives the output conductance the opposite sign to the slope of the DC curve (see the header of benches/degen.sp). The models describe the DC slope, which is what a bias loop or a slow signal sees.

| Bench | Cell | Points |
|---|---|---|
| degen | qin with rl loads, tail mirror fed with 1.25 ibias | RS of 0, 1, 2 and 4 rppd segments a side |
| follower | follower (one npn13G2, Nx 1) on the tail mirror | six loads from 100 Ohm to 100 kOhm at a 1 kOhm source, and four source resistances from 0 to 100 kOhm without load |
| cb | follower in common base | RL of 1 k, 3 k, 10 k ... 3 M, 10 MOhm |
| cascode | cascode (two npn13G2, Nx 1) on a mirror from a diode-connected follower, and a follower on the tail mirror | Q1 at Vce of 0.6 V and 100 uA, and the tail at 2 ibias |
| headroom | nmos10 (sg13_hv_nmos 10/1 um) with RD from the supply | 60 log points, 1 kOhm to 1 MOhm |

## Results

All figures below come from one run of each bench at every corner on the extracted netlists:

    signoff sim signoff/prims.toml degen --samples 0
    make bench CELL=follower CORNER=all    # follower and cb
    make bench CELL=cascode CORNER=all     # cascode
    make bench CELL=nmos10 CORNER=all      # headroom

The make targets call `signoff sim signoff/prims.toml BENCH --samples 0`. The figures are in build/signoff/prims.sim.BENCH/spec/table.md.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| degen.err_pct | at most 10 | 0.055 | 0.083 | 0.033 |
| follower.gain_err_pct | at most 5 | 0.010 | 0.013 | 0.0072 |
| follower.rout_err_pct | at most 20 | 0.049 | 0.053 | 0.29 |
| cb.rin_err_pct | at most 20 | 0.073 | 0.079 | 0.065 |
| cascode.rout_err_pct | at most 25 | 0.12 | 0.14 | 0.033 |
| headroom.gain_to_bound | 0.3 to 1.0 | 0.791 | 0.791 | 0.802 |
| headroom.points | at least 60 | 60 | 60 | 60 |
| headroom.collapse_kohm | none | 10.40 | 11.69 | 9.25 |

The errors are all below 0.3 %, so the procedures keep every term that matters at these biases. The parameters behind them, at tt, are:

| Bench | Bias | gm | r_pi | ro |
|---|---|---|---|---|
| degen (one side of qin, RS = 0) | 0.237 mA | 8.43 mS | 96.0 kOhm | 138.4 kOhm |
| follower | about 0.2 mA | 5.98 mS | 126.7 kOhm | 79.5 kOhm |
| cb | 0.2 mA | 6.14 mS | 123.7 kOhm | 74.2 kOhm |
| cascode, upper device of the cell | 98.8 uA | 3.37 mS | 237.4 kOhm | 244.1 kOhm |
| headroom (nmos10) | 101.7 uA | 0.472 mS | | |

The qin gm is about 8 % under Ic / VT (9.16 mS at 0.237 mA), from the emitter and base resistances and self-heating. The degen tail is fed half the preamp's reference, because the comparator will place two qin cells on one tail, and one qin then carries half of it. With the full 2.5 ibias a lone qin runs its units at twice that density, and gm falls to 13 % under Ic / VT (15.5 mS at 0.462 mA, from `signoff sim signoff/prims.toml degen --corner tt --samples 0` on the commit that made qin the ABBA form). The bench tests in tests/benches.test hold each bench to a hand form on these parameters (gm RD, gm RD / (1 + gm RS), RL / (RL + 1/gm + RS / (beta + 1)), 1/gm at 1 kOhm).

## Extracted and schematic netlists

The same benches were run with `--schematic`, on the netlists in cells/:

    make bench CELL=follower CORNER=all SCHEMATIC=1
    signoff sim signoff/prims.toml degen --samples 0 --schematic

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| degen.err_pct | tt | 0.0554667 | 0.0554667 |
| follower.gain_err_pct | tt | 0.010164 | 0.010164 |
| follower.rout_err_pct | fast_hot | 0.289489 | 0.289489 |
| cb.rin_err_pct | tt | 0.0727388 | 0.0727388 |
| cascode.rout_err_pct | slow_cold | 0.136831 | 0.136831 |
| headroom.gain_to_bound | tt | 0.791107 | 0.791107 |
| headroom.collapse_kohm | slow_cold | 11.6895 | 11.6895 |

At all three corners the judged figures agree to every printed digit, and the parameters behind them differ at most in the sixth digit (the follower at tt), which is the Newton tolerance. Magic extracts the wiring as capacitance only, and every one of these benches is a DC run, so the extracted capacitors carry no current. The benches that will tell the two netlists apart are the clocked ones of cmp4g.

## Common base at high load

The input resistance rises from 1/gm at 1 kOhm (164.7 Ohm at tt) toward r_pi, and reaches 22.7 kOhm at 10 MOhm. The chapter's form, without r_mu, drifts away from ngspice as RL grows:

| RL | 300 k | 1 M | 3 M | 10 M |
|---|---|---|---|---|
| error of the chapter's form at tt, % | 0.62 | 2.0 | 5.9 | 17.6 |

The cause is self-heating. A higher collector voltage dissipates more, which raises the base current, so r_mu is negative (about -48 MOhm at tt). With RL in megaohms the collector swings, and this base current moves the emitter current by a share that the chapter's form leaves out. The procedure takes r_mu as an option, and with the measured r_mu the error stays under 0.08 % over the whole sweep at every corner. The judged figure, cb.rin_err_pct, uses r_mu. The chapter's form is printed beside it as rin_chapter_err_pct (17.6 % at tt, 15.9 % at slow_cold, 16.3 % at fast_hot) and judges nothing.

Two measures keep the 10 MOhm point converging:

- The collector current is supplied by an ideal source set to the current of a first operating point with the collector held, so RL carries no bias current and every load point keeps the same bias. The collector step is scaled to 10 mV at every load.
- The emitter is biased by an ideal source and not by the drawn tail. With the tail's diode node in the circuit the operating point at 10 MOhm failed with NaN in the self-heating node. Rin is read through the sense source at the emitter, so the tail's output resistance is outside it anyway.

Every npn13G2 bench also starts its operating point with gmin stepping (`.option noopiter`). The first plain Newton step leaves NaN in the self-heating node of a lone npn13G2 at 75 C and above, and on the schematic netlists the fast_hot runs of cb and degen then failed outright.

## Cascode

The upper device of the cascode cell sits on a lower one at Vce of 0.6 V, with ro1 of 244.5 kOhm at tt, and its output resistance is 197 MOhm. The chapter's form gives 99 MOhm, half of it. The same self-heating as in the common base is at work. The base current of the upper device rises with its Vce (r_mu2 of -200 MOhm at tt and slow_cold), and that current returns through the emitter node, where it cancels about half of the feedback that sets Rout. The procedure takes r_mu2 in the same sense as common_base_rin, and with it the error is at most 0.14 %:

| Point | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| cascode cell | error with r_mu2, % | 0.12 | 0.14 | 0.033 |
| cascode cell | error of the chapter's form, % | 49.6 | 59.0 | 6.8 |
| cascode cell | Rout over the chapter's ceiling (beta2 + 1) ro2 + r_pi2 | 1.008 | 1.294 | 0.415 |
| follower on the tail | error with r_mu2, % | 0.052 | 0.089 | 0.0057 |
| follower on the tail | error of the chapter's form, % | 0.91 | 9.3 | 18.4 |

At fast_hot r_mu2 turns positive (1.37 GOhm), and the chapter's form errs the other way. On the tail the mirror's own ro (26 kOhm to 35 kOhm) dominates the emitter node, so r_mu2 matters less. With self-heating the cascode cell passes the chapter's ceiling at tt and slow_cold, and the test that holds it below the ceiling stays in as a listed miss. The ceiling printed by the bench is the chapter's and judges nothing.

The deck also takes Rout at half and at twice its 20 mV step and prints the larger change as rout_step_pct. It is at most 0.61 % (fast_hot), and the test cascode-rout-step holds it under 1 % at tt. The tail mirror copies 3.71 to 3.90 times its reference rather than 4, because its output sits at 0.33 V to 0.49 V against 0.75 V to 0.90 V on the reference.

## Resistive-load sweep

The nmos10 stage is biased by a diode-connected nmos10 fed with ibias, and RD runs from 1 kOhm to 1 MOhm in 60 log points. The gain peaks where RD leaves the device just its saturation voltage, and collapses beyond:

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| peak gain | 3.93 | 4.49 | 3.09 |
| at RD, kOhm | 10.40 | 11.69 | 9.25 |
| bound (gm / ID)(VDD - 2 ID / gm) | 4.96 | 5.68 | 3.85 |
| gain to bound | 0.791 | 0.791 | 0.802 |
| chapter's AB180 sweep, for comparison | peak near 11 at 22 kOhm | | |

At tt the hand estimate of the knee, (VDD - 2 ID / gm) / ID, is 10.5 kOhm against 10.4 kOhm from the sweep. Our peak is well below the chapter's because the 10/1 um hv device at 100 uA is in strong inversion (gm / ID of 4.6 /V, an overdrive of about 0.43 V) on a 1.5 V supply, while the chapter's device runs at 9.4 /V (580 uS at 62 uA) on 1.8 V. The peak stays at 0.79 to 0.80 of the bound, because gm falls and the output conductance rises as the drain nears the edge of saturation, before it reaches the square law's knee.
