* tail: preamp tail mirror, 1:4 in sg13_hv_nmos units of 20u x 1u, pattern O O R O O, one dummy at each end
.subckt tail ref out vss
XD1 vss vss vss vss sg13_hv_nmos w=20u l=1u ng=1
XO1 out ref vss vss sg13_hv_nmos w=20u l=1u ng=1
XO2 out ref vss vss sg13_hv_nmos w=20u l=1u ng=1
XR1 ref ref vss vss sg13_hv_nmos w=20u l=1u ng=1
XO3 out ref vss vss sg13_hv_nmos w=20u l=1u ng=1
XO4 out ref vss vss sg13_hv_nmos w=20u l=1u ng=1
XD2 vss vss vss vss sg13_hv_nmos w=20u l=1u ng=1
.ends tail
