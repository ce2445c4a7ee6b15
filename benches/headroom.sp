headroom nmos10 common-source stage with a resistive load swept to collapse
* The diode-connected nmos10 fed by ibias sets VGS, so the DUT carries about
* ibias while it is saturated. Gains are central differences of 1 mV DC gate
* steps, not ac results, so each is the slope of the transfer curve at the
* point's own operating point, also past the knee. Against 0.1 mV steps,
* 1 mV moves the gain near the peak by 1e-4 of itself.
* gm is solved from a gate and a drain step at RD = 1 kOhm, so it is the gm
* at a fixed drain, not gm / (1 + gds RD).
.option reltol=1e-7 abstol=1e-15 vntol=1e-9
vsup vdd 0 {vdd}
ib vdd gb {ibias}
xb gb gb 0 0 nmos10
eg gf 0 gb 0 1
vstep g gf 0
rd vdd top 1k
vsense top d 0
xdut d g 0 0 nmos10

.control
op
let supply = v(vdd)
echo "vdd_v = $&supply"

* GM AND ID AT RD = 1 kOhm, drain 10 mV each way, gate 1 mV each way
alter rd 1e3
dc vsense -10m 10m 10m
let drain = v(d)
let current = i(vsense)
let gds = (current[2] - current[0]) / (drain[2] - drain[0])
set gds = "$&gds"
dc vstep -1m 1m 1m
let drain = v(d)
let current = i(vsense)
let gm = ((current[2] - current[0]) - $gds * (drain[2] - drain[0])) / 2m
let id = current[1]
let vd = drain[1]
let gate = v(g)
let vgs = gate[1]
echo "gm = $&gm"
echo "id = $&id"
echo "gds = $gds"
echo "vgs = $&vgs"
echo "vd_first = $&vd"

* GAIN OVER RD, 60 log points from 1 kOhm to 1 MOhm, gate 1 mV each way
set point = 0
repeat 60
  let value = 1e3 * 10 ^ ($point * 3 / 59)
  set rd_ohm = "$&value"
  alter rd $rd_ohm
  dc vstep -1m 1m 1m
  let drain = v(d)
  let gain = -(drain[2] - drain[0]) / 2m
  let vd = drain[1]
  echo "rd_$point = $rd_ohm"
  echo "gain_$point = $&gain"
  echo "vd_$point = $&vd"
  let next = $point + 1
  set point = "$&next"
end
.endc
.end
