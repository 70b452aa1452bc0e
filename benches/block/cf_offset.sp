cf_offset : follower Z error and F offset at the three bias cases
* ============================================================
* cf_offset.sp : cf Z error and F offset at idle
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/cf.spice

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
VREFS     vrefs    0        {vdd/2}

* ------------------------------------------------------------
* Input case, Ib 45 uA, mixer 5 kohm on F
* The suffix 60 of its names and figures is the old bias, kept for the tools.
* ------------------------------------------------------------
VDD60     vdd60    0        {vdd}
RREF60    vrefs    vref60   1k
IBC60     ibc60    0        7.5u
IIN60     vrefs    f60      0
RMIX60    f60      mix60    5k
VMIX60    mix60    vrefs    0
LZ60      z60      vrefs    1
X60       f60 z60 vdd60 la60 la60 vref60 ibc60 vdd60 0 cf

* ------------------------------------------------------------
* Inner cases, Ib 45 and 30 uA, OTA outputs only on F
* ------------------------------------------------------------
VDD45     vdd45    0        {vdd}
RREF45    vrefs    vref45   1k
IBC45     ibc45    0        7.5u
ROTA45    f45      vrefs    1meg
LZ45      z45      vrefs    1
X45       f45 z45 vdd45 la45 la45 vref45 ibc45 vdd45 0 cf

VDD30     vdd30    0        {vdd}
RREF30    vrefs    vref30   1k
IBC30     ibc30    0        5u
ROTA30    f30      vrefs    1meg
LZ30      z30      vrefs    1
X30       f30 z30 vdd30 la30 la30 vref30 ibc30 vdd30 0 cf

* The mixer current (out of F through VMIX60) reaches Z at the follower gain,
* which the second operating point gives, so the Z error here excludes it.
.control
op
let iz60 = i(lz60)
let imix = i(vmix60)
let offset_mv_60 = (v(f60) - v(vref60)) * 1e3
let fterm_ua = imix * 1e6
let iz_ua_45 = i(lz45) * 1e6
let iz_ua_30 = i(lz30) * 1e6
alter @iin60[dc] = 1u
op
let gain = (i(lz60) - op1.iz60) / 1e-6
let iz_ua_60 = (op1.iz60 + gain * op1.imix) * 1e6
echo "offset_mv_60 = $&op1.offset_mv_60"
echo "fterm_ua = $&op1.fterm_ua"
echo "gain_60 = $&gain"
echo "iz_ua_60 = $&iz_ua_60"
echo "iz_ua_45 = $&op1.iz_ua_45"
echo "iz_ua_30 = $&op1.iz_ua_30"
.endc
.end
