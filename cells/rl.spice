* rl: load pair, four rppd of 4u x 1.27u in series per side in ABBAABBA, one dummy at each end
.subckt rl a1 a2 b1 b2 vss
XD1 vss vss vss rppd w=4u l=1.27u b=0 ps=0.18u
XA1 a1 na1 vss rppd w=4u l=1.27u b=0 ps=0.18u
XB1 b1 nb1 vss rppd w=4u l=1.27u b=0 ps=0.18u
XB2 nb2 nb1 vss rppd w=4u l=1.27u b=0 ps=0.18u
XA2 na2 na1 vss rppd w=4u l=1.27u b=0 ps=0.18u
XA3 na2 na3 vss rppd w=4u l=1.27u b=0 ps=0.18u
XB3 nb2 nb3 vss rppd w=4u l=1.27u b=0 ps=0.18u
XB4 b2 nb3 vss rppd w=4u l=1.27u b=0 ps=0.18u
XA4 a2 na3 vss rppd w=4u l=1.27u b=0 ps=0.18u
XD2 vss vss vss rppd w=4u l=1.27u b=0 ps=0.18u
.ends rl
