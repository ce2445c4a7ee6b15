* cmp4g: 4 GHz comparator, degenerated npn13G2 preamp with 5-bit trim, master-slave CML latch, CML-to-CMOS stage and retiming flip-flop

* DEGENERATION RESISTORS
.subckt degen ea eb tail vss
XD1 vss vss vss rppd w=4u l=1.27u b=0 ps=0.18u
XA ea tail vss rppd w=4u l=1.27u b=0 ps=0.18u
XB eb tail vss rppd w=4u l=1.27u b=0 ps=0.18u
XD2 vss vss vss rppd w=4u l=1.27u b=0 ps=0.18u
.ends degen

* MASTER LATCH
* A half-width device with drain and source tied sits on each switched
* emitter node, driven by the opposite clock, to cancel the switch's clock
* feedthrough, which otherwise kicks the off pair's emitters up by 0.35 V
* and the preamp outputs and inputs with them. The switch gates are fed
* through about 450 Ohm, so the tail current moves between the pairs with
* a time constant near 20 ps. With the clock's own 20 ps edges the track
* pair's turn-on pulled the preamp outputs' common mode down fast enough
* to kick both inputs by 8 mV.
* Each neutralization device has the track device's size. Its collector
* sits on the same latch output and its base and emitter on the other
* preamp output, so the latch swing reaches both preamp outputs equally.
.subckt master inp inn outp outn clkp clkn tail bias vcc vss
XRP vcc outp vss rppd w=2u l=1.7u b=0 ps=0.18u
XRN vcc outn vss rppd w=2u l=1.7u b=0 ps=0.18u
XTP outn inp track vss npn13G2 Nx=2
XTN outp inn track vss npn13G2 Nx=2
XXP outn outp cross vss npn13G2 Nx=2
XXN outp outn cross vss npn13G2 Nx=2
XNP outn inn inn vss npn13G2 Nx=2
XNN outp inp inp vss npn13G2 Nx=2
XRCP clkp gatep vss rppd w=0.5u l=0.6u b=0 ps=0.18u
XRCN clkn gaten vss rppd w=0.5u l=0.6u b=0 ps=0.18u
XST track gaten tail vss sg13_lv_nmos w=20u l=0.13u ng=4
XSX cross gatep tail vss sg13_lv_nmos w=20u l=0.13u ng=4
XCT track gatep track vss sg13_lv_nmos w=10u l=0.13u ng=2
XCX cross gaten cross vss sg13_lv_nmos w=10u l=0.13u ng=2
XBT track bias vss vss sg13_hv_nmos w=2.4u l=1u ng=1
XBX cross bias vss vss sg13_hv_nmos w=2.4u l=1u ng=1
.ends master

* SLAVE LATCH
* The slave's track pair turns on at the master's latching edge, and its
* base-collector capacitance would kick the master outputs toward the last
* decision, so it is neutralized like the master's. The bleeds keep a few
* microamperes in each pair, so an emitter node whose switch is off sits one
* VBE below the bases and never near vcc.
.subckt slave inp inn outp outn clkp clkn tail bias vcc vss
XRP vcc outp vss rppd w=2u l=2.8u b=0 ps=0.18u
XRN vcc outn vss rppd w=2u l=2.8u b=0 ps=0.18u
XTP outn inp track vss npn13G2 Nx=2
XTN outp inn track vss npn13G2 Nx=2
XXP outn outp cross vss npn13G2 Nx=2
XXN outp outn cross vss npn13G2 Nx=2
XNP outn inn inn vss npn13G2 Nx=2
XNN outp inp inp vss npn13G2 Nx=2
XST track clkp tail vss sg13_lv_nmos w=12u l=0.13u ng=2
XSX cross clkn tail vss sg13_lv_nmos w=12u l=0.13u ng=2
XCT track clkn track vss sg13_lv_nmos w=6u l=0.13u ng=1
XCX cross clkp cross vss sg13_lv_nmos w=6u l=0.13u ng=1
XBT track bias vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XBX cross bias vss vss sg13_hv_nmos w=0.5u l=4u ng=1
.ends slave

* LATCH TAILS
.subckt latchtail bias master slave vss
XM1 master bias vss vss sg13_hv_nmos w=20u l=1u ng=1
XM2 master bias vss vss sg13_hv_nmos w=20u l=1u ng=1
XM3 master bias vss vss sg13_hv_nmos w=20u l=1u ng=1
XM4 master bias vss vss sg13_hv_nmos w=20u l=1u ng=1
XM5 master bias vss vss sg13_hv_nmos w=20u l=1u ng=1
XS1 slave bias vss vss sg13_hv_nmos w=20u l=1u ng=1
XS2 slave bias vss vss sg13_hv_nmos w=20u l=1u ng=1
XS3 slave bias vss vss sg13_hv_nmos w=20u l=1u ng=1
.ends latchtail

* FOLLOWERS
.subckt followers inp inn outp outn bias vcc vss
XQP vcc inp outp vss npn13G2 Nx=1
XQN vcc inn outn vss npn13G2 Nx=1
XSP outp bias vss vss sg13_hv_nmos w=24u l=1u ng=2
XSN outn bias vss vss sg13_hv_nmos w=24u l=1u ng=2
.ends followers

* CML TO CMOS
* The lv pair sits in an nwell of its own tied to its sources, so none of
* its terminals rises above the common node, one VSG over the lower gate.
* The sink on fold takes the off side's leftover current, so the mirror
* turns off as soon as its side does. The keeper restores the output to
* dvdd but cannot hold it there. With PMOS B on, the tail current has no
* path but the keeper into dvdd, and the output follows the common node
* above dvdd (1.24 V at slow_cold), which the lv_settled row must not pass.
.subckt tocmos inp inn out pbias bias vcc dvdd vss
XPT common pbias vcc vcc sg13_hv_pmos w=180u l=0.5u ng=36
XPA fold inp common common sg13_lv_pmos w=12u l=0.13u ng=6
XPB out inn common common sg13_lv_pmos w=12u l=0.13u ng=6
XND fold fold vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XNS fold bias vss vss sg13_hv_nmos w=12u l=1u ng=2
XNM out fold vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XKI out outb dvdd vss keep
XKP out outb dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends tocmos

* INVERTERS AND FLIP-FLOP
.subckt outinv in out dvdd vss
XP out in dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=2
XN out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends outinv

.subckt keep in out dvdd vss
XP out in dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XN out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends keep

.subckt cinv in out en enb dvdd vss
XP1 mid in dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1
XP2 out enb mid dvdd sg13_lv_pmos w=3u l=0.13u ng=1
XN2 out en low vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XN1 low in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends cinv

* The flip-flop's input stage has wide PMOS, because with 3 um its rising
* output missed the edge at ss and 125 C.
.subckt cinvp in out en enb dvdd vss
XP1 mid in dvdd dvdd sg13_lv_pmos w=6u l=0.13u ng=2
XP2 out enb mid dvdd sg13_lv_pmos w=6u l=0.13u ng=2
XN2 out en low vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XN1 low in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends cinvp

.subckt ckeep in out en enb dvdd vss
XP1 mid in dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2 out enb mid dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XN2 out en low vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1 low in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends ckeep

* Master stage follows d while clkp is low, slave stage while clkp is high.
.subckt dff d q qb clkp clkn dvdd vss
XIM d m clkn clkp dvdd vss cinvp
XKM m mb dvdd vss keep
XFM mb m clkp clkn dvdd vss ckeep
XIS m s clkp clkn dvdd vss cinv
XKS s sb dvdd vss keep
XFS sb s clkn clkp dvdd vss ckeep
XOB s qb dvdd vss outinv
XOQ qb q dvdd vss outinv
.ends dff

* TRIM LEVEL SHIFTER
.subckt shifter in out outb dvdd vcc vss
XPI inb in dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1
XNI inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XNA outb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XNB out inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPA outb out vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1
XPB out outb vcc vcc sg13_hv_pmos w=0.3u l=0.45u ng=1
.ends shifter

* BIAS
.subckt biasgen ibias bias pbias trimref vcc vss
XN0 ibias ibias vss vss sg13_hv_nmos w=20u l=1u ng=1
XN1 pbias ibias vss vss sg13_hv_nmos w=10u l=1u ng=1
XP0 pbias pbias vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4
XP1 bias pbias vcc vcc sg13_hv_pmos w=100u l=0.5u ng=20
XP2 trimref pbias vcc vcc sg13_hv_pmos w=1.45u l=0.5u ng=1
.ends biasgen

.subckt cmp4g vcc dvdd vss inp inn clkp clkn ibias trim0 trim1 trim2 trim3 trim4 outp outn
* preamp
XQ1 pre_n inp ea pre_p inn eb vss qin
XQ2 pre_n inp ea pre_p inn eb vss qin
XRE ea eb ptail vss degen
XRL vcc pre_n vcc pre_p vss rl
XTL bias ptail vss tail
* trim
XTOS pre_p pre_n trimref b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vss tos
XLS0 trim0 b0 b0n dvdd vcc vss shifter
XLS1 trim1 b1 b1n dvdd vcc vss shifter
XLS2 trim2 b2 b2n dvdd vcc vss shifter
XLS3 trim3 b3 b3n dvdd vcc vss shifter
XLS4 trim4 b4 b4n dvdd vcc vss shifter
* latches
XML pre_p pre_n mst_p mst_n clkp clkn mtail bias vcc vss master
XSL mst_p mst_n slv_p slv_n clkp clkn stail bias vcc vss slave
XLT bias mtail stail vss latchtail
* output
XEF slv_p slv_n fol_p fol_n bias vcc vss followers
XCM fol_p fol_n ff_d pbias bias vcc dvdd vss tocmos
XFF ff_d outp outn clkp clkn dvdd vss dff
* bias
XBG ibias bias pbias trimref vcc vss biasgen
.ends cmp4g
