bota third harmonic at 105 mV peak, 200 kHz
* ============================================================
* bota_thd.sp : bota output distortion at full swing
* ============================================================

.options method=gear reltol=1e-4
.include $ROOT/cells/bota.spice

.param iit  = 31.25u
.param amp  = 0.105
.param freq = 200k

* ------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------
vdd  vdd  0    {vdd}
vref vrs  0    {vdd/2}
rref vrs  vref 1k
iit  vdd  it   {iit}

* ------------------------------------------------------------
* Input and follower-input loads
* ------------------------------------------------------------
vin  in   vrs  sin(0 {amp} {freq})
vxp  xp   xr   0
vxn  xn   xr   0
vxr  xr   0    {vdd/2}
cxp  xp   0    0.3p
cxn  xn   0    0.3p

xdut in xp xn vref it vdd 0 bota

.control
tran 2n 15u 0 2n

* Fourier terms over the last two periods, after the start-up transient
let w = 2*pi*200k
let ip = i(vxp)
let in = -i(vxn)
let p1s = ip*sin(w*time)
let p1c = ip*cos(w*time)
let p2s = ip*sin(2*w*time)
let p2c = ip*cos(2*w*time)
let p3s = ip*sin(3*w*time)
let p3c = ip*cos(3*w*time)
let n1s = in*sin(w*time)
let n1c = in*cos(w*time)
let n3s = in*sin(3*w*time)
let n3c = in*cos(3*w*time)
meas tran a1s integ p1s from=5u to=15u
meas tran a1c integ p1c from=5u to=15u
meas tran a2s integ p2s from=5u to=15u
meas tran a2c integ p2c from=5u to=15u
meas tran a3s integ p3s from=5u to=15u
meas tran a3c integ p3c from=5u to=15u
meas tran b1s integ n1s from=5u to=15u
meas tran b1c integ n1c from=5u to=15u
meas tran b3s integ n3s from=5u to=15u
meas tran b3c integ n3c from=5u to=15u

let h1 = sqrt(a1s^2 + a1c^2)/5u
let h2 = sqrt(a2s^2 + a2c^2)/5u
let h3 = sqrt(a3s^2 + a3c^2)/5u
let g1 = sqrt(b1s^2 + b1c^2)/5u
let g3 = sqrt(b3s^2 + b3c^2)/5u
let xp_peak_ua = h1*1e6
let hd2_pct = 100*h2/h1
let hd3_pct = 100*h3/h1
let hd3_xn_pct = 100*g3/g1
let gm_large_us = h1/0.105*1e6
echo "xp_peak_ua = $&xp_peak_ua"
echo "gm_large_us = $&gm_large_us"
echo "hd2_pct = $&hd2_pct"
echo "hd3_pct = $&hd3_pct"
echo "hd3_xn_pct = $&hd3_xn_pct"
.endc
.end
