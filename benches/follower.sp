follower npn13G2 emitter follower on the tail mirror, against the hybrid-pi model
* The copy of the follower cell follows the follower's pin voltages, so it
* sits at the same operating point and its base and collector can be stepped
* alone. Small-signal values are central differences of DC steps, because
* ac gives the npn13G2's self-heating the wrong sign. The external load
* returns to a level held at the emitter's own voltage, so it carries no
* current and every load point keeps the same bias.
* The first plain Newton step can leave NaN in an npn13G2's self-heating
* node (on a lone device from about 75 C up), and the NaN spoils the gmin
* stepping that follows, so the operating point starts with gmin stepping.
.option reltol=1e-7 abstol=1e-15 vntol=1e-9 noopiter
vcc vcc 0 {vdd}
vin in 0 {vcm}
vstep step 0 0
esource source in step 0 1
rsource source b 1k
xq vcc b e 0 follower
vse e load 0
vst load bias 0
iref vcc ref {ibias / 2}
xt ref bias 0 tail
rload load hold 1e12
vhold hold 0 0.3
iinject 0 load 0

* copy at the same voltages
ec1 mc1 0 vcc 0 1
ec2 mc2 mc1 stepc 0 1
vmc mc2 qc 0
eb1 mb1 0 b 0 1
eb2 mb2 mb1 stepb 0 1
vmb mb2 qb 0
ee qe 0 e 0 1
xm qc qb qe 0 follower
vstepb stepb 0 0
vstepc stepc 0 0

.control
compose loads values 100 300 1000 3000 10000 100000
compose sources values 1e-3 1000 10000 100000
op
let level = v(load)
alter vhold $&level

* GAIN OVER THE LOAD, 1 kOhm source
foreach point 0 1 2 3 4 5
  let value = loads[$point]
  set load_ohm = "$&value"
  alter rload $load_ohm
  dc vstep -2m 2m 2m
  let out = v(load)
  let current = i(vse)
  let gain = (out[2] - out[0]) / 4m
  let total = (out[2] - out[0]) / (current[2] - current[0])
  echo "gain_sim_$point = $&gain"
  echo "gain_load_$point = $&total"
  echo "gain_rs_$point = 1000"
  dc vstepb -1m 1m 1m
  let collector = i(vmc)
  let base = i(vmb)
  let gm = (collector[2] - collector[0]) / 2m
  let rpi = 2m / (base[2] - base[0])
  echo "gain_gm_$point = $&gm"
  echo "gain_rpi_$point = $&rpi"
  dc vstepc -10m 10m 10m
  let collector = i(vmc)
  let ro = 20m / (collector[2] - collector[0])
  echo "gain_ro_$point = $&ro"
end

* OUTPUT RESISTANCE OVER THE SOURCE, no load
alter rload 1e12
foreach point 0 1 2 3
  let value = sources[$point]
  set source_ohm = "$&value"
  alter rsource $source_ohm
  dc iinject -2u 2u 2u
  let out = v(load)
  let current = i(vst)
  let rout = (out[2] - out[0]) / 4u
  let bias = (out[2] - out[0]) / (current[2] - current[0])
  echo "rout_sim_$point = $&rout"
  echo "rout_bias_$point = $&bias"
  echo "rout_rs_$point = $source_ohm"
  dc vstepb -1m 1m 1m
  let collector = i(vmc)
  let base = i(vmb)
  let gm = (collector[2] - collector[0]) / 2m
  let rpi = 2m / (base[2] - base[0])
  echo "rout_gm_$point = $&gm"
  echo "rout_rpi_$point = $&rpi"
  dc vstepc -10m 10m 10m
  let collector = i(vmc)
  let ro = 20m / (collector[2] - collector[0])
  echo "rout_ro_$point = $&ro"
end
let current = i(vst)
let ic_ma = current[1] * 1e3
print ic_ma
.endc
.end
