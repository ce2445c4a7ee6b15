* nmos10: one sg13_hv_nmos of 10u x 1u, single finger, for the headroom bench
.subckt nmos10 d g s vss
XM1 d g s vss sg13_hv_nmos w=10u l=1u ng=1
.ends nmos10
