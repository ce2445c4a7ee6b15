# rl sizing

The cell rl is a pair of rppd loads drawn by `baglet::respair` in the pattern ABBAABBA, with one dummy segment at each end. Each side is four segments in series and should be near 400 Ohm at tt.

We chose segments of w = 4 um and l = 1.27 um. In the kit's model a segment is 260 Ohm/sq over the body plus a head of 35 Ohm um / w at each end, so this gives 82.4 Ohm of body and 17.5 Ohm of heads, close to 100 Ohm per segment. A wider segment than the 0.5 um minimum keeps the heads a small share of the total and gives more area for matching.

## Results

| corner | library | one side (Ohm) |
| --- | --- | --- |
| tt | res_typ | 399.2 |
| slow | res_wcs | 432.1 |
| fast | res_bcs | 366.3 |

On the rc extraction (parasitics = "rc") at tt, side A reads 406.1 Ohm and side B 406.3 Ohm. The jumpers are widened in proportion to the segments they span and keep the same via count, so that both sides see the same wiring resistance.

## Testbench

The deck is run from a scratch folder that holds a copy of `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`:

```
rl one side, four rppd segments in series
.lib cornerRES.lib res_typ
i1 0 a1 100u
x1 a1 n1 0 rppd w=4u l=1.27u b=0 ps=0.18u
x2 n1 n2 0 rppd w=4u l=1.27u b=0 ps=0.18u
x3 n2 n3 0 rppd w=4u l=1.27u b=0 ps=0.18u
x4 n3 0 0 rppd w=4u l=1.27u b=0 ps=0.18u
.control
op
let r_side = v(a1) / 100u
print r_side
.endc
.end
```

```
export PDK=ihp-sg13g2
for corner in res_typ res_wcs res_bcs; do
    sed "s/res_typ/$corner/" rl_side.sp > run.sp
    ngspice -b run.sp | grep r_side
done
```
