tune_sense_offset : comparator threshold after auto-zero, and after 35 us of hold
* ============================================================
* tune_sense_offset.sp : tune_sense threshold and hold of X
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
VREF   vref   0   {vdd/2}
VOUT   vout   0   {vdd/2}
VEN    en     0   {vdd}
VSTEER steer  0   {vdd}
VAZ    az     0   pwl(0 {vdd} 6u {vdd} 6.01u 0)

* ------------------------------------------------------------
* Two sense paths, auto-zeroed at 10.25 uA
* ------------------------------------------------------------
* Each sense current steps down by 0.1 uA (1 mV on R_S) after the auto-zero,
* then ramps up by 0.2 uA in 20 us with CLR low: path a at once, path b
* after 35 us of hold. The sweep starts below the stored level, so an offset
* of either sign within 1 mV trips on the ramp, and a latch that is set
* before the ramp starts marks an offset beyond -1 mV. Path b waits 1 mV
* below the stored level, because the decision stage can oscillate with its
* input held at the threshold. Each path has its own bias, as in the tuner,
* so neither disturbs the other.
IBIASA vdd    ibiasa 10u
XPORA  ibiasa readya porna vdd 0 tune_por
IBIASB vdd    ibiasb 10u
XPORB  ibiasb readyb pornb vdd 0 tune_por
IA     0      ia  pwl(0 10.25u 6.5u 10.25u 6.6u 10.15u 7u 10.15u 27u 10.35u)
CA     ia     0   0.3p
VCLRA  clra   0   pwl(0 {vdd} 7u {vdd} 7.01u 0)
XA     ia 0 outa outqa steer en az clra ibiasa vref vla deca vdd 0 tune_sense
RA     outa   vout 200
RQA    outqa  vout 200

IB     0      ib  pwl(0 10.25u 6.5u 10.25u 6.6u 10.15u 41u 10.15u 61u 10.35u)
CB     ib     0   0.3p
VCLRB  clrb   0   pwl(0 {vdd} 41u {vdd} 41.01u 0)
XB     ib 0 outb outqb steer en az clrb ibiasb vref vlb decb vdd 0 tune_sense
RB     outb   vout 200
RQB    outqb  vout 200

.control
tran 2n 62u 0 5n uic
let dropa = v(xa.xcore.sns) - v(vla)
let dropb = v(xb.xcore.sns) - v(vlb)
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2
meas tran azdrop_a find dropa at=5.99u
meas tran azdrop_b find dropb at=5.99u
meas tran early_a max v(deca) from=7.2u to=7.5u
meas tran early_b max v(decb) from=41.2u to=41.5u
let early = (early_a gt half) + (early_b gt half)
echo "set_before_ramp = $&early"
meas tran trip_a find dropa when v(deca)=$&half rise=1
meas tran trip_b find dropb when v(decb)=$&half rise=1
let offset_mv = (trip_a - azdrop_a)*1e3
let offset_hold_mv = (trip_b - azdrop_b)*1e3
let drift_uv = (offset_hold_mv - offset_mv)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_after_35us_mv = $&offset_hold_mv"
echo "hold_drift_uv = $&drift_uv"
.endc
.end
