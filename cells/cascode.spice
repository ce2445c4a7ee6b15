* cascode: two npn13G2 of Nx 1 stacked, x is the upper emitter and the lower collector
.subckt cascode c2 b2 x b1 e1 vss
XQ2 c2 b2 x vss npn13G2 Nx=1
XQ1 x b1 e1 vss npn13G2 Nx=1
.ends cascode
