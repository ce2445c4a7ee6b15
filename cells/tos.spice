* tos: 5-bit trim DAC, 31 sg13_hv_nmos units of 2u x 10u, two reference units, one dummy at each end, and a switch pair per bit sized with its weight
* typed out by cells/tos.tcl
.subckt tos outa outb ref b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vss
XD1 vss vss vss vss sg13_hv_nmos w=2u l=10u ng=1
XR1 ref ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XR2 ref ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU0_1 n0 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU1_1 n1 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU1_2 n1 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU2_1 n2 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU2_2 n2 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU2_3 n2 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU2_4 n2 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU3_1 n3 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU3_2 n3 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU3_3 n3 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU3_4 n3 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU3_5 n3 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU3_6 n3 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU3_7 n3 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU3_8 n3 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_1 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_2 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_3 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_4 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_5 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_6 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_7 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_8 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_9 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_10 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_11 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_12 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_13 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_14 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_15 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XU4_16 n4 ref vss vss sg13_hv_nmos w=2u l=10u ng=1
XD2 vss vss vss vss sg13_hv_nmos w=2u l=10u ng=1
XSA0 outa b0 n0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XSB0 outb b0n n0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XSA1 outa b1 n1 vss sg13_hv_nmos w=1u l=0.45u ng=1
XSB1 outb b1n n1 vss sg13_hv_nmos w=1u l=0.45u ng=1
XSA2 outa b2 n2 vss sg13_hv_nmos w=2u l=0.45u ng=1
XSB2 outb b2n n2 vss sg13_hv_nmos w=2u l=0.45u ng=1
XSA3 outa b3 n3 vss sg13_hv_nmos w=4u l=0.45u ng=1
XSB3 outb b3n n3 vss sg13_hv_nmos w=4u l=0.45u ng=1
XSA4 outa b4 n4 vss sg13_hv_nmos w=8u l=0.45u ng=1
XSB4 outb b4n n4 vss sg13_hv_nmos w=8u l=0.45u ng=1
.ends tos
