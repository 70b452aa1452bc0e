ideal-element check of the ZC-CFTA biquad wiring
* =============================================================================
* ideal_biquad.sp : biquad wiring with ideal cf and bota stand-ins
* =============================================================================
* Stand-ins follow the cells' sign conventions: cf out of Z = -(into F),
* bota out of XP = +gm (IN - VREF), out of XN = -gm (IN - VREF).

.param gm = 251u
.param q = 1.3066
.param c1 = {q*20p}
.param c2 = {20p/q}

* ideal cf
.subckt icf F Z VREF
VF F VREF 0
FZ VREF Z VF -1
.ends

* ideal bota
.subckt ibota IN XP XN VREF
GP VREF XP IN VREF {gm}

GN2 VREF XN VREF IN {gm}
.ends

* biquad
vref vr 0 1.65
iin vr f1 dc 0 ac 1
x1 f1 z1 vr icf
c1 z1 0 {c1}
rz1 z1 vr 1g
xa z1 f1 f2 vr ibota
x2 f2 z2 vr icf
c2 z2 0 {c2}
rz2 z2 vr 1g
xb z2 f1 out vr ibota
vout out vr 0

.control
ac dec 50 10k 100meg
let h = i(vout)/1
meas ac g100k find vdb(h) at=100k
let hdb = vdb(h)
meas ac peak max hdb
let p = ph(h)
meas ac ph100k find p at=100k
echo "gain_100k_db = $&g100k"
echo "phase_100k_rad = $&ph100k"
echo "peak_db = $&peak"
.endc
.end
