* two npn13G2 in a sub-cell, one with an emitter resistor, and an sg13_lv_nmos
* tail at the top; the rppd and the sg13_hv_nmos are read and left out
.subckt pair c1 c2 b e vss
XQ1 c1 b mid vss npn13G2 Nx=2
XRE mid e vss rppd w=1u l=2u b=0 ps=0.18u
XQ2 c2 b
+ e vss npn13G2 Nx=1 $ continued on the line above
.ends pair

.subckt top vdd out in vss
XP vdd out in tail vss pair
XM tail in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; bulk on vss
XR vdd out vss rppd w=1u l=2u b=0 ps=0.18u
XB tail tail vss vss sg13_hv_nmos w=1u l=1u ng=1
.ends top
