bbf ac response at the default code
* =============================================================================
* ac.sp : -3 dB frequency, passband gain and peak, default code
* =============================================================================
.include cells/zc_cfta.spice
.include cells/biquad_lq.spice
.include cells/biquad_hq.spice
.include cells/bbf.spice

.param code = 12
.param rmix = 5k
VDD vdd 0 {vdd}
IMIX vrefs iin dc 0 ac 1
.include benches/fixture.inc

* operating-point start
* Without a start every operating point ends in dynamic gmin stepping, close to
* 3800 Newton iterations. bbf/deck_start.py regenerates the levels after a cell
* or layout change; a stale start only costs the stepping that follows it.
.include benches/deck_start.inc

.control
ac dec 50 10k 100meg
let hdb = db(i(vload))
meas ac gref find hdb at=100k
let hrel = hdb - gref
meas ac f3 when hrel=-3 fall=1
meas ac peak max hrel from=10k to=10meg
let f3db_mhz = f3/1e6
echo "f3db_mhz = $&f3db_mhz"
echo "gain_db = $&gref"
echo "peak_db = $&peak"
.endc
.end
