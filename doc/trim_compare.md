# Trimdac comparison run

Output of the commands of `make trim-compare` on 2026-12-26, on the working tree of the commit that adds this file: the trimdac bench at tt without mismatch and at slow_cold sample 1 (`signoff sim signoff/cmp4g.toml trimdac`), then benches/trimdac_sweep.tcl in each run folder, which sweeps every code from zero in 2.5 mV steps and interpolates its null as the earlier bench did. The bench's first pass at slow_cold sample 1 stopped and ran again with itl2=500 (cmp4g trim budget notes, Trimdac bench, Convergence). The two sweeps ran in 62 s and 154 s.

## tt

```
# bench, mV: -8.67048 -8.11048 -7.55052 -6.99073 -6.43084 -5.87122 -5.31161 -4.75214 -4.19335 -3.63399 -3.07462 -2.51535 -1.95594 -1.39673 -0.83748 -0.27830 0.27830 0.83747 1.39673 1.95594 2.51535 3.07462 3.63399 4.19335 4.75214 5.31161 5.87122 6.43084 6.99073 7.55052 8.11048 8.67048
# sweep, mV: -8.67075 -8.11067 -7.55053 -6.99086 -6.43103 -5.87139 -5.31169 -4.75218 -4.19345 -3.63411 -3.07469 -2.51535 -1.95597 -1.39677 -0.83750 -0.27830 0.27830 0.83750 1.39677 1.95597 2.51535 3.07469 3.63411 4.19345 4.75218 5.31169 5.87139 6.43103 6.99086 7.55053 8.11067 8.67075
largest_difference_uv = 0.2741
at_code = 0
agree = 1
```

## slow_cold sample 1

```
# bench, mV: -5.64204 -5.21212 -4.77367 -4.34390 -3.91631 -3.48667 -3.04850 -2.61897 -2.22232 -1.79288 -1.35488 -0.92551 -0.49827 -0.06894 0.36896 0.79826 1.25467 1.68397 2.12187 2.55118 2.97842 3.40778 3.84576 4.27518 4.67182 5.10132 5.53947 5.96909 6.39665 6.82639 7.26481 7.69469
# sweep, mV: -5.64230 -5.21222 -4.77375 -4.34409 -3.91654 -3.48689 -3.04864 -2.61900 -2.22236 -1.79297 -1.35499 -0.92560 -0.49832 -0.06895 0.36896 0.79827 1.25469 1.68400 2.12189 2.55119 2.97850 3.40791 3.84591 4.27531 4.67189 5.10135 5.53965 5.96934 6.39693 6.82662 7.26490 7.69479
largest_difference_uv = 0.2829
at_code = 28
agree = 1
```
