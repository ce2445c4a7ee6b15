# cmp4g trim budget

The 5-bit trim steers 31 unit currents of tos between the preamp loads. Its range and LSB are the trim current times the preamp's input-referred resistance, RE plus 1/gm and the input units' own emitter resistance, about 120 Ohm at tt (160 Ohm before RE was halved). Both currents that set that product, the trim reference and the preamp tail, come from one delta-VBE reference over 14 rppd segments, each twice RE in length (cmp4g design notes, Preamp and trim reference). The tail is then VT ln 8 over the string, so 1/gm scales with RE, and the trim current is the same law at 0.89 of an eighth of the core current, so the product follows VT and neither ibias nor the resistor corner.

## Trimdac bench

benches/trimdac.tcl holds the master in track (clkp low) and feeds each input from vcm through 1 Ohm, with a current source between the inputs. It finds the 32 nulls in two DC sweeps of 64 points each. The swept variable is a point index: behavioural sources read the current between the inputs, and each trim pin's level (0 or dvdd), from tables of the index, so that every point starts from the solution of the one before. The codes come in Gray order, two inputs a code, and the second input of one code is the first of the next, so consecutive points differ in one trim bit or in the input alone.

- The first pass puts every code at 0 and at +2.5 mV, and the line through the two points estimates its null. An estimate beyond 30 mV either way fails the run.
- The second pass puts every code 0.25 mV either side of its estimate, and the null is interpolated between the two points. A table with a point missing, a point too many or an output that is not a number fails the run.
- The master's outputs (mst_p, mst_n) are written beside the preamp's. At codes 15 and 16 the first pass's line through the master's two points estimates the input that nulls the master in track, and two more points 0.25 mV either side of it ride at the end of the second pass.
- A pass whose preamp outputs move in common mode by more than 1 mV over its points is run again like a pass that stops (Convergence). The common mode follows the preamp tail, which the trim and the input leave alone, and it stayed within 0.35 mV over every pass of the three acceptance runs (1080 samples) but those of five samples. In those five, all at slow_cold, it moved by 2.6 mV to 157 mV from point to point, because the reference came out of each operating point at another current, and the nulls read there could not be trusted.
- Where a pair of the second pass holds no zero, because the line bent enough over a null far from the first pass's points, a third pass puts that code 0.25 mV either side of the line through the two points that missed, and a fourth pass does the same once more. A pair that still holds no zero fails the run. At 60 samples this happened to preamp nulls near -8 mV at slow_cold, 0.27 mV from the first estimate (sample 32 of the acceptance run).

| Figure | Meaning |
|---|---|
| range_pos_mv | the untrimmed offset less the lowest nulling input, the largest positive offset that some code cancels |
| range_neg_mv | the highest nulling input less the untrimmed offset, as a magnitude |
| monotonic | 1 when every code step moves the null the same way as code 31 against code 0 |
| lsb_mv | the span from code 0 to code 31 over 31 |
| dnl_max_lsb | the largest step error, in LSB |
| step_max_mv | the largest step |
| offset_mv | the untrimmed offset, the mean of codes 15 and 16 |
| decision_offset_mv | the input that nulls the master's outputs in track, the mean of codes 15 and 16; the decision's offset less the cross pair's small share |

signoff holds trim_range_pos, trim_range_neg and trim_monotonic with 8 samples at every corner on the schematic. In `signoff run signoff/cmp4g.toml` on a clean clone (.ci/run on two cores, 2026-12-26, with the bench in its present form) the smallest range was 6.652 mV (slow_cold, sample 4), as with the earlier bench, and every sample was monotonic. The fault trim_msb_half draws every MSB unit of tos at half width, and monotonic is 0 on all 24 samples, which signoff counts as caught. The patch touches only the netlist, because cmp4g has no layout yet.

### Against the earlier bench

The earlier bench swept every code's input from zero in 2.5 mV steps, each sweep from its own operating point, and interpolated the null between the two points around the zero. benches/trimdac_sweep.tcl runs that method again in a folder the bench has filled, and `make trim-compare` runs both at tt without mismatch and at the first slow_cold mismatch sample. On 2026-12-26 the largest difference over the 32 codes was 0.274 uV at tt (code 0) and 0.283 uV at slow_cold sample 1 (code 28), against the 2 uV allowed (Trimdac comparison run). The sweep's nulls lie a little further out at the ends of the range, as a line through points 2.5 mV apart does on a gently curved transfer. The earlier notes said that a sweep at 1 mV spacing had moved the nulls by under 1 uV; no record of that run was kept, and it was not run again. The comparison above is the check of the interpolation that was run.

### Convergence

Each point of a pass continues from the one before, but where a trim bit changes, ngspice's iteration often fails within its 50 iterations a point and the point falls back to gmin stepping from scratch: about 4 times a pass at tt and 20 to 25 times at slow_cold and fast_hot, most of a run's time. After such a fallback the slave latch and the retiming latch, which hold in DC and take no part in the null, stand in either state or at their unstable balance (the equilibrium of the listed miss clocked-supply-bench), and a later point can fail to converge at all.

benches/trimdac_aids.tcl ran the two passes again with each set of options below on the 24 mismatch samples of `signoff sim signoff/cmp4g.toml trimdac --samples 8 --out /tmp/new8`, eight runs at a time on eight cores, with no second attempt. The bench's own row is that signoff run.

| Options | Passes that stopped | Time for 8 samples, tt / slow_cold / fast_hot |
|---|---|---|
| noopiter rshunt=1e12 (the bench's) | slow_cold sample 1 | 86 / 150 / 235 s |
| rshunt=1e12 | slow_cold sample 6 | 102 / 171 / 272 s |
| noopiter | none | 165 / 285 / 298 s |
| none | slow_cold samples 5 and 6 | 118 / 246 / 259 s |
| noopiter rshunt=1e12 itl2=500 | none | 347 / 369 / 1070 s |
| itl2=500 | none | 417 / 614 / 993 s |

What each aid does to the figures, as the largest change of any null between two sets that differ by that aid alone, over the samples where both converged: the 1 TOhm shunt, 0.09 to 0.11 uV with noopiter (23 samples) and 0.09 to 0.13 uV without it (22); noopiter, at most 0.04 uV with the shunt (22) and 0.01 uV without it (22); itl2=500, at most 0.02 uV with both (23) and 0.01 uV alone (22). The nulls are printed to 0.01 uV.

Which sample stops changes with every set, and only the sets with itl2=500, and noopiter alone, converged at all 24 samples. So the bench keeps noopiter and the shunt, the cheapest set, and runs a pass that stops once more with itl2=500 added, which costs up to four times as much at fast_hot when given to every pass. The report then carries a comment line that names the pass and the failure. At slow_cold sample 1 the first pass stopped at point 48 (gmin stepping, source stepping and the transient operating point all failed there), and its second attempt gave nulls within 0.28 uV of the 2.5 mV sweep (above).

In the 60-sample acceptance run at fast_hot, sample 15's first pass stopped at point 26 with itl2=500 as well, and with itl1=1000, itl2=1000 with 50 gmin steps, a 10 GOhm shunt, or without noopiter or the shunt. The same sweep run from point 63 down to 0, or in quarter steps of the index, converged, while the same points fed in reverse order to a rising sweep stopped at the same place. A pass that stops twice therefore runs a third time swept from its last point down, with itl2=500, and the report says so. Sample 15 then gave its figures.

### Time on one core

Each ngspice run of `signoff sim signoff/cmp4g.toml clocked --corner slow_cold --samples 0` and `signoff sim signoff/cmp4g.toml trimdac --corner slow_cold --samples 0` (and `--samples 2`) was run again in its folder with `taskset -c 2 ngspice -b`, one after another on an otherwise idle machine, on 2026-12-26:

| Run at slow_cold | ngspice time | against the clocked run |
|---|---|---|
| clocked (5.25 ns and 2.645 ns of transient) | 21.2 s | 1 |
| trimdac without mismatch (two passes) | 8.2 s + 6.3 s = 14.4 s | 0.68 |
| trimdac, sample 2 | 12.2 s + 11.1 s = 23.3 s | 1.10 |
| trimdac, sample 1, first pass run twice | 30.9 s + 12.4 s + 5.4 s = 48.7 s | 2.30 |

The clocked run simulates 7.9 ns, 2.7 s per simulated ns on one core. The earlier bench took about 2.5 minutes a slow_cold sample. A run with a second attempt is over 2 to 1, the bound this bench was redone for; the others are under it.

The LSB against a hand calculation at tt without mismatch (test trim-hand-lsb): one step moves one unit, half the trim reference of 4.408 uA, from one load to the other, so the LSB is the trim reference times RE (58.71 Ohm for the 0.635 um segment), plus VT over half the tail current (59.9 Ohm at 0.432 mA), plus re of four Nx 2 units (3.6 Ohm), 0.539 mV, against 0.563 mV from the bench (4.4 % apart). With RE at 1.27 um (99.93 Ohm) it was 0.540 mV against 0.559 mV.

## Choice of law

The untrimmed offset is mostly the input pair's delta-VBE, which scales with absolute temperature, so a PTAT trim current keeps the ratio of range to offset sigma the same at every temperature. The range floor of the specification (6 mV) binds at slow_cold and the residual binds at fast_hot, and with the PTAT law the range at slow_cold is 0.57 of that at fast_hot. The trimdac bench without mismatch gives (the nominal runs of the Acceptance run below, with RE at half length; with RE at 1.27 um every figure was 0.3 % to 0.9 % lower, and 0.9 % higher with res wcs at 125 C):

| Corner | range | LSB | largest step |
|---|---|---|---|
| tt | +/-8.730 mV | 0.5632 mV | 0.5646 mV |
| slow_cold | +/-6.721 mV | 0.4336 mV | 0.4346 mV |
| fast_hot | +/-11.815 mV | 0.7623 mV | 0.7643 mV |
| 125 C, ibias 90 uA, res bcs | +/-11.815 mV | 0.7623 mV | 0.7643 mV |
| 125 C, ibias 90 uA, res wcs | +/-11.571 mV | 0.7465 mV | 0.7484 mV |
| 125 C, ibias 110 uA, res wcs | +/-11.571 mV | 0.7465 mV | 0.7484 mV |

The crossing at 125 C with ibias 110 uA and res bcs is fast_hot itself. ibias reaches neither the tail nor the trim current any more, so the two ibias values give the same figures to four digits.

The laws not taken, worked from the same runs:
- VBE over R. Scaled to the same range at fast_hot, the range follows VBE / delta-VBE of the reference (0.817 V / 42.5 mV at slow_cold, 0.635 V / 74.8 mV at fast_hot, from benches/gmref.tcl), so it would be 15.1 mV at slow_cold and 13.7 mV at tt, with LSBs of 0.97 mV and 0.89 mV. Half such a step is 0.49 mV before the DNL, memory and measurement, so the residual fails at the cold corners.
- A weighted sum with no temperature coefficient. The LSB would be near 0.76 mV everywhere, which the residual allows, and the range at slow_cold would grow to 11.8 mV. Its VBE share must be a VBE over R current of a few microamperes, which takes about 300 kOhm of rppd (about 1100 segments of RE), or a second loop at some 50 times the current mirrored down, and the current budget at fast_hot has 0.32 mA left. The PTAT share would still carry about half of the core's mismatch.
- A first PTAT sizing with 16 segments gave +/-5.93 mV at slow_cold without mismatch, short of the 6 mV floor, so the core was cut to 14 segments, which raised the trim current by 14 %, and the tail mirror went from 12 to 11 units, so the tail rose by 5 % to 0.86 mA at tt.

## Acceptance on the decision's offset

The trim is accepted when, at every corner and at the four PR1 crossings, the range with the reference 3 sigma low reaches 3.5 sigma of the decision's untrimmed offset and the specification's 6 mV, and 0.575 LSB (half a step of 1.15 LSB) with the reference 3 sigma high, plus the memory and 0.02 mV of measurement, stays under 0.5 mV. The decision's offset is the trimdac bench's decision_offset_mv, which holds the preamp and the master's track pair together. The range is the smaller of the nominal range_pos_mv and range_neg_mv, the LSB the nominal lsb_mv, and the memory the nominal clocked run's memory_mv, by magnitude. memory_mv holds only for the threshold after +/-1 mV decisions. After decisions near the threshold, which the planned re-check in steps of 20 uV or less will make, the threshold moves by 0.32 mV to 0.37 mV each way at tt, slow_cold and fast_hot (inputs stepped by 0.02 mV a period, cmp4g design notes, Memory), far more than the 0.05 mV target. The residual below does not count that shift yet. Counted in place of memory_mv, it would take the residual to 0.61 mV to 0.89 mV at those corners. The reference's spread is taken two ways, as the sigma of the trim reference current of benches/gmref.tcl over the same samples, and as the sigma of lsb_mv over the trimdac samples, which is smaller because the preamp tail comes from the same core.

benches/trim_acceptance.tcl works the test from the run folders of one signoff run and prints the table below. It fails on a corner with fewer than two samples, a sample without its figures and a log it cannot read, so a run that stopped is never left out of a sigma. Its tests are tests/acceptance.test.

The present schematic, with RE at half length (attempt 5 below), in the Acceptance run: the commands of `make trim-acceptance` (`signoff sim signoff/trim_study.toml trimdac gmref --samples 60 --corner tt,slow_cold,fast_hot,hot_i90_rbcs,hot_i90_rwcs,hot_i110_rwcs`, the clocked bench without mismatch at the same corners, and `tclsh benches/trim_acceptance.tcl`), run on 2026-12-26 on the copy build/attempts/a5.spice, which holds the devices of cells/cmp4g.spice, and again as `make trim-acceptance` on the committed schematic with the final benches (24 minutes on six cores), which printed the same table. In that second run eight passes took the second attempt and none the third. The crossing at 125 C, ibias 110 uA and res bcs is fast_hot itself. The first three columns of each basis are the reference's sigma, the range with it 3 sigma low and the residual with it 3 sigma high.

| Corner | samples | decision sigma | preamp sigma | 3.5 sigma | nominal range | nominal LSB | memory | trim current sigma | range | residual | verdict | LSB sigma | range | residual | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60 | 2.540 mV | 1.899 mV | 8.889 mV | 8.730 mV | 0.5632 mV | 0.0086 mV | 4.41 % | 7.575 mV | 0.395 mV | range misses | 2.63 % | 8.040 mV | 0.378 mV | range misses |
| slow_cold | 60 | 2.038 mV | 1.474 mV | 7.134 mV | 6.721 mV | 0.4336 mV | 0.0114 mV | 4.49 % | 5.815 mV | 0.314 mV | range misses, range under 6 mV | 2.68 % | 6.180 mV | 0.301 mV | range misses |
| fast_hot | 60 | 3.312 mV | 2.543 mV | 11.592 mV | 11.815 mV | 0.7623 mV | 0.0090 mV | 4.33 % | 10.281 mV | 0.524 mV | range misses, residual misses | 2.62 % | 10.888 mV | 0.502 mV | range misses, residual misses |
| hot_i90_rbcs | 60 | 3.281 mV | 2.543 mV | 11.482 mV | 11.815 mV | 0.7623 mV | 0.0089 mV | 4.33 % | 10.281 mV | 0.524 mV | range misses, residual misses | 2.62 % | 10.888 mV | 0.502 mV | range misses, residual misses |
| hot_i90_rwcs | 60 | 3.245 mV | 2.527 mV | 11.359 mV | 11.571 mV | 0.7465 mV | 0.0099 mV | 4.35 % | 10.061 mV | 0.515 mV | range misses, residual misses | 2.58 % | 10.675 mV | 0.492 mV | range misses |
| hot_i110_rwcs | 60 | 3.276 mV | 2.527 mV | 11.468 mV | 11.571 mV | 0.7465 mV | 0.0103 mV | 4.35 % | 10.061 mV | 0.516 mV | range misses, residual misses | 2.58 % | 10.675 mV | 0.493 mV | range misses |

The schematic with RE at 1.27 um, on the same seeds (`--out build/study/accept_base`, with the clocked bench's samples of the limits file stopped and its nominal runs kept):

| Corner | samples | decision sigma | preamp sigma | 3.5 sigma | nominal range | nominal LSB | memory | trim current sigma | range | residual | verdict | LSB sigma | range | residual | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60 | 2.864 mV | 1.899 mV | 10.024 mV | 8.670 mV | 0.5594 mV | 0.0077 mV | 4.44 % | 7.516 mV | 0.392 mV | range misses | 3.26 % | 7.821 mV | 0.381 mV | range misses |
| slow_cold | 60 | 2.320 mV | 1.474 mV | 8.120 mV | 6.661 mV | 0.4298 mV | 0.0100 mV | 4.52 % | 5.759 mV | 0.311 mV | range misses, range under 6 mV | 3.31 % | 5.999 mV | 0.302 mV | range misses, range under 6 mV |
| fast_hot | 60 | 3.706 mV | 2.542 mV | 12.972 mV | 11.782 mV | 0.7601 mV | 0.0068 mV | 4.38 % | 10.235 mV | 0.521 mV | range misses, residual misses | 3.27 % | 10.626 mV | 0.507 mV | range misses, residual misses |
| hot_i90_rbcs | 60 | 3.659 mV | 2.543 mV | 12.806 mV | 11.782 mV | 0.7601 mV | 0.0067 mV | 4.38 % | 10.235 mV | 0.521 mV | range misses, residual misses | 3.27 % | 10.626 mV | 0.507 mV | range misses, residual misses |
| hot_i90_rwcs | 60 | 3.635 mV | 2.528 mV | 12.722 mV | 11.675 mV | 0.7532 mV | 0.0086 mV | 4.38 % | 10.141 mV | 0.519 mV | range misses, residual misses | 3.24 % | 10.541 mV | 0.504 mV | range misses, residual misses |
| hot_i110_rwcs | 60 | 3.683 mV | 2.527 mV | 12.889 mV | 11.675 mV | 0.7532 mV | 0.0089 mV | 4.38 % | 10.141 mV | 0.519 mV | range misses, residual misses | 3.24 % | 10.541 mV | 0.504 mV | range misses, residual misses |

- The test misses at every corner on both bases. With RE at 1.27 um the decision's sigma was 1.46 to 1.57 times the preamp's, so the master's track pair added about as much as the preamp. With RE halved the preamp's sigma is the same on the same samples (the devices and their draws are unchanged) and the decision's sigma is 11 % to 12 % lower.
- On the LSB's spread the range now reaches 6 mV at slow_cold, and the residual holds at 125 C with res wcs, but 3.5 sigma is out of reach at every corner and the residual misses at fast_hot and at 125 C with res bcs by 2 uV. On the trim current's spread the range is under 6 mV at slow_cold and the residual misses at every hot corner.
- The samples ran while the trimdac bench gained its third pass, its swept-down attempt and its common-mode check, and the gmref bench its 5 ns step. The samples that had stopped or whose preamp common mode moved by more than 1 mV over a pass (with RE at 1.27 um trimdac fast_hot 15, slow_cold 32 and hot_i90_rbcs 15, and 36 gmref samples at the hot corners; with RE halved, in the first run, trimdac slow_cold 25, 32 and 58) were run again in their own folders with the final benches, with the folder's header and netlist. The other samples' figures do not depend on those changes, which act only on a pass that stops or moves in common mode, and on the ramp after the operating point.

### Attempts

Each attempt is a copy of the schematic as it was with RE at 1.27 um (build/attempts, not kept), run with `signoff sim signoff/trim_study.toml trimdac --samples 30 --corner tt,slow_cold,fast_hot -D netlist=...` for the sigmas and with the clocked bench at the three corners (`signoff sim` on a copy of signoff/cmp4g.toml that names the attempt's netlist). The sigmas are of 30 samples, and each carries about 13 % of sampling error. That schematic's first 30 samples give 2.645, 2.121 and 3.450 mV. Adding devices changes which random draw each device takes, so the samples of two netlists are not paired. The area is against the drawn cells' unit areas (cmp4g design notes, Area estimate), and the current is the clocked bench's supply at fast_hot.

| Attempt | Change | decision sigma, tt / slow_cold / fast_hot | preamp sigma | kick, largest | tau | memory, largest | area | supply at fast_hot |
|---|---|---|---|---|---|---|---|---|
| RE at 1.27 um | | 2.645 / 2.121 / 3.450 mV (first 30 of 60) | 1.980 / 1.537 / 2.652 mV | 3.97 mV | 5.30 to 6.57 ps | 0.0100 mV | | 5.644 mA |
| 1 | two track devices a side in the master, the neutralization devices doubled with them | 2.747 / 2.172 / 3.628 mV | 1.976 / 1.534 / 2.647 mV | 5.96 mV, over the 5 mV row | 6.21 to 7.74 ps | 0.0140 mV | +364 um2 | 5.644 mA |
| 2 | attempt 1 with RE halved (4/0.635 um) and the trim reference a quarter unit (four units in series) | 2.527 / 1.990 / 3.349 mV | 1.988 / 1.543 / 2.664 mV | 5.96 mV | 7.48 to 9.03 ps | 0.0163 mV | +72 um2 | 5.694 mA |
| 3 | attempt 2 with a third qin | 1.724 / 1.347 / 2.297 mV | 1.760 / 1.361 / 2.361 mV | 7.08 mV | 7.44 to 8.98 ps | 0.0282 mV | +618 um2 | 5.700 mA |
| 4 | attempt 3 with the trim reference's units 17.8 um wide, for about the LSB with RE at 1.27 um | as attempt 3 (not run) | | 7.10 mV; at the crossing rows every decision right, with the load 8 wrong at ss, 125 C and 85 C as today | 6.93 to 8.73 ps | 0.0275 mV | +592 um2 | 5.687 mA |
| 5 (kept) | RE halved and the trim reference four units of 17.8 um in series, the master as it is | 2.426 / 1.931 / 3.188 mV | 1.993 / 1.547 / 2.669 mV | 3.97 mV | 5.67 to 7.07 ps | 0.0114 mV | -318 um2 | 5.681 mA |
| 6 | attempt 5 with a third qin | 2.508 / 2.031 / 3.244 mV | 1.762 / 1.363 / 2.365 mV | 4.64 mV | 5.81 to 7.06 ps | 0.0202 mV | +228 um2 | 5.687 mA |

Attempts 5 and 6 were then run through the whole acceptance on 60 samples (the tables above for attempt 5; `--out build/study/accept_a6` for attempt 6). Attempt 6 gave a decision sigma of 2.443, 1.982 and 3.158 mV at tt, slow_cold and fast_hot, 3 % to 5 % below attempt 5, with a preamp sigma 4 % lower, memory up to 0.0202 mV and the same verdicts.

What the attempts show:
- More track devices in the master (attempts 1 to 4) take the kick over the specification's 5 mV. Each track device brings its base charge to the preamp outputs when the master's tail switches, and the input pair's base-collector capacitance carries it to the inputs. tau and the memory rise with the master's load.
- Halving RE raises the gain from 2.32 to 3.08 and divides the track pair's share by it, and leaves the kick as it was. The LSB's spread over the samples falls from 3.3 % to 2.6 %, because the 1/gm part of the input-referred resistance, which the reference moves against the trim current, is a larger share of it.
- A third qin lowers the preamp's sigma by 4 % on 60 samples (11 % to 12 % on 30) and adds 0.6 mV to 0.7 mV of kick and up to 0.009 mV of memory.
- The law. With the reference's spread s, the range at slow_cold needs 15.5 LSB (1 - 3 s) of at least 6 mV, and the residual at fast_hot 0.575 LSB (1 + 3 s) plus 0.029 mV under 0.5 mV. The LSB at fast_hot may then be at most 2.12 (1 - 3 s) / (1 + 3 s) times that at slow_cold: 1.62 for s of 4.4 % (the trim current), 1.74 for 3.3 % and 1.81 for 2.6 % (the LSB with RE at 1.27 um and halved). The PTAT law gives 1.77 and 1.76. So on the trim current's spread no LSB of this law holds both corners, whatever the decision's sigma, and on the LSB's spread it holds only with RE halved, where the range at slow_cold can reach at most 6.15 mV, which asks for a decision sigma of at most 1.76 mV there against 2.04 mV.

Attempt 5 is kept: it lowers the decision's sigma by 11 % to 12 % on the same samples, the LSB's spread to 2.6 % and the area by about 318 um2, and holds every clocked row, crossing row and the memory (`signoff run signoff/cmp4g.toml`, 2026-12-26). It costs 0.5 ps of tau, up to 0.0022 mV of memory and 0.037 mA at fast_hot. The budget is not closed. What is left is a trim law flatter than PTAT (a small VBE share in the trim current) or a reference of smaller spread, and a decision sigma about 14 % lower at slow_cold, where a third qin or more track devices cost kick that the 5 mV row has little room for.

## Acceptance on the preamp's null (earlier test)

At each corner and crossing, with the reference 3 sigma low the range must still reach 3.5 sigma of the untrimmed offset, and with the reference 3 sigma high half the largest code step, plus the memory from the clocked bench and 0.02 mV of measurement, must stay under 0.5 mV.

The untrimmed offset is the trimdac bench's offset_mv, the input that nulls the preamp output between the two mid-scale codes, with the master tracking. It holds the input pair, the loads, the degeneration and the DAC's own mid-scale error, but not the master latch's track pair, whose offset reaches the decision through the preamp gain and is not in this study. The reference's sigma is measured twice with mismatch:
- the trim reference current of benches/gmref.tcl on its own (`signoff sim signoff/trim_study.toml gmref --samples 60 --corner ...`), 4.4 % to 4.5 %, which moves the trim current alone;
- the LSB over the trimdac samples, 2.2 % to 3.3 %, which is what the range and the steps see. It is smaller because the preamp tail comes from the same core, so a high reference also raises gm and lowers the 1/gm part of the input-referred resistance.

The first basis ignores that correlation and is the stricter. The test is worked on both. Half the largest code step is half the largest step over all samples in units of its own sample's LSB, times the nominal LSB, times 1 plus 3 sigma. The memory is the clocked bench's memory_mv at that corner (`signoff run signoff/cmp4g.toml`, and `signoff sim signoff/trim_study.toml clocked --samples 0` at the crossings).

Samples and sigmas (`signoff sim signoff/trim_study.toml trimdac gmref --samples N`, run folders under build/study, summarised by a scratch script that is not kept):

| Corner | samples | untrimmed sigma | 3.5 sigma | smallest range among samples | nominal range | nominal LSB | largest step (in its LSB) | reference sigma, trim current | LSB sigma | memory |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60 | 1.899 mV | 6.65 mV | 8.131 mV | 8.671 mV | 0.5594 mV | 0.6201 mV (1.083) | 4.44 % | 3.26 % | 0.0077 mV |
| slow_cold | 60 | 1.724 mV | 6.03 mV | 6.142 mV | 6.662 mV | 0.4298 mV | 0.5128 mV (1.162) | 4.52 % | 3.02 % | 0.0100 mV |
| fast_hot, and 125 C with ibias 90 uA and res bcs | 30 | 2.652 mV | 9.28 mV | 11.184 mV | 11.782 mV | 0.7601 mV | 0.8296 mV (1.040) | 4.38 % | 2.99 % | 0.0068 mV, 0.0067 mV |
| 125 C, res wcs, ibias 90 uA and 110 uA | 30 | 2.636 mV | 9.23 mV | 11.089 mV | 11.675 mV | 0.7532 mV | 0.8245 mV (1.044) | 4.38 % | 2.96 % | 0.0086 mV, 0.0089 mV |

- The slow_cold samples are two draws, 18 of seeds 2 to 21 and 42 of seeds 20001 to 20042 (`--seed 2`). Four runs of the first draw have no figures: one failed to converge before the sweeps got 500 iterations a point, and three were stopped unfinished.
- The reference sigmas are 60 samples of benches/gmref.tcl at each corner. The trimdac samples at fast_hot and at the res wcs crossing are 30 each, not the 60 asked for, to leave time for CI.
- The memory at the crossings comes from `signoff sim signoff/trim_study.toml clocked --samples 0 --corner hot_i90_rbcs,hot_i90_rwcs,hot_i110_rwcs` (0.0067 mV, 0.0086 mV, 0.0089 mV), where every decision was right.

The test, range with the reference 3 sigma low against 3.5 sigma, and the residual with the reference 3 sigma high against 0.5 mV:

| Corner | range, trim current sigma | range, LSB sigma | 3.5 sigma | residual, trim current sigma | residual, LSB sigma |
|---|---|---|---|---|---|
| tt | 7.516 mV | 7.822 mV | 6.646 mV | 0.371 mV | 0.360 mV |
| slow_cold | 5.759 mV, missed | 6.059 mV | 6.033 mV | 0.313 mV | 0.302 mV |
| fast_hot and 125 C, res bcs | 10.235 mV | 10.727 mV | 9.280 mV | 0.474 mV | 0.458 mV |
| 125 C, res wcs | 10.142 mV | 10.639 mV | 9.226 mV | 0.474 mV | 0.457 mV |

The residual holds everywhere on both bases, with 26 uV left at fast_hot on the stricter one. The range holds everywhere on the LSB basis, by 26 uV at slow_cold, and misses at slow_cold on the stricter basis, 5.759 mV against 6.033 mV. It is listed in signoff/pending with the residual row. The PTAT law puts the range at slow_cold at 0.57 of that at fast_hot, while the untrimmed sigma there is 0.65 of it, so slow_cold is where the margin goes, and the 6 mV floor of the specification sits just below.

Attempts:
1. PTAT over 16 segments of RE, 10 um PMOS units: +/-5.93 mV at slow_cold without mismatch, below the 6 mV floor. Not kept.
2. PTAT over 14 segments, 20 um PMOS units (kept): the figures above.
3. Four instances a side in the core (four Nx 1 against four Nx 8), to bring the reference's sigma toward 3 %: on a copy of the schematic the operating point of the trimdac deck did not converge at the first two slow_cold samples, and the attempt was stopped there. Scaling the core's sigma with one over the square root of the instance count gives about 3.1 %, which would give about 6.04 mV on the stricter basis, and about 560 um2 more.

The next ways to try are the same four-instance core with a start-up that converges, a small VBE share in the trim current, which raises slow_cold's range against fast_hot's, and more of the trim current against a DNL that stays near 0.16 LSB at worst.


The crossings at ibias 90 uA and 110 uA with res wcs are the same run to four digits without mismatch (above), so the mismatch samples were run at ibias 90 uA only, and the crossing at ibias 90 uA with res bcs shares fast_hot's samples.


## Trim current from ibias, as before

The schematic as it was at commit d748d1d, with the trim current mirrored from ibias (ibias / 27.5 into tos) and the preamp tail from the bias line, run through the same bench (`make trim-study` runs it as build/study/ibias). Without mismatch:

| Corner | range | LSB | largest step |
|---|---|---|---|
| tt | +/-9.419 mV | 0.6077 mV | 0.6083 mV |
| slow_cold | +/-8.213 mV | 0.5299 mV | 0.5307 mV |
| fast_hot | +/-10.864 mV | 0.7009 mV | 0.7020 mV |
| 125 C, ibias 90 uA, res bcs | +/-9.761 mV | 0.6297 mV | 0.6304 mV |
| 125 C, ibias 90 uA, res wcs | +/-10.688 mV | 0.6896 mV | 0.6906 mV |
| 125 C, ibias 110 uA, res wcs | +/-11.983 mV | 0.7731 mV | 0.7740 mV |

At 125 C the LSB spreads from 0.630 mV to 0.773 mV over ibias and the resistor corner, 23 %, where the reference gives 0.753 mV to 0.760 mV. With 20 samples at 125 C, ibias 90 uA and res bcs, the untrimmed sigma is 2.94 mV, so 3.5 sigma is 10.28 mV against a nominal range of 9.76 mV, and the test fails before any spread of the reference. With 17 samples at ibias 110 uA and res wcs (three were stopped unfinished), the sigma is 3.15 mV, 3.5 sigma 11.03 mV, and the range with the LSB 3 sigma low (2.73 %) is 11.00 mV. The residual there is 0.463 mV with the memory of the first converter's schematic at fast_hot (0.0067 mV). The ibias side was not run at tt, slow_cold or fast_hot with mismatch.

