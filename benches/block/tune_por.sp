tune_por : PORN and READY over a VDD ramp, and IBIAS absent
* ============================================================
* tune_por.sp : tune_por thresholds and the IBIAS sense
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/tune_por.spice

* ------------------------------------------------------------
* Case a: VDD from 0 up in 40 us, held, then down to 0 in 40 us
* ------------------------------------------------------------
VDDA   vdda   0   pwl(0 0 40u {vdd} 60u {vdd} 100u 0)
IBA    vdda   iba 10u
XA     iba readya porna vdda 0 tune_por

* ------------------------------------------------------------
* Case b: the same ramp with IBIAS absent
* ------------------------------------------------------------
VDDB   vddb   0   pwl(0 0 40u {vdd} 60u {vdd} 100u 0)
RB     ibb    0   100meg
XB     ibb readyb pornb vddb 0 tune_por

.control
tran 20n 100u 0 50n uic
meas tran vdd_on_v find v(vdda) when v(porna)=v(vdda)/2 rise=1
meas tran vdd_off_v find v(vdda) when v(porna)=v(vdda)/2 fall=1
meas tran ready_on_v find v(vdda) when v(readya)=v(vdda)/2 rise=1
meas tran porn_early_max_v max v(porna) from=0 to=20u
meas tran readyb_max_v max v(readyb) from=0 to=100u
meas tran idd_ua avg i(vdda) from=45u to=55u
let idd_ua = -idd_ua*1e6
let hysteresis_v = vdd_on_v - vdd_off_v
echo "hysteresis_v = $&hysteresis_v"
echo "idd_ua = $&idd_ua"
.endc
.end
