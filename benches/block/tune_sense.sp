tune_sense : detector decisions at 0.5 % above and below the reference
* ============================================================
* tune_sense.sp : tune_sense decisions on a bench sense current
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/tune_por.spice
.include $ROOT/cells/tune_sense_stage.spice
.include $ROOT/cells/tune_sense_follower.spice
.include $ROOT/cells/tune_sense_core.spice
.include $ROOT/cells/tune_sense.spice

* ------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------
VDD    vdd    0   {vdd}
IBIAS  vdd    ibias 10u
VREF   vref   0   {vdd/2}
XPOR   ibias ready porn vdd 0 tune_por

* ------------------------------------------------------------
* Sense current and injection dump
* ------------------------------------------------------------
* The channel output stands in as a current source with 0.3 pF: 1 uA of
* offset, a 250 kHz square of 9.25 uA (K x I_T) with 100 ns edges, high first,
* 30 ns behind the control edges as the channel's latency, up to 12 us,
* then a 2 MHz sine, 0.5 % above 9.25 uA until 19 us and 0.5 % below after,
* so the second decision comes 30 us after AZ opened, as the last bit does.
* The dump into VL is the 2 MHz square of 10 uA with 4 ns edges, in phase,
* until EN falls.
.param ik = 9.25u
.param ioff = 1u
VSQ    sq     0   pulse(1 -1 2.03u 100n 100n 1.9u 4u)
BOUT   0      iout_i i = ioff + (time < 12.03u ? ik*v(sq) : -ik*(time < 19u ? 1.005 : 0.995)*cos(12.566371e6*(time - 12.03u)))
COUT   iout_i 0   0.3p
BDUMP  0      vl  i = time < 12.03u ? -ik*v(sq) : time < 39u ? 10u*tanh(20*cos(12.566371e6*(time - 12.03u))) : 0
RLOADI out_i  vout 200
RLOADQ out_q  vout 200
VOUT   vout   0   {vdd/2}
IQ     0      iout_q 0

* ------------------------------------------------------------
* Controls
* ------------------------------------------------------------
* AZ opens at the end of the second high half (6 us). Each trial settles
* at least 3 us with CLR high and then opens a 2 us window, as the SAR does.
VEN    en     0   pwl(0 {vdd} 39u {vdd} 39.01u 0)
VSTEER steer  0   pwl(0 {vdd} 39u {vdd} 39.01u 0)
VAZ    az     0   pwl(0 {vdd} 6u {vdd} 6.01u 0)
VCLR   clr    0   pwl(0 {vdd} 15u {vdd} 15.01u 0 17.2u 0 17.21u {vdd} 36.2u {vdd} 36.21u 0 38.2u 0 38.21u {vdd})

XDUT   iout_i iout_q out_i out_q steer en az clr ibias vref vl dec vdd 0 tune_sense

.control
tran 1n 41u 0 1n uic
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2
meas tran dec_above find v(dec) at=17.15u
meas tran dec_below find v(dec) at=38.15u
let dec_above = dec_above gt half
let dec_below = dec_below gt half
echo "dec_above = $&dec_above"
echo "dec_below = $&dec_below"
meas tran vl_max max v(vl) from=13u to=38u
meas tran vl_min min v(vl) from=13u to=38u
let vl_pp_mv = (vl_max - vl_min)*1e3
echo "vl_pp_mv = $&vl_pp_mv"
meas tran vl_dc avg v(vl) from=13u to=38u
let vl_err_mv = (vl_dc - half)*1e3
echo "vl_offset_mv = $&vl_err_mv"
meas tran idd_on avg i(vdd) from=37u to=38u
meas tran idd_off avg i(vdd) from=40u to=41u
let idd_on_ua = -idd_on*1e6 - 10
let idd_off_ua = -idd_off*1e6 - 10
echo "idd_en_high_ua = $&idd_on_ua"
echo "idd_en_low_ua = $&idd_off_ua"
.endc
.end
