[[corner]]
name = "fs_rbcs_cwcs_125_v1575_d108"
process = "fs"
res = "bcs"
cap = "wcs"
vdd = 1.575
temp = 125
params = {dvdd = 1.08, vcm = 1.2, ibias = 0.00011}
