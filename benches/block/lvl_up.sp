lvl_up : delays at 16 MHz and the output without VDDD
* ============================================================
* lvl_up.sp : lvl_up edges and its state without VDDD
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/lvl_up.spice

* ------------------------------------------------------------
* Case a: both supplies up, 8 MHz square wave (16 MHz edges)
* ------------------------------------------------------------
VDDA   vdda   0   {vdd}
VDDDA  vddda  0   {vddd}
VINA   aa     0   pulse(0 {vddd} 20n 0.3n 0.3n 62.2n 125n)
XA     aa ya vddda vdda 0 lvl_up
CLA    ya     0   50f

* ------------------------------------------------------------
* Case b: VDD ramps from 0 with VDDD absent, A at VDDD's level
* ------------------------------------------------------------
VDDB   vddb   0   pwl(0 0 10u {vdd})
VINB   ab     0   0
XB     ab yb 0 vddb 0 lvl_up
CLB    yb     0   50f

* ------------------------------------------------------------
* Case c: VDDD first, VDD 20 us later, A high, then VDDD removed
* ------------------------------------------------------------
VDDC   vddc   0   pwl(0 0 20u 0 30u {vdd})
VDDDC  vdddc  0   pwl(0 0 5u {vddd} 40u {vddd} 41u 0)
XC     vdddc yc vdddc vddc 0 lvl_up
CLC    yc     0   50f

.control
tran 0.02n 45u 0 2n uic
meas tran supply find v(vdda) at=1n
meas tran logic find v(vddda) at=1n
let hi = supply/2
let lo = logic/2
meas tran rise_ns trig v(aa) val=$&lo rise=1 td=200n targ v(ya) val=$&hi rise=1 td=200n
meas tran fall_ns trig v(aa) val=$&lo fall=1 td=200n targ v(ya) val=$&hi fall=1 td=200n
let rise_ns = rise_ns*1e9
let fall_ns = fall_ns*1e9
let skew_ps = (rise_ns - fall_ns)*1e3
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "skew_ps = $&skew_ps"
meas tran yb_max_v max v(yb) from=0 to=45u
echo "novddd_y_max_v = $&yb_max_v"
meas tran yc_up_v find v(yc) at=39u
meas tran yc_off_v find v(yc) at=44u
echo "vddd_first_y_v = $&yc_up_v"
echo "vddd_removed_y_v = $&yc_off_v"
meas tran idd_ua avg i(vdda) from=1u to=45u
let idd_ua = -idd_ua*1e6
echo "idd_16mhz_ua = $&idd_ua"
.endc
.end
