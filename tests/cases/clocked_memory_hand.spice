cmp4g preamp output and master track device at the track bias
* Run in a folder that holds the corner's header.spice and the netlist under
* test as cells.spice. The sources are the clocked bench's at time zero, but
* with the inputs shorted at vcm.
.include header.spice
.include cells.spice
vvcc vcc 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 ibias {ibias}
vclkp clkp 0 0
vclkn clkn 0 {dvdd}
vsp srcp 0 dc {vcm} ac 0
vsn srcn 0 dc {vcm} ac 0
rsp srcp inp 200
rsn srcn inn 200
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {dvdd}
coutp outp 0 5f
coutn outn 0 5f
xdut vcc dvdd 0 inp inn clkp clkn ibias trim0 trim1 trim2 trim3 trim4 outp outn cmp4g

* DIFFERENTIAL TEST CURRENT INTO THE PREAMP OUTPUTS
iinp 0 xdut.pre_p dc 0 ac 0.5
iinn 0 xdut.pre_n dc 0 ac -0.5

* COPY OF THE MASTER TRACK DEVICE XTP
* Biased at its terminal voltages in the circuit, so that the base current
* from a collector signal gives its whole base-collector capacitance.
vqc qc 0 dc 1.3 ac 0
vqb qb 0 dc 1.3
vqe qe 0 dc 0.5
xq qc qb qe 0 npn13G2 Nx=2

.control
op
let base = v(xdut.pre_p)
let collector = v(xdut.mst_n)
let emitter = v(xdut.xml.track)
let high = v(srcp) + 0.05
let low = v(srcp) - 0.05
set common = "$&v(srcp)"
alter vqb dc = $&base
alter vqc dc = $&collector
alter vqe dc = $&emitter

* master swing, clock low with 100 mV at the input
alter vsp dc = $&high
alter vsn dc = $&low
op
let swing = v(xdut.mst_p) - v(xdut.mst_n)
print swing
alter vsp dc = $common
alter vsn dc = $common

* node admittance and base-collector capacitance at 0.5 GHz
alter @vqc[acmag] = 1
ac lin 1 0.5e9 0.5e9
let admittance = 1 / (v(xdut.pre_p) - v(xdut.pre_n))
let rnode = 1 / real(admittance)
let cnode = imag(admittance) / (2 * pi * real(frequency))
let cbc = abs(imag(i(vqb))) / (2 * pi * real(frequency))
print rnode cnode cbc

* preamp gain at 1 MHz
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @vqc[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = -0.5
ac lin 1 1e6 1e6
let gain = real((v(xdut.pre_p) - v(xdut.pre_n)) / (v(inp) - v(inn)))
print gain
.endc
.end
