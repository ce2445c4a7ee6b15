# tos sizing

The cell tos is the comparator's 5-bit offset trim, drawn by `baglet::trimdac`. Its 31 unit current sources are sg13_hv_nmos of W 2 um and L 10 um, mirrored from two diode-connected units of the same size in the same row, so one unit carries half the reference current. Every code steers all 31 units, some into outa and the rest into outb, and the total stays constant. The comparator's bias will feed the reference at ibias / 27.5, which gives the trim current of about 62 uA at fast_hot that the trim budget asks for (baglet architecture, Offset and trim budget), and 56 uA at tt.

## Unit matching

The MSB step moves 16 units one way and 15 the other, so its error is the sum of 31 independent unit errors. In LSB it has a sigma of sqrt(31) times the unit's relative current sigma, 5.57 times. Holding that step to 0.15 LSB at 3 sigma needs the unit current matched to 0.9%.

In the kit's mismatch model a sg13_hv_nmos draws a threshold shift of 7 mV / sqrt(W L) and a mobility factor of 0.5% / sqrt(W L), with W L in um2. The current error is gm/I times the threshold shift, so the unit wants a low gm/I as well as area. At 2 uA the drain voltage budget sets W/L near 0.2, where gm/I is 4.2/V at tt and 4.6/V at slow_cold for W 2 um and L 10 um (a schematic run at a 10% step of the unit current). That gives 0.65% and 0.71% from the threshold term and 0.11% from the mobility term.

A 1000-sample Monte Carlo of one unit at a fixed gate voltage, run with the kit's mismatch libraries before the cell was drawn (a scratch deck that is not kept, whose samples came from ngspice's own draws), gave these sigmas of the unit current.

| Unit | gate area | tt | slow_cold |
|---|---|---|---|
| W 2 um, L 8 um | 16 um2 | 0.86% | 0.92% |
| W 2 um, L 10 um | 20 um2 | 0.68% | 0.77% |
| W 2.5 um, L 10 um | 25 um2 | 0.69% | 0.78% |
| W 3 um, L 10 um | 30 um2 | 0.66% | 0.75% |

We chose W 2 um and L 10 um. It gives 0.043 LSB of MSB-step sigma at slow_cold, so 0.13 LSB at 3 sigma, and its gate voltage of 1.13 V at slow_cold still leaves 0.3 V under vcc for the source that feeds the reference. W 3 um buys almost nothing, because gm/I falls as fast as the area grows. The 30 um2 of the first estimate is therefore not needed.

## Switches and their gate level

Each bit's switches are sized with its weight, 0.5 um of width per unit current at L 0.45 um, so every bit node sits at the same voltage and every unit sees the same drain voltage. Equal switches of 1 um would have put the MSB's node lower than the LSB's. In a scratch schematic run with an earlier unit of 2 um by 8 um they gave a systematic DNL of 0.15 LSB at tt and 0.33 LSB at slow_cold, against about 0.01 LSB with scaled switches.

The switch gates must be driven from vcc. A unit keeps 98% of its current only above about 0.33 V of drain voltage at slow_cold (0.37 V at tt, in the same schematic run), and a switch with its gate at dvdd (1.08 V there) leaves its bit node near 0.2 V. The trim bits reach the comparator as static levels in the dvdd domain, so the comparator must shift them to vcc. The tos bench shows the difference at slow_cold.

| Switch gates | lowest bit node | LSB | largest DNL |
|---|---|---|---|
| vcc, 1.425 V | 0.477 V | 3.25 uA | 0.009 LSB |
| dvdd, 1.08 V | 0.200 V | 2.93 uA | 0.60 LSB |

The first row is `signoff sim signoff/prims.toml tos_dc --corner slow_cold --samples 0` and the second the same with `--at vdd=1.08`, which moves the switch gates to the dvdd level and leaves the ideal loads and reference as they are.

## Results

The figures come from `signoff sim signoff/prims.toml tos_dc --corner CORNER --samples 0` on the extracted tos, with ideal 1.2 V loads on both outputs and the switch gates at vcc. diff is the current sunk from outa less that sunk from outb.

| Corner | reference | diff at code 0 | diff at code 31 | LSB | largest DNL | lowest bit node |
|---|---|---|---|---|---|---|
| tt | 3.64 uA | -56.1 uA | 56.1 uA | 3.62 uA | 0.005 LSB | 0.606 V |
| slow_cold | 3.27 uA | -50.3 uA | 50.3 uA | 3.25 uA | 0.009 LSB | 0.477 V |
| fast_hot | 4.00 uA | -61.9 uA | 61.9 uA | 3.99 uA | 0.002 LSB | 0.744 V |

The units copy the reference 0.2% to 0.8% low, because the diode sits at about 1.1 V of drain voltage and the units at 0.5 V to 0.7 V.

With mismatch, the project's row trim_dnl in signoff/prims.toml holds the largest DNL of every sample to 0.15 LSB. In `signoff run signoff/prims.toml` its 24 samples (8 at each corner) gave 0.014 LSB to 0.127 LSB, the largest at slow_cold on sample 1.

Referred to the input through RE plus 1/gm of one preamp side (140 Ohm at slow_cold, 152 Ohm at tt and 169 Ohm at fast_hot in the trim budget), these currents give the following. These are products of the measured currents and the budget's resistances, not a simulation of the comparator.

| Corner | LSB at the input | range | 3.5 sigma of the untrimmed offset |
|---|---|---|---|
| slow_cold | 0.45 mV | +/-7.0 mV | 6.3 mV |
| tt | 0.55 mV | +/-8.5 mV | 8.1 mV |
| fast_hot | 0.67 mV | +/-10.5 mV | 10.5 mV |

The range at fast_hot only just reaches 3.5 sigma on these numbers, and the review of the primitives found it short. The trim current follows ibias, which is 10% high at fast_hot and 10% low at slow_cold, and RE follows the resistor corner. In a review run with the preamp's own resistances (a schematic test circuit of qin, rl, tail and tos, a scratch deck that is not kept) the range was +/-10.17 mV at fast_hot and +/-9.04 mV at ff, 125 C and ibias 90 uA, while the LSB reached 0.74 mV at res wcs, 125 C and ibias 110 uA. No single trim current from ibias meets both ends, so the comparator must take it from a reference that tracks RE (design review, case PR1). tos itself does not change, because it takes its reference current at a port.

## Area

tos is 1612 um2 with its ring, against 1500 um2 for the trim DAC in the area budget (baglet architecture, Area budget). The row of 35 units with its contact tabs and dummy bars is about 85 um long, and the switch block takes about 18 um beside it, in a cell of 107 um by 15 um. The tracks run over the units rather than in a band above them, which saved about 700 um2 against the first drawing (2308 um2).
