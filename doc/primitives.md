# Primitives

## HBT pair

`baglet::hbtpair` places one npn13G2 per pattern letter in a single row, with the dummies at both ends. The units come from the kit's KLayout PCell and are read into Magic with `gds readonly true`, so their layers reach the GDS unchanged. Units abut box to box (8.55 um pitch for Nx 2), which the kit's deck accepts because their pSD merges.

Each unit's collector and base pads leave on Metal1 stubs to Metal3 buses drawn over the upper and lower edges of the row, one bus per side. The emitter pad (Metal2) rises through Metal3 to a Metal4 bus over the middle of the row. A dummy has its base on a Metal1 stub into the vss rail below the row, and its collector and emitter on one Metal2 strap down to the same rail.

Note that no via is placed on a collector or base pad. A Via1 over the kit's contacts there hides the base contact from Magic's extraction, and LVS then sees every base as a floating well.

| Port | Meaning |
|---|---|
| ca, cb | collectors of side A and side B (Metal3) |
| ba, bb | bases (Metal3) |
| ea, eb | emitters (Metal4) |
| vss | dummies and substrate (Metal1) |

## Resistor pair

`baglet::respair` places rppd segments from Magic's own generator in one row, with a dummy at each end, and chains each side in series with Metal2 jumpers. The jumpers are widened in proportion to the segments they span and keep the same via count, so both sides see the same wiring resistance. The sizing of rl is in rl_sizing.md.

Magic writes rppd without EXTBlock (111/0). rules/fixup.py adds it to the cell that holds each resistor body, because Magic reads each cell's layers on their own when it reads the GDS back. The script stops when a body has no pSD, because Magic drops that layer from the second GDS write of the same cell in one session, and the body would then pass DRC as plain poly. Every pair therefore gets a segment cell of its own, and every Makefile build writes one cell per Magic session.

| Port | Meaning |
|---|---|
| a1, a2 | ends of side A |
| b1, b2 | ends of side B |
| vss | dummies and substrate (Metal1) |

## Current mirror

`baglet::mirror` places single-finger sg13_hv_nmos units from Magic's generator in one row, with the dummies at both ends. Reference units are spread evenly through the outputs, so that both keep their centroid at the middle of the row (1:4 gives O O R O O). Each unit has its drain strip on the left and its source strip on the right.

The gates of the active units are contacted at the top and joined by a Metal1 bus over the row. The reference drains rise into that bus, and the output drains reach a Metal2 bus across the middle of the row through one via each. Sources drop to the vss rail below. A dummy has its gate contact at the bottom, so its gate, drain and source all run straight down into the rail.

The rail runs 0.3 um past the outer diffusions. The GDS writer grows the thick-oxide marker 0.27 um round every hv diffusion, and the ring's lv diffusion must keep 0.27 um from that marker (TGO.b).

| Port | Meaning |
|---|---|
| ref | reference input, gates and reference drains (Metal1) |
| out | output drains (Metal2) |
| vss | sources, dummies and substrate (Metal1) |

## Trim DAC

`baglet::trimdac` places 2^bits - 1 unit current sources and two diode-connected reference units in one row of sg13_hv_nmos units, turned so that the gate length runs up the row. Bit 0 is the middle unit. Every other bit, and the reference, takes pairs of units at equal distances on both sides of it, so each keeps its centroid at the middle. The pair at distance d belongs to the bit given by the trailing zeros of d, so the MSB takes every odd distance and the reference the outermost pair.

The gates form one poly sheet with a contact tab beyond each outer unit, tied to the reference track. Drains rise on Metal1 stubs to one Metal2 track per bit, and the tracks run over the whole row, so every unit has the same metal over its gate. The dummies at each end share a sheet of their own, and a Metal1 bar on the outer side takes their gate and drains down to the vss rail.

Each bit's switch pair stands in a block to the right of the row. Switch widths follow the bit weight (0.5 um per unit current, L 0.45 um), so every bit node sits at the same voltage and the units see the same drain voltage whatever the code. The switch drains drop to the output buses below, and the gates rise on Metal3 to the ports at the top. The switch gates must be driven from vcc, because at dvdd they leave the units too little drain voltage at slow_cold (tos_sizing.md).

| Port | Meaning |
|---|---|
| outa, outb | outputs to the two preamp loads (Metal2) |
| ref | reference current input, gates and reference drains (Metal2) |
| b0 to b4 | bit inputs, high steers the bit into outa (Metal3) |
| b0n to b4n | complements, high steers the bit into outb (Metal3) |
| vss | sources, dummies and substrate (Metal1) |

The netlist cells/tos.spice is typed out by cells/tos.tcl, and a test holds the two equal.

## Test cells

The hybrid-pi benches run on cells that hold only the device under test, with no dummies, so the extracted netlist has exactly one or two devices. Each cell is drawn by one command, ringed and written like the primitives.

`baglet::npn` places one npn13G2 unit from the kit's PCell. The collector and base leave their pads on Metal1 stubs, up and down, and their ports sit at the stub ends. The emitter is labelled on Metal2 at the left edge of the unit's own emitter pad, where the unit has no Via1. The vss rail runs under the unit across its box.

`baglet::cascode` stacks two such units box to box, the upper one (Q2) directly on the lower one (Q1). The lower collector rises on a Metal1 stub to a Via1 above its pad, and a Metal2 strap runs from there across the upper base pad to the upper emitter pad. The strap carries the port x, so the bench can probe the node between the two devices on the extracted netlist. The upper base stub leaves the right end of its pad, clear of the strap. As on the pair, no via is placed on a collector or base pad.

`baglet::mos` places one sg13_hv_nmos finger from Magic's generator with its gate contact at the top. Drain (left strip), source (right strip) and gate pad are labelled where they are drawn. The source is a port of its own, and the body is the substrate, tied to vss through the ring. The vss rail runs 0.6 um below the diffusion and 0.3 um past it on both sides, for the same TGO.b margin as the mirror.

| Port | Meaning |
|---|---|
| c, b | collector and base of the `npn` unit (Metal1) |
| e | emitter of the `npn` unit (Metal2) |
| c2, b2 | collector and base of the upper `cascode` unit (Metal1) |
| x | upper emitter and lower collector (Metal2) |
| b1 | base of the lower unit (Metal1) |
| e1 | emitter of the lower unit (Metal2) |
| d, g, s | drain, gate and source of the `mos` finger (Metal1) |
| vss | substrate (Metal1) |

The port order of each cell is that of its netlist in cells/ (follower c b e vss, cascode c2 b2 x b1 e1 vss, nmos10 d g s vss).

Magic's own extraction leaves the npn13G2 emitter apart. The unit tests therefore find every other terminal of the built cells on its port, and e, e1 and the upper emitter's tie to x are matched only by LVS in signoff.

## Substrate ring

`baglet::ring` draws a closed ring of psd with contacts and Metal1, 0.6 um wide and 0.5 um outside the cell's box, and labels it vss. Every primitive runs its vss rail to both sides of its box at the height of its vss label, and the ring is strapped to the rail there.

## Layout check

`make check-layout`, which `make test` runs after the unit tests, reads the built GDS of every cell in CHECKED in the Makefile and prints one line per cell and check (`qin: dummies: pass, 1 at each end of a row of 6 npn13g2`). It works from shapes and connectivity only, and exits non-zero when any check fails or cannot run, for example on a missing or garbled GDS, a cell with no devices or no vss label, or a build script line that is not a plain baglet command.

| Check | Passes when |
|---|---|
| dummies | the pair or array starts and ends with exactly the dummies that the build script asks for, and a test cell has none |
| ring | one closed ptap ring with contacts encloses every device |
| vss | the ring, every vss label and every dummy are on one net |

The cell is flattened in Magic, every label is replaced by a probe label of its own and every ptap shape gets one too, so two probes share a net exactly when their shapes are connected. A dummy is a device with every connected terminal on vss. An unlabelled node that no other terminal uses (the npn13G2 emitter, the rppd body) does not count. The row is every device of the dummies' model and size, ordered along its longer spread. The ring must enclose all devices at once and hold contacts, because every npn13G2 unit carries a closed psubdiff loop of its own without contacts.

| Command in layout/CELL.tcl | Dummies at each end |
|---|---|
| `hbtpair`, `mirror`, `trimdac` | `-dummies`, 1 when not given |
| `respair` | always 1 |
| `npn`, `cascode`, `mos` | none, and no device of the cell may be a dummy |

## Cells

Each area is the figure CELL.area_um2 of a signoff run in which drc, lvs and pex passed on every cell. qin was measured with `signoff run signoff/prims.toml --only drc,lvs,pex` on the commit that made it the ABBA form. rl was measured with `signoff run signoff/prims.toml` on the commit that added it, and tail and tos with the same command on the commit that added this table. follower, cascode and nmos10 were measured with `--only drc,lvs,pex` on the commit that added them.

| Cell | Build script | Devices | Area |
|---|---|---|---|
| qin | `hbtpair qin -nx 2 -pattern ABBA -dummies 1`, ring | 4 npn13G2 Nx 2 and 2 dummies | 546 um2 |
| rl | `respair rl -dev rppd -segments 8 -pattern ABBAABBA -w 4 -l 1.27`, ring | 8 rppd of 4 um by 1.27 um and 2 dummies | 861 um2 |
| tail | `mirror tail -dev sg13_hv_nmos -ratio 1:4 -dummies 1 -w 20 -l 1`, ring | 5 sg13_hv_nmos of 20 um by 1 um and 2 dummies | 421 um2 |
| tos | `trimdac tos -bits 5 -dev sg13_hv_nmos -dummies 1`, ring | 33 sg13_hv_nmos of 2 um by 10 um, 2 dummies and 10 switches | 1612 um2 |
| follower | `npn follower -nx 1`, ring | 1 npn13G2 Nx 1 | 91 um2 |
| cascode | `cascode cascode -nx 1`, ring | 2 npn13G2 Nx 1, stacked | 155 um2 |
| nmos10 | `mos nmos10 -dev sg13_hv_nmos -w 10 -l 1`, ring | 1 sg13_hv_nmos of 10 um by 1 um | 63 um2 |

The sizing of tail is in tail_sizing.md and that of tos in tos_sizing.md.

qin is the form that engineers type, with two units a side. The offset budget counts four units a side, which the comparator will get by placing qin twice.

The tests count the units of every built cell from Magic's extraction of its GDS, never from the generators, and follow each side of rl from port to port as a series chain.
