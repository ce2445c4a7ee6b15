cb npn13G2 in common base with RL from 1 kOhm to 10 MOhm, against the hybrid-pi model
* The collector is held at vdd - 0.3 V while an ideal source is set to the
* collector current, then let go, so RL carries no current and every load
* point keeps the same bias. The copy of the follower cell follows the
* device's pin voltages and is stepped alone. Small-signal values are
* central differences of DC steps, because ac gives the npn13G2's
* self-heating the wrong sign. The emitter step shrinks as RL grows, so the
* collector moves by 10 mV at most.
* The first plain Newton step can leave NaN in an npn13G2's self-heating
* node (on a lone device from about 75 C up), and the NaN spoils the gmin
* stepping that follows, so the operating point starts with gmin stepping.
.option reltol=1e-9 abstol=1e-16 vntol=1e-10 noopiter
vcc vcc 0 {vdd}
vbase b 0 {vcm}
xq c b e 0 follower
vsc feed c 0
vse bias e 0
* The emitter is biased by an ideal source, not the drawn tail. With the
* mirror's diode node in the circuit, the operating point at 10 MOhm fails
* with NaN in the self-heating node. Rin is read through vse, so the tail's
* own output resistance never enters it.
itail bias 0 {2 * ibias}
iinject 0 bias 0
ifeed vcc feed 0
rload feed hold 1k
vhold hold 0 {vdd - 0.3}
rfix feed fix 1e-3
vfix fix 0 {vdd - 0.3}

* copy at the same voltages
ec1 mc1 0 c 0 1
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
compose loads values 1e3 3e3 1e4 3e4 1e5 3e5 1e6 3e6 1e7
op
let collector = i(vsc)
set feed_a = "$&collector"
alter ifeed $feed_a
alter rfix 1e15
op

* parameters at the bias that every point shares
dc vstepb -1m 1m 1m
let collector = i(vmc)
let base = i(vmb)
let gm = (collector[2] - collector[0]) / 2m
let rpi = 2m / (base[2] - base[0])
set gm_s = "$&gm"
set rpi_ohm = "$&rpi"
dc vstepc -10m 10m 10m
let collector = i(vmc)
let base = i(vmb)
let ro = 20m / (collector[2] - collector[0])
let rmu = -20m / (base[2] - base[0])
set ro_ohm = "$&ro"
set rmu_ohm = "$&rmu"

foreach point 0 1 2 3 4 5 6 7 8
  let value = loads[$point]
  set load_ohm = "$&value"
  alter rload $load_ohm
  let step = 10m / value
  set step_a = "$&step"
  dc iinject -$step_a $step_a $step_a
  let emitter = v(e)
  let current = i(vse)
  let rin = (emitter[2] - emitter[0]) / (current[2] - current[0])
  let out = v(c)
  let collector = i(vsc)
  let rl = -(out[2] - out[0]) / (collector[2] - collector[0])
  echo "rin_sim_$point = $&rin"
  echo "rl_$point = $&rl"
  echo "gm_$point = $gm_s"
  echo "rpi_$point = $rpi_ohm"
  echo "ro_$point = $ro_ohm"
  echo "rmu_$point = $rmu_ohm"
end
echo "feed_ma = $feed_a"
.endc
.end
