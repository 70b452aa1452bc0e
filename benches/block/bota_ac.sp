bota small-signal transconductance, balance, bandwidth and delay
* ============================================================
* bota_ac.sp : bota gm, balance, bandwidth and delay
* ============================================================

.options method=gear reltol=1e-4
.include $ROOT/cells/bota.spice

.param iit = 31.25u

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
vin  in   vrs  dc 0 ac 1
vxp  xp   xr   0
vxn  xn   xr   0
vxr  xr   0    {vdd/2}
cxp  xp   0    0.3p
cxn  xn   0    0.3p

xdut in xp xn vref it vdd 0 bota

.control
ac dec 100 1k 1g

let ip = i(vxp)
let in = -i(vxn)
let pre = real(ip)
let nre = real(in)
let pdb = vdb(ip)
let ndb = vdb(in)
let pph = unwrap(ph(ip))
let nph = unwrap(ph(in))
let w = 2*pi*frequency
let pgd = -deriv(pph)/deriv(w)
let ngd = -deriv(nph)/deriv(w)

meas ac gmp find pre at=1k
meas ac gmn find nre at=1k
meas ac pdb0 find pdb at=1k
meas ac ndb0 find ndb at=1k
let pcut = pdb0 - 3
let ncut = ndb0 - 3
meas ac bwp when pdb=pcut fall=1
meas ac bwn when ndb=ncut fall=1
meas ac pdly find pgd at=2meg
meas ac ndly find ngd at=2meg

let gm_us = gmp*1e6
let gmn_us = gmn*1e6
let balance_pct = 100*(gmp-gmn)/(0.5*(gmp+gmn))
let bw_xp_mhz = bwp/1e6
let bw_xn_mhz = bwn/1e6
let delay_xp_ns = pdly*1e9
let delay_xn_ns = ndly*1e9
echo "gm_us = $&gm_us"
echo "gm_xn_us = $&gmn_us"
echo "balance_pct = $&balance_pct"
echo "bw_xp_mhz = $&bw_xp_mhz"
echo "bw_xn_mhz = $&bw_xn_mhz"
echo "delay_xp_ns = $&delay_xp_ns"
echo "delay_xn_ns = $&delay_xn_ns"
.endc
.end
