# cmp4g trim budget

The 5-bit trim steers 31 unit currents of tos between the preamp loads. Its range and LSB are the trim current times the preamp's input-referred resistance, RE plus 1/gm and the input units' own emitter resistance, about 160 Ohm. Both currents that set that product, the trim reference and the preamp tail, come from one delta-VBE reference over 14 segments of RE (cmp4g design notes, Preamp and trim reference). The tail is then VT ln 8 over RE, so 1/gm scales with RE, and the trim current is the same law at one twelfth of the core current, so the product follows VT and neither ibias nor the resistor corner.

## Trimdac bench

benches/trimdac.tcl holds the master in track (clkp low) and feeds each input from vcm through 1 Ohm, with a swept current source between the inputs. For each of the 32 codes, set on the trim pins at CMOS levels, it sweeps the differential input from zero up to +30 mV in 2.5 mV steps, and from zero down to -30 mV as well where the output at zero is already positive. The nulling input is interpolated between the two swept points around the zero of pre_p - pre_n, and a second sweep at 1 mV spacing moved it by under 1 uV. A code with no zero in its window, or with two, fails the run.

| Figure | Meaning |
|---|---|
| range_pos_mv | the untrimmed offset less the lowest nulling input, the largest positive offset that some code cancels |
| range_neg_mv | the highest nulling input less the untrimmed offset, as a magnitude |
| monotonic | 1 when every code step moves the null the same way as code 31 against code 0 |
| lsb_mv | the span from code 0 to code 31 over 31 |
| dnl_max_lsb | the largest step error, in LSB |
| step_max_mv | the largest step |
| offset_mv | the untrimmed offset, the mean of codes 15 and 16 |

signoff holds trim_range_pos, trim_range_neg and trim_monotonic with 8 samples at every corner on the schematic. In `signoff run signoff/cmp4g.toml` on a clean clone (.ci/run) the smallest range was 6.652 mV (slow_cold, sample 4) and every sample was monotonic. The fault trim_msb_half draws every MSB unit of tos at half width, and monotonic is 0 on all 24 samples, which signoff counts as caught. The patch touches only the netlist, because cmp4g has no layout yet.

The LSB against a hand calculation at tt without mismatch (test trim-hand-lsb): one step moves one unit, half the trim reference of 3.305 uA, from one load to the other, so the LSB is the trim reference times RE (99.93 Ohm), plus VT over half the tail current (59.9 Ohm at 0.432 mA), plus re of four Nx 2 units (3.6 Ohm), 0.540 mV, against 0.559 mV from the bench (3.4 % apart).

## Choice of law

The untrimmed offset is mostly the input pair's delta-VBE, which scales with absolute temperature, so a PTAT trim current keeps the ratio of range to offset sigma the same at every temperature. The range floor of the specification (6 mV) binds at slow_cold and the residual binds at fast_hot, and with the PTAT law the range at slow_cold is 0.57 of that at fast_hot. The trimdac bench without mismatch gives (`signoff sim signoff/trim_study.toml trimdac --samples 0`):

| Corner | range | LSB | largest step |
|---|---|---|---|
| tt | +/-8.671 mV | 0.5594 mV | 0.5602 mV |
| slow_cold | +/-6.662 mV | 0.4298 mV | 0.4305 mV |
| fast_hot | +/-11.782 mV | 0.7601 mV | 0.7610 mV |
| 125 C, ibias 90 uA, res bcs | +/-11.782 mV | 0.7601 mV | 0.7610 mV |
| 125 C, ibias 90 uA, res wcs | +/-11.675 mV | 0.7532 mV | 0.7541 mV |
| 125 C, ibias 110 uA, res wcs | +/-11.675 mV | 0.7532 mV | 0.7541 mV |

The crossing at 125 C with ibias 110 uA and res bcs is fast_hot itself. ibias reaches neither the tail nor the trim current any more, so the two ibias values give the same figures to four digits.

The laws not taken, worked from the same runs:
- VBE over R. Scaled to the same range at fast_hot, the range follows VBE / delta-VBE of the reference (0.817 V / 42.5 mV at slow_cold, 0.635 V / 74.8 mV at fast_hot, from benches/gmref.tcl), so it would be 15.1 mV at slow_cold and 13.7 mV at tt, with LSBs of 0.97 mV and 0.89 mV. Half such a step is 0.49 mV before the DNL, memory and measurement, so the residual fails at the cold corners.
- A weighted sum with no temperature coefficient. The LSB would be near 0.76 mV everywhere, which the residual allows, and the range at slow_cold would grow to 11.8 mV. Its VBE share must be a VBE over R current of a few microamperes, which takes about 300 kOhm of rppd (about 1100 segments of RE), or a second loop at some 50 times the current mirrored down, and the current budget at fast_hot has 0.36 mA left. The PTAT share would still carry about half of the core's mismatch.
- A first PTAT sizing with 16 segments gave +/-5.93 mV at slow_cold without mismatch, short of the 6 mV floor, so the core was cut to 14 segments, which raised the trim current by 14 %, and the tail mirror went from 12 to 11 units, so the tail rose by 5 % to 0.86 mA at tt.

## Acceptance test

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

