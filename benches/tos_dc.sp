tos output current difference over every code
* Ideal 1.2 V loads on both outputs. The switch gates take the vcc level,
* because at dvdd the switches leave the units too little drain voltage.
* diff_ua is the current sunk from outa less that sunk from outb.
iref vdd ref {ibias / 27.5}
vdd vdd 0 {vdd}
va outa 0 1.2
vb outb 0 1.2
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb0n b0n 0 {vdd}
vb1n b1n 0 {vdd}
vb2n b2n 0 {vdd}
vb3n b3n 0 {vdd}
vb4n b4n 0 {vdd}
x1 outa outb ref b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n 0 tos
.control
let diff = vector(32)
op
let high = v(vdd)
set high_v = $&high
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  foreach bit b0 b1 b2 b3 b4
    let level = (rest - 2 * floor(rest / 2)) * $high_v
    let other = $high_v - level
    alter v$bit $&level
    alter v{$bit}n $&other
    let rest = floor(rest / 2)
  end
  op
  let value = (i(vb) - i(va)) * 1e6
  let diff[$code] = value
  echo "diff_ua_$code = $&value"
end
let nodes = vector(5)
let nodes[0] = v(x1.n0)
let nodes[1] = v(x1.n1)
let nodes[2] = v(x1.n2)
let nodes[3] = v(x1.n3)
let nodes[4] = v(x1.n4)
let node_min_v = minimum(nodes)
print node_min_v
let lsb_ua = (diff[31] - diff[0]) / 31
let dnl = vector(31)
let step = 1
while step < 32
  let dnl[step - 1] = (diff[step] - diff[step - 1]) / lsb_ua - 1
  let step = step + 1
end
let dnl_max_lsb = maximum(abs(dnl))
print lsb_ua dnl_max_lsb
.endc
.end
