cascode npn13G2 cascode and the tail mirror under an npn13G2, against the hybrid-pi model
* The upper device's gm, r_pi and ro are read on a copy of its cell whose
* pins follow the bench's node voltages and are stepped alone. On the hbt
* copy, stepx moves x together with b2 and c2, so Q2's own voltages stay put
* and the change of the current into x is Q1's alone.
* Small-signal values are central differences of DC steps, because ac gives
* the npn13G2's self-heating the wrong sign. A 20 mV step moves the hbt
* point's 100 uA by about 100 pA, so the tolerances are two decades tighter
* than in the other benches, and Rout is also taken at half and twice its
* step. The figures are the same to 0.1 % from reltol 1e-7 to 1e-10.
* The first plain Newton step can leave NaN in an npn13G2's self-heating
* node (on a lone device from about 75 C up), and the NaN spoils the gmin
* stepping that follows, so the operating point starts with gmin stepping.

.option reltol=1e-9 abstol=1e-16 vntol=1e-12 gmin=1e-15 noopiter
vcc vcc 0 {vdd}
vstepo stepo 0 0
vstepb stepb 0 0
vstepc stepc 0 0
vstepx stepx 0 0

* HBT CASCODE
* b2 sits 0.6 V above the mirror's diode, so Vce1 is about 0.6 V at every corner
iref0 vcc s0 {ibias}
vsr0 s0 d0 0
xd0 d0 d0 0 0 follower
vlift0 lift0 0 0.6
eb20 b20 lift0 d0 0 1
vc20 c20 stepo {vdd}
x0 c20 b20 x0 d0 0 0 cascode

* copy at the same voltages: stepc moves c2, stepb b2, stepx x with b2 and c2
emc0a mc0a 0 c20 0 1
emc0b mc0b mc0a stepc 0 1
emc0c mc0c mc0b stepx 0 1
vmc0 mc0c qc0 0
emb0a mb0a 0 b20 0 1
emb0b mb0b mb0a stepb 0 1
emb0c mb0c mb0b stepx 0 1
vmb0 mb0c qb0 0
emx0a mx0a 0 x0 0 1
emx0b mx0b mx0a stepx 0 1
vmx0 mx0b qx0 0
emd0 qd0 0 d0 0 1
xm0 qc0 qb0 qx0 qd0 0 0 cascode

* TAIL MIRROR UNDER AN NPN
* fed ibias / 2, so out carries about 2 ibias
iref1 vcc s1 {ibias / 2}
vsr1 s1 r1 0
xt1 r1 t1 0 tail
vst1 e1 t1 0
vb1 b1 0 {vcm}
vc21 c21 stepo {vdd}
xf1 c21 b1 e1 0 follower

* copy of the follower: stepc moves c, stepb b
emc1a mc1a 0 c21 0 1
emc1b mc1b mc1a stepc 0 1
vmc1 mc1b qc1 0
emb1a mb1a 0 b1 0 1
emb1b mb1b mb1a stepb 0 1
vmb1 mb1b qb1 0
eme1 qe1 0 e1 0 1
xm1 qc1 qb1 qe1 0 follower
* copy of the tail: stepx moves out
emr1 qr1 0 r1 0 1
emo1a mo1a 0 t1 0 1
emo1b mo1b mo1a stepx 0 1
vmo1 mo1b qo1 0
xn1 qr1 qo1 0 tail

.control
* OPERATING POINT
op
let vbe1 = v(d0)
let vce1 = v(x0)
let vbe2 = v(b20) - v(x0)
let vce2 = v(c20) - v(x0)
let ic2 = -i(vc20) * 1e6
let ratio = (-i(vc20) - i(eb20)) / i(vsr0)
echo "vbe1_v_hbt = $&vbe1"
echo "vce1_v_hbt = $&vce1"
echo "vbe2_v_hbt = $&vbe2"
echo "vce2_v_hbt = $&vce2"
echo "ic2_ua_hbt = $&ic2"
echo "mirror_ratio_hbt = $&ratio"
let vgs = v(r1)
let vds = v(t1)
let vbe2 = v(b1) - v(e1)
let vce2 = v(c21) - v(e1)
let ic2 = -i(vc21) * 1e6
let ratio = i(vst1) / i(vsr1)
echo "vgs_v_tail = $&vgs"
echo "vds_v_tail = $&vds"
echo "vbe2_v_tail = $&vbe2"
echo "vce2_v_tail = $&vce2"
echo "ic2_ua_tail = $&ic2"
echo "mirror_ratio_tail = $&ratio"

* upper copies' bases, 1 mV each way
dc vstepb -1m 1m 1m
let collector = i(vmc0)
let base = i(vmb0)
let gm = (collector[2] - collector[0]) / 2m
let rpi = 2m / (base[2] - base[0])
echo "gm2_hbt = $&gm"
echo "rpi2_hbt = $&rpi"
let collector = i(vmc1)
let base = i(vmb1)
let gm = (collector[2] - collector[0]) / 2m
let rpi = 2m / (base[2] - base[0])
echo "gm2_tail = $&gm"
echo "rpi2_tail = $&rpi"

* upper copies' collectors, 10 mV each way
dc vstepc -10m 10m 10m
let collector = i(vmc0)
let base = i(vmb0)
let ro = 20m / (collector[2] - collector[0])
let rmu = -20m / (base[2] - base[0])
echo "ro2_hbt = $&ro"
echo "rmu2_hbt = $&rmu"
let collector = i(vmc1)
let base = i(vmb1)
let ro = 20m / (collector[2] - collector[0])
let rmu = -20m / (base[2] - base[0])
echo "ro2_tail = $&ro"
echo "rmu2_tail = $&rmu"

* lower copies' middle nodes, 10 mV each way
dc vstepx -10m 10m 10m
let middle = i(vmx0)
let ro = 20m / (middle[2] - middle[0])
echo "ro1_hbt = $&ro"
let middle = i(vmo1)
let ro = 20m / (middle[2] - middle[0])
echo "ro1_tail = $&ro"

* top collectors, 10 mV each way, and 5 and 20 mV to check the step
dc vstepo -20m 20m 5m
let top0 = -i(vc20)
let top1 = -i(vc21)
let rout0 = 20m / (top0[6] - top0[2])
let half0 = 10m / (top0[5] - top0[3])
let twice0 = 40m / (top0[8] - top0[0])
let rout1 = 20m / (top1[6] - top1[2])
let half1 = 10m / (top1[5] - top1[3])
let twice1 = 40m / (top1[8] - top1[0])
echo "rout_sim_hbt = $&rout0"
echo "rout_sim_tail = $&rout1"
let spread0 = 100 * abs(half0 - rout0) / rout0
let spread1 = 100 * abs(twice0 - rout0) / rout0
if spread1 > spread0
  let spread0 = spread1
end
echo "rout_step_pct_hbt = $&spread0"
let spread0 = 100 * abs(half1 - rout1) / rout1
let spread1 = 100 * abs(twice1 - rout1) / rout1
if spread1 > spread0
  let spread0 = spread1
end
echo "rout_step_pct_tail = $&spread0"
.endc
.end
