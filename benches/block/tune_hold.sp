tune_hold : register load, clear by PORN and the code mux
* ============================================================
* tune_hold.sp : tune_hold load, clear and mux sequence
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/tune_hold_bit.spice
.include $ROOT/cells/tune_hold_mux.spice
.include $ROOT/cells/tune_hold.spice

* ------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------
* CODE_IN is 12. D carries 21 while BUSY, 19 at LOAD, 5 afterwards.
VDD    vdd    0   pwl(0 0 2u {vdd})
VPORN  porn   0   pwl(0 0 5u 0 5.01u {vdd} 13u {vdd} 13.01u 0 14u 0 14.01u {vdd})
VAUTO  auto   0   pwl(0 {vdd} 11u {vdd} 11.01u 0 12u 0 12.01u {vdd})
VBUSY  busy   0   pwl(0 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0)
VLOAD  load   0   pwl(0 0 8u 0 8.01u {vdd} 8.0625u {vdd} 8.0725u 0)
VD0    d0     0   pwl(0 0 6u 0 6.01u {vdd} 9u {vdd})
VD1    d1     0   pwl(0 0 7.9u 0 7.91u {vdd} 9u {vdd} 9.01u 0)
VD2    d2     0   pwl(0 0 6u 0 6.01u {vdd} 7.9u {vdd} 7.91u 0 9u 0 9.01u {vdd})
VD3    d3     0   0
VD4    d4     0   pwl(0 0 6u 0 6.01u {vdd} 9u {vdd} 9.01u 0)
VC0    c0     0   0
VC1    c1     0   0
VC2    c2     0   {vdd}
VC3    c3     0   {vdd}
VC4    c4     0   0

XDUT   load d0 d1 d2 d3 d4 auto c0 c1 c2 c3 c4 busy porn t0 t1 t2 t3 t4 tuned vdd 0 tune_hold

.control
tran 2n 16u 0 5n uic
let half = 0.5*v(vdd)
let code = (v(t0) gt half) + 2*(v(t1) gt half) + 4*(v(t2) gt half) + 8*(v(t3) gt half) + 16*(v(t4) gt half)
let flag = v(tuned) gt half
meas tran code_powerup find code at=4u
meas tran code_idle find code at=5.9u
meas tran code_busy find code at=7.5u
meas tran code_loaded find code at=10u
meas tran code_manual find code at=11.9u
meas tran code_auto find code at=12.9u
meas tran code_cleared find code at=15.9u
meas tran tuned_before find flag at=7.5u
meas tran tuned_after find flag at=10u
meas tran tuned_cleared find flag at=15.9u
meas tran tcode_delay_ns trig v(busy) val=1.5 rise=1 targ v(t4) val=1.5 rise=1
let tcode_delay_ns = tcode_delay_ns*1e9
echo "tcode_delay_ns = $&tcode_delay_ns"
meas tran idd_na avg i(vdd) from=10u to=10.9u
let idd_na = -idd_na*1e9
echo "idd_static_na = $&idd_na"
.endc
.end
