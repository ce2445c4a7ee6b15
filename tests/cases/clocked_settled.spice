* an sg13_lv_nmos with its source off the bulk, and an npn13G2 and two hv
* devices on the same nets with larger voltages, which the settled lv
* figure leaves out
.subckt top vcc dvdd vss
XM d g s vss sg13_lv_nmos w=1u l=0.13u ng=1
XQ vcc g s vss npn13G2 Nx=1
XN vcc g vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XP vss g vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
.ends top
