bbf power-up with the mixer off, then a tone
* =============================================================================
* powerup.sp : settling after a 5 us supply ramp, then a 100 kHz tone
* =============================================================================
.include cells/zc_cfta.spice
.include cells/biquad_lq.spice
.include cells/biquad_hq.spice
.include cells/bbf.spice

.param code = 12
.param rmix = 1e12
VDD vdd 0 dc {vdd} pwl(0 0 5u {vdd})                   ; op takes the DC value, tran the ramp
IMIX vrefs iin dc 0 sin(0 10u 100k 40u)
.include benches/fixture.inc

* A filter stuck at a wrong state can look settled, so the tone after 40 us
* must come through at unity, and the supply and output currents must match
* the operating point found with the supply already up. That operating point
* is the one that the other benches start from (found by gmin stepping).
.control
op
let idd_op = -i(vdd)
let iout_op = i(vload)
set idd_op_value = "$&idd_op"
set iout_op_value = "$&iout_op"
tran 10n 60u 0 10n
meas tran iout_final avg i(vload) from=35u to=40u
meas tran idd_final avg i(vdd) from=35u to=40u
let dev = abs(i(vload) - iout_final)
meas tran t_settle when dev=1u fall=last to=40u
meas tran tone_pp pp i(vload) from=50u to=60u
let settle_us = t_settle*1e6
let tone_gain_db = 20*log10(tone_pp/2/10u)
let idd_match_pct = 100*(-idd_final - $idd_op_value)/$idd_op_value
let iout_match_ua = (iout_final - $iout_op_value)*1e6
echo "settle_us = $&settle_us"
echo "tone_gain_db = $&tone_gain_db"
echo "idd_match_pct = $&idd_match_pct"
echo "iout_match_ua = $&iout_match_ua"
.endc
.end
