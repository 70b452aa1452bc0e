cf_dc : current follower offset, idle current error and headroom
* ============================================================
* cf_dc.sp : cf offset, idle error and headroom
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/cf.spice

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
VREFS     vrefs    0        {vdd/2}

* ------------------------------------------------------------
* Input case, Ib 45 uA, mixer 5 kohm on F
* The suffix 60 of its names and figures is the old bias, kept for the tools.
* ------------------------------------------------------------
VDD60     vdd60    0        {vdd}
RREF60    vrefs    vref60   1k
IBC60     ibc60    0        7.5u
IIN60     vrefs    f60      0
RMIX60    f60      vrefs    5k
ROTA60    f60      vrefs    1meg
LZ60      z60      vrefs    1
X60       f60 z60 vdd60 la60 la60 vref60 ibc60 vdd60 0 cf

* ------------------------------------------------------------
* Inner cases, Ib 45 and 30 uA, OTA outputs only on F
* ------------------------------------------------------------
VDD45     vdd45    0        {vdd}
RREF45    vrefs    vref45   1k
IBC45     ibc45    0        7.5u
IIN45     vrefs    f45      0
ROTA45    f45      vrefs    1meg
LZ45      z45      vrefs    1
X45       f45 z45 vdd45 la45 la45 vref45 ibc45 vdd45 0 cf

VDD30     vdd30    0        {vdd}
RREF30    vrefs    vref30   1k
IBC30     ibc30    0        5u
IIN30     vrefs    f30      0
ROTA30    f30      vrefs    1meg
LZ30      z30      vrefs    1
X30       f30 z30 vdd30 la30 la30 vref30 ibc30 vdd30 0 cf

.control
set pmos_list = ( xmdiode xmdiodec xmsrcf xmcasf xmsrcz xmcasz xmtail xminf xminref xmcg xmshiftn xmshiftnc )
set nmos_list = ( xmloadd xmloado xmcasnd xmmird xmcasnz xmmirz xmcasnzc xmmirzc )

* idle point
op
foreach ib 60 45 30
  let offset = (v(f{$ib}) - v(vref{$ib})) * 1e3
  let iz = i(lz{$ib}) * 1e6
  let idd = -i(vdd{$ib}) * 1e6
  echo "offset_mv_{$ib} = $&offset"
  echo "iz_ua_{$ib} = $&iz"
  echo "idd_ua_{$ib} = $&idd"
end

* headroom at i_f = +-0.7 Ib; the ZC branch PMOS is off with ZC at VDD
set worst = 10
set worst_where = none
foreach sign 1 -1
  alter @iin60[dc]  = $sign * 31.5e-6
  alter @iin45[dc]  = $sign * 31.5e-6
  alter @iin30[dc]  = $sign * 21e-6
  op
  foreach ib 60 45 30
    foreach d $pmos_list
      let margin = @n.x{$ib}.{$d}.nsg13_hv_pmos[vds] - @n.x{$ib}.{$d}.nsg13_hv_pmos[vdss] - 0.1
      if margin < $worst
        set worst = "$&margin"
        set worst_where = "x{$ib}.{$d}_at_{$sign}"
      end
    end
    foreach d $nmos_list
      let margin = @n.x{$ib}.{$d}.nsg13_hv_nmos[vds] - @n.x{$ib}.{$d}.nsg13_hv_nmos[vdss] - 0.1
      if margin < $worst
        set worst = "$&margin"
        set worst_where = "x{$ib}.{$d}_at_{$sign}"
      end
    end
  end
end
let worst_mv = $worst * 1e3
echo "headroom_margin_mv = $&worst_mv"
echo "headroom_worst_device = $worst_where"
.endc
.end
