* series chains in the form Magic writes them: a whole, b of one segment,
* c branching at its start, d broken after one segment
.subckt chain a1 a2 b1 b2 c1 c2 d1 d2 vss
X0 a1 n1 vss rppd w=4u l=1.27u
X1 n2 n1 vss rppd w=4u l=1.27u
X2 n2 n3 vss rppd w=4u l=1.27u
X3 a2 n3 vss rppd w=4u l=1.27u
X4 b1 b2 vss rppd w=4u l=1.27u
X5 c1 m1 vss rppd w=4u l=1.27u
X6 c1 m2 vss rppd w=4u l=1.27u
X7 m1 c2 vss rppd w=4u l=1.27u
X8 d1 dx vss rppd w=4u l=1.27u
X9 vss vss vss rppd w=4u l=1.27u
.ends
