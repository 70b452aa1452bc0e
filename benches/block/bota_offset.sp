bota_offset : OTA output sum X+ plus X- at idle
* ============================================================
* bota_offset.sp : bota X+ plus X- sum at the default code
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/bota.spice

* ------------------------------------------------------------
* Supplies, bias and follower inputs at VREF
* ------------------------------------------------------------
vdd  vdd  0    {vdd}
vref vrs  0    {vdd/2}
rref vrs  vref 1k
iit  vdd  it   31.25u
vin  in   vrs  0
vxp  xp   xr   0
vxn  xn   xr   0
vxr  xr   0    {vdd/2}

xdut in xp xn vref it vdd 0 bota

.control
op
let sum_ua = (i(vxp) + i(vxn)) * 1e6
echo "sum_ua = $&sum_ua"
.endc
.end
