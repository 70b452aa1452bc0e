cf current gain in place in the Q = 1.31 section
* =============================================================================
* cf_in_place.sp : follower gain and phase inside a biquad, ideal OTAs
* =============================================================================
* Ideal transconductors isolate the followers' own delay. The stand-ins return
* their current to VSS, so no signal current lands on VREF.
.include $ROOT/cells/cf.spice
.include $ROOT/cells/bias_dac.spice
* ideal transconductor
.subckt ibota IN XP XN VREF IT VDD VSS
GP VSS XP IN VREF 251u
GN2 VSS XN VREF IN 251u
RIT IT VSS 30k
.ends
VDD vdd 0 {vdd}
EVREF vrefs 0 vdd 0 0.5
RVREF vrefs vref 1k
IBIAS vdd ibias 10u
ECODE2 code2 0 vdd 0 1
ECODE3 code3 0 vdd 0 1
XDAC ibias 0 0 code2 code3 0 it1 it2 it3 it4 ic1 ic2 ic3 ic4 vdd 0 bias_dac
RSRC in vrefs 1meg
IIN vrefs in dc 0 ac 1
VF1 in f1 0
XCF1 f1 z1a vdd l1 l1 vref ic3 vdd 0 cf
VZ1 z1a z1 0
XO1 z1 x1p x1n vref it3 vdd 0 ibota
VX1P x1p in 0
VX1N x1n f2a 0
XK1 z1 0 cap_cmim w=131.9u l=131.9u
VF2 f2a f2 0
XCF2 f2 z2a vdd l2 l2 vref ic4 vdd 0 cf
VZ2 z2a z2 0
XK2 z2 0 cap_cmim w=101u l=101u
XO2 z2 x2p x2n vref it4 vdd 0 ibota
VX2P x2p in 0
VX2N x2n vrefs 0
.control
op
print v(f1) v(f2) v(z1) v(z2) v(l1) v(l2)
ac lin 5 0.5meg 2.5meg
let g1 = -i(vz1)/i(vf1)
let g2 = -i(vz2)/i(vf2)
let zin1 = v(f1)/i(vf1)
let ph1 = 180*ph(g1)/pi
let ph2 = 180*ph(g2)/pi
meas ac delay1 find ph1 at=2meg
meas ac delay2 find ph2 at=2meg
let m1 = mag(g1)
meas ac gain1 find m1 at=2meg
let delay1_ns = -delay1/360/2e6*1e9
let delay2_ns = -delay2/360/2e6*1e9
echo "cf1_gain_2m = $&gain1"
echo "cf1_delay_2m_ns = $&delay1_ns"
echo "cf2_delay_2m_ns = $&delay2_ns"
.endc
.end
