degen qin with rl loads and rppd degeneration, against the hybrid-pi model
* Each stage is the preamp at its own emitter degeneration, with a copy of
* qin whose pins follow the stage's node voltages, so the copy sits at the
* same operating point and its pins can be stepped alone. Sense sources
* read the pin currents.
* Small-signal values are central differences of DC steps, not ac results,
* because ac at 10 Hz gives the npn13G2's self-heating the opposite sign to
* the DC slope (about -0.12 mS against +0.15 mS of output conductance for
* Nx 2 at 1.1 mA). The tight tolerances keep the steps' differences exact.

.subckt stage inp inn vcc vss stepb stepc ref ra rb tn
xq ca inp ea cb inn eb vss qin
xl vcc outp vcc outn vss rl
vsca outp ca 0
vscb outn cb 0
vsea ea ra 0
vseb eb rb 0
xt ref tn vss tail

* copy at the same voltages
eca1 mca1 0 ca 0 1
eca2 mca2 mca1 stepc 0 1
vmca mca2 qca 0
ecb1 mcb1 0 cb 0 1
ecb2 mcb2 mcb1 stepc 0 1
vmcb mcb2 qcb 0
eba1 mba1 0 inp 0 1
eba2 mba2 mba1 stepb 0 1
vmba mba2 qba 0
ebb1 mbb1 0 inn 0 1
ebb2 mbb2 mbb1 stepb 0 1
vmbb mbb2 qbb 0
eea qea 0 ea 0 1
eeb qeb 0 eb 0 1
xm qca qba qea qcb qbb qeb vss qin
.ends stage

* RE of 0, 1, 2 and 4 segments of 4 um by 1.27 um per side
* The first plain Newton step can leave NaN in an npn13G2's self-heating
* node (on a lone device from about 75 C up), and the NaN spoils the gmin
* stepping that follows, so the operating point starts with gmin stepping.
.option reltol=1e-7 abstol=1e-15 vntol=1e-9 noopiter
vcc vcc 0 {vdd}
vcm cm 0 {vcm}
vd d 0 0
einp inp cm d 0 0.5
einn inn cm d 0 -0.5
vstepb stepb 0 0
vstepc stepc 0 0
* Each tail gets half the preamp's reference, because the comparator will
* place two qin on one tail and a lone qin should carry its share.
iref0 vcc ref0 {1.25 * ibias}
iref1 vcc ref1 {1.25 * ibias}
iref2 vcc ref2 {1.25 * ibias}
iref4 vcc ref4 {1.25 * ibias}
x0 inp inn vcc 0 stepb stepc ref0 t0 t0 t0 stage
x1 inp inn vcc 0 stepb stepc ref1 ra1 rb1 t1 stage
xe1a ra1 t1 0 rppd w=4u l=1.27u b=0 ps=0.18u
xe1b rb1 t1 0 rppd w=4u l=1.27u b=0 ps=0.18u
x2 inp inn vcc 0 stepb stepc ref2 ra2 rb2 t2 stage
xe2a ra2 t2 0 rppd w=4u l=2.54u b=0 ps=0.18u
xe2b rb2 t2 0 rppd w=4u l=2.54u b=0 ps=0.18u
x4 inp inn vcc 0 stepb stepc ref4 ra4 rb4 t4 stage
xe4a ra4 t4 0 rppd w=4u l=5.08u b=0 ps=0.18u
xe4b rb4 t4 0 rppd w=4u l=5.08u b=0 ps=0.18u

.control
* inputs, 2 mV differential each way
dc vd -2m 2m 2m
foreach stage 0 1 2 4
  let out = v(x{$stage}.outp) - v(x{$stage}.outn)
  let gain = -(out[2] - out[0]) / (d[2] - d[0])
  echo "gain_sim_$stage = $&gain"
  let across = v(vcc) - v(x{$stage}.outp)
  let current = i(v.x{$stage}.vsca)
  let rd = (across[2] - across[0]) / (current[2] - current[0])
  echo "rd_a_$stage = $&rd"
  let across = v(vcc) - v(x{$stage}.outn)
  let current = i(v.x{$stage}.vscb)
  let rd = (across[2] - across[0]) / (current[2] - current[0])
  echo "rd_b_$stage = $&rd"
  let across = v(x{$stage}.ea) - v(t{$stage})
  let current = i(v.x{$stage}.vsea)
  let rs = (across[2] - across[0]) / (current[2] - current[0])
  echo "rs_a_$stage = $&rs"
  let across = v(x{$stage}.eb) - v(t{$stage})
  let current = i(v.x{$stage}.vseb)
  let rs = (across[2] - across[0]) / (current[2] - current[0])
  echo "rs_b_$stage = $&rs"
  let current = i(v.x{$stage}.vsca)
  let ic = current[1] * 1e3
  echo "ic_ma_$stage = $&ic"
end

* copy bases, 1 mV each way
dc vstepb -1m 1m 1m
foreach stage 0 1 2 4
  foreach side a b
    let collector = i(v.x{$stage}.vmc{$side})
    let base = i(v.x{$stage}.vmb{$side})
    let gm = (collector[2] - collector[0]) / 2m
    let rpi = 2m / (base[2] - base[0])
    let beta = gm * rpi
    echo "gm_{$side}_$stage = $&gm"
    echo "rpi_{$side}_$stage = $&rpi"
    echo "beta_{$side}_$stage = $&beta"
  end
end

* copy collectors, 10 mV each way
dc vstepc -10m 10m 10m
foreach stage 0 1 2 4
  foreach side a b
    let collector = i(v.x{$stage}.vmc{$side})
    let ro = 20m / (collector[2] - collector[0])
    echo "ro_{$side}_$stage = $&ro"
  end
end
.endc
.end
