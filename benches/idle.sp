bbf idle output current and supply current
* =============================================================================
* idle.sp : output offset and supply current at zero input
* =============================================================================
.include cells/zc_cfta.spice
.include cells/biquad_lq.spice
.include cells/biquad_hq.spice
.include cells/bbf.spice

.param code = 12
.param rmix = 5k
VDD vdd 0 {vdd}
IMIX vrefs iin dc 0
.include benches/fixture.inc

* operating-point start
* Without a start every operating point ends in dynamic gmin stepping, close to
* 3800 Newton iterations. bbf/deck_start.py regenerates the levels after a cell
* or layout change; a stale start only costs the stepping that follows it.
.include benches/deck_start.inc

* Taken from a transient, because a failed operating point would silently
* become a transient one anyway.
.control
tran 10n 4u
meas tran iout avg i(vload) from=2u to=4u
meas tran idd avg i(vdd) from=2u to=4u
let iout_ua = iout*1e6
let idd_ma = -idd*1e3
echo "iout_ua = $&iout_ua"
echo "idd_ma = $&idd_ma"
.endc
.end
