tail mirror output against its drain voltage
iref vdd ref {2.5 * ibias}
vdd vdd 0 {vdd}
vout out 0 0.6
x1 ref out 0 tail
.control
op
let vgs = v(ref)
set vgs_v = $&vgs
alter vout $vgs_v
op
let matched = -i(vout)
set matched_a = $&matched
dc vout 0.05 1.2 0.005
let iout = -i(vout)
let ratio = iout / $matched_a
meas dc ratio_025 find ratio at=0.25
meas dc ratio_042 find ratio at=0.42
meas dc vds95_v when ratio=0.95 rise=1
meas dc vds90_v when ratio=0.90 rise=1
let matched_ma = $matched_a * 1000
print matched_ma
echo "vgs_v = $vgs_v"
.endc
.end
