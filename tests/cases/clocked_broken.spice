* one fault in each top cell, named after the fault

.subckt pair c b e vss
XQ c b e vss npn13G2 Nx=1
.ends pair

.subckt short_instance a b vss
XP a b vss pair
.ends short_instance

.subckt short_device a b vss
XQ a b vss npn13G2 Nx=1
.ends short_device

.subckt no_nodes a b vss
XQ npn13G2 Nx=1
.ends no_nodes

.subckt short_resistor a b vss
XQ a b a vss npn13G2 Nx=1
R1 a b
.ends short_resistor

.subckt source_line a b vss
XQ a b vss vss npn13G2 Nx=1
V1 a vss 1.2
.ends source_line

.subckt unknown a b vss
XQ a b vss vss npn13G2 Nx=1
XU a b vss missing_cell
.ends unknown

.subckt passive_only a b vss
XR a b vss rppd w=1u l=2u b=0 ps=0.18u
XN a b vss vss sg13_hv_nmos w=1u l=1u ng=1
.ends passive_only

.subckt npn_only a b vss
XQ a b vss vss npn13G2 Nx=1
.ends npn_only

.subckt lv_only a b vss
XM a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP a b a a sg13_lv_pmos w=1u l=0.13u ng=1
.ends lv_only

.subckt loop a b vss
XL a b vss loop
.ends loop
