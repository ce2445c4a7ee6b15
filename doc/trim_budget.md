# cmp4g trim budget

The 5-bit trim steers 31 unit currents of tos between the preamp loads. Its range and LSB are the trim current times the preamp's input-referred resistance, RE plus 1/gm and the input units' own emitter resistance, about 160 Ohm. Both currents that set that product, the trim reference and the preamp tail, come from one delta-VBE reference over 14 segments of RE (cmp4g design notes, Preamp and trim reference). The tail is then VT ln 8 over RE, so 1/gm scales with RE, and the trim current is the same law at one twelfth of the core current, so the product follows VT and neither ibias nor the resistor corner.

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
- A first PTAT sizing with 16 segments gave +/-5.93 mV at slow_cold without mismatch, short of the 6 mV floor, so the core was cut to 14 segments, which raised the trim current and the tail by 14 %, and the tail mirror went from 12 to 11 units to keep the tail near 0.86 mA at tt.

## Acceptance test

At each corner and crossing, with the reference 3 sigma low the range must still reach 3.5 sigma of the untrimmed offset, and with the reference 3 sigma high half the largest code step, plus the memory from the clocked bench and 0.02 mV of measurement, must stay under 0.5 mV.

STUDY_TABLES

## Trim current from ibias, as before

STUDY_IBIAS
