lvl_down : delays at 16 MHz and the output without VDD
* ============================================================
* lvl_down.sp : lvl_down edges and its state without VDD
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/lvl_down.spice

* ------------------------------------------------------------
* Case a: both supplies up, A from a VDD inverter
* ------------------------------------------------------------
VDDA   vdda   0   {vdd}
VDDDA  vddda  0   {vddd}
VINA   ina    0   pulse({vdd} 0 20n 0.3n 0.3n 62.2n 125n)
XDPA   aa  ina vdda vdda sg13_hv_pmos w=1u l=0.45u
XDNA   aa  ina 0    0    sg13_hv_nmos w=0.5u l=0.45u
XA     aa ya vddda vdda 0 lvl_down
CLA    ya     0   10f

* ------------------------------------------------------------
* Case b: VDDD up, VDD 20 us later, the driver's input at 0 (A high)
* ------------------------------------------------------------
VDDB   vddb   0   pwl(0 0 20u 0 30u {vdd})
VDDDB  vdddb  0   pwl(0 0 5u {vddd})
XDPB   ab  0   vddb vddb sg13_hv_pmos w=1u l=0.45u
XDNB   ab  0   0    0    sg13_hv_nmos w=0.5u l=0.45u
XB     ab yb vdddb vddb 0 lvl_down
CLB    yb     0   10f

.control
tran 0.02n 40u 0 2n uic
meas tran supply find v(vdda) at=1n
meas tran logic find v(vddda) at=1n
let hi = supply/2
let lo = logic/2
meas tran rise_ns trig v(aa) val=$&hi rise=1 td=200n targ v(ya) val=$&lo rise=1 td=200n
meas tran fall_ns trig v(aa) val=$&hi fall=1 td=200n targ v(ya) val=$&lo fall=1 td=200n
let rise_ns = rise_ns*1e9
let fall_ns = fall_ns*1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
meas tran ynov_max_v max v(yb) from=5u to=19u
echo "novdd_y_max_v = $&ynov_max_v"
meas tran yup_v find v(yb) at=39u
echo "vdd_late_y_v = $&yup_v"
.endc
.end
