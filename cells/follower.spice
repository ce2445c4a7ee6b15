* follower: one npn13G2 of Nx 1 for the emitter follower bench
.subckt follower c b e vss
XQ1 c b e vss npn13G2 Nx=1
.ends follower
