# tail sizing

The cell tail is the preamp's tail mirror, drawn by `baglet::mirror` as five single-finger sg13_hv_nmos units of W 20 um and L 1 um in the pattern O O R O O, with one dummy at each end. It copies 4 times its reference, so 0.25 mA in gives 1.0 mA at tt when the output sits at the reference's own drain voltage.

The output sees much less than that. The headroom table in the architecture notes (baglet architecture, Headroom at slow_cold) leaves 0.25 V at slow_cold and about 0.42 V at tt for an hv tail under the latch track pair, and the tail was sized to still work there. The preamp tail itself sits a little higher. In a review run on a schematic test circuit of qin, rl, one rppd segment of degeneration per side, tail and tos at vcm 1.2 V (a scratch deck that is not kept), its drain was at 0.31 V at slow_cold, 0.38 V at tt and 0.49 V at fast_hot, and it carried 0.81 mA, 0.91 mA and 1.02 mA. The reference's drain sits near 1.1 V, and the hv device has a strong drain dependence at these lengths, so the copy falls short of 4 times at the low drain voltage. The unit size is chosen by what it keeps there.

## Results

The figures come from `signoff sim signoff/prims.toml tail_dc --corner CORNER --samples 0`, on the extracted tail, with the reference at 2.5 times the corner's ibias. The ratios are against the output current at the reference's own drain voltage.

| Corner | reference VGS | output at matched VDS | ratio at 0.25 V | ratio at 0.42 V | VDS for 90% | VDS for 95% |
|---|---|---|---|---|---|---|
| tt | 1.109 V | 1.000 mA | 0.815 | 0.929 | 0.351 V | 0.504 V |
| slow_cold | 1.140 V | 0.900 mA | 0.853 | 0.939 | 0.311 V | 0.476 V |
| fast_hot | 1.086 V | 1.100 mA | 0.746 | 0.902 | 0.416 V | 0.564 V |

With 0.25 V across it at slow_cold the tail gives 0.77 mA (0.853 of 0.9 mA), and with 0.42 V at tt 0.93 mA. The output keeps 95% of its current above 0.48 V to 0.56 V and 90% above 0.31 V to 0.42 V, depending on the corner. fast_hot has the steepest drop, but there the tail sits higher, because VBE is lower.

## Choice of unit

A sweep of the schematic unit at W 10 um to 120 um and L 0.45 um to 3 um was run at the three corners before the cell was drawn (a scratch deck that is not kept). At 0.25 V and slow_cold, W 20 um kept 84% with L 1 um and 83% with L 0.5 um, W 40 um and L 1 um 89%, and W 60 um and L 1 um 90%. Doubling the gate area therefore buys 5% of current at the worst corner. The area budget holds 900 um2 for every tail, bias, bleed and trim mirror in the comparator, and this tail alone is 421 um2 with W 20 um, so we kept W 20 um and L 1 um. L 1 um rather than 0.5 um gives 93% rather than 91% at 0.42 V and tt, in the same sweep.

The preamp gain falls by a few percent with the lower tail current at slow_cold, because the pair is degenerated. The same review run gave a preamp gain of 2.64 at slow_cold. The latch tails, which do see 0.25 V, are not drawn yet and will be sized against it on their own.

## Testbench

benches/tail_dc.sp feeds the reference with an ideal source, sets the output first to the reference's gate voltage and then sweeps it from 0.05 V to 1.2 V. It prints vgs_v, matched_ma, ratio_025, ratio_042, vds90_v and vds95_v. A test holds matched_ma at tt to 4 times 0.25 mA within 1%.
