[[corner]]
name = "ss_wcs_m40_v1425_d108"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 1.425
temp = -40
params = {dvdd = 1.08, vcm = 1.2, ibias = 9e-05}
