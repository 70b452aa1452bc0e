bota gm over bias, output offset and headroom margins
* ============================================================
* bota_dc.sp : bota gm sweep, offset and headroom
* ============================================================

.options method=gear reltol=1e-4
.include $ROOT/cells/bota.spice

* ------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------
vdd  vdd  0    {vdd}
vref vrs  0    {vdd/2}
rref vrs  vref 1k
iit  vdd  it   31.25u

* ------------------------------------------------------------
* Input and follower-input loads
* ------------------------------------------------------------
vin  in   vrs  0
vxp  xp   xr   0
vxn  xn   xr   0
vxr  xr   0    {vdd/2}
cxp  xp   0    0.3p
cxn  xn   0    0.3p

xdut in xp xn vref it vdd 0 bota

.control
op

* ------------------------------------------------------------
* Offset and supply current at the default code
* ------------------------------------------------------------
let sum_ua = (i(vxp) + i(vxn))*1e6
let xp_ua = i(vxp)*1e6
let idd_ua = -(i(vdd) + 31.25u)*1e6
let idd_ratio = idd_ua/31.25
echo "offset_sum_ua = $&sum_ua"
echo "offset_xp_ua = $&xp_ua"
echo "idd_ua = $&idd_ua"
echo "idd_per_iit = $&idd_ratio"

* ------------------------------------------------------------
* gm over the bias range
* ------------------------------------------------------------
alter vin dc = 5m
dc iit 20.25u 48.25u 0.25u
alter vin dc = -5m
dc iit 20.25u 48.25u 0.25u
let gm = (dc1.vxp#branch - vxp#branch)/10m
meas dc gm20 find gm at=20.5u
meas dc gm25 find gm at=25u
meas dc gm31 find gm at=31.25u
meas dc gm40 find gm at=40u
meas dc gm48 find gm at=48u
let gm20_us = gm20*1e6
let gm25_us = gm25*1e6
let gm31_us = gm31*1e6
let gm40_us = gm40*1e6
let gm48_us = gm48*1e6
let exponent = ln(gm48/gm20)/ln(48/20.5)
let exponent_default = ln(gm40/gm25)/ln(40/25)
echo "gm_us_at_20u5 = $&gm20_us"
echo "gm_us_at_25u = $&gm25_us"
echo "gm_us_at_31u25 = $&gm31_us"
echo "gm_us_at_40u = $&gm40_us"
echo "gm_us_at_48u = $&gm48_us"
echo "gm_exponent = $&exponent"
echo "gm_exponent_default = $&exponent_default"

* ------------------------------------------------------------
* Headroom at the top code, input and outputs at the extremes
* ------------------------------------------------------------
* The tail pair only has to stay saturated, so it is scored apart from the rest.
* XM3 and XM4 work in triode and are left out.
alter iit dc = 48u
let vlow = v(vrs)[0] - 0.25
let vhigh = v(vrs)[0] + 0.25
set nmos = ( xm1 xm2 xmt xmb xmb2 xna xnac xnao xnaoc xnb xnbc xnbo xnboc xnbn )
set pmos = ( xp1 xp1c xp1a xp1ac xp1b xp1bc xp2 xp2c xp2a xp2ac xp2b xp2bc xpbp xpd xpn )
set tail = ( xmta xmtb )
save all
foreach dev $nmos $tail
  save @n.xdut.{$dev}.nsg13_hv_nmos[vds] @n.xdut.{$dev}.nsg13_hv_nmos[vdss]
end
foreach dev $pmos
  save @n.xdut.{$dev}.nsg13_hv_pmos[vds] @n.xdut.{$dev}.nsg13_hv_pmos[vdss]
end
dc vin -0.1 0.1 0.2 vxr $&vlow $&vhigh 0.5

let worst = 10
set worst_dev = none
foreach dev $nmos
  let margin = vecmin(@n.xdut.{$dev}.nsg13_hv_nmos[vds] - @n.xdut.{$dev}.nsg13_hv_nmos[vdss])
  if margin < worst
    let worst = margin
    set worst_dev = $dev
  end
end
foreach dev $pmos
  let margin = vecmin(@n.xdut.{$dev}.nsg13_hv_pmos[vds] - @n.xdut.{$dev}.nsg13_hv_pmos[vdss])
  if margin < worst
    let worst = margin
    set worst_dev = $dev
  end
end
let worst_tail = 10
foreach dev $tail
  let margin = vecmin(@n.xdut.{$dev}.nsg13_hv_nmos[vds] - @n.xdut.{$dev}.nsg13_hv_nmos[vdss])
  if margin < worst_tail
    let worst_tail = margin
  end
end
echo "headroom_margin_v = $&worst"
echo "headroom_worst_device = $worst_dev"
echo "tail_margin_v = $&worst_tail"
.endc
.end
