cf_loop : current follower local loop, phase margin by Middlebrook double injection
* ============================================================
* cf_loop.sp : cf loop gain and phase margin
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/cf.spice

* The loop is opened between LA and LB by a 0 V source (voltage injection)
* and a current source into LB (current injection); the two AC runs are
* combined into the exact return ratio T = (Tv*Ti - 1) / (Tv + Ti + 2).

VREFS     vrefs    0        {vdd/2}

* ------------------------------------------------------------
* Input case, Ib 45 uA, mixer 5 kohm with 5, 2 and 20 pF
* ------------------------------------------------------------
VDDC5     vddc5    0        {vdd}
RREFC5    vrefs    vrefc5   1k
IBCC5     ibcc5    0        7.5u
RMIXC5    fc5      vrefs    5k
CMIXC5    fc5      0        5p
ROTAC5    fc5      vrefs    1meg
COTAC5    fc5      0        0.3p
LZC5      zc5      vrefs    1
CZC5      zc5      0        11p
VINJC5    lbc5     lac5     dc 0 ac 1
IINJC5    0        lbc5     dc 0 ac 0
XC5       fc5 zc5 vddc5 lac5 lbc5 vrefc5 ibcc5 vddc5 0 cf

VDDC2     vddc2    0        {vdd}
RREFC2    vrefs    vrefc2   1k
IBCC2     ibcc2    0        7.5u
RMIXC2    fc2      vrefs    5k
CMIXC2    fc2      0        2p
ROTAC2    fc2      vrefs    1meg
COTAC2    fc2      0        0.3p
LZC2      zc2      vrefs    1
CZC2      zc2      0        11p
VINJC2    lbc2     lac2     dc 0 ac 1
IINJC2    0        lbc2     dc 0 ac 0
XC2       fc2 zc2 vddc2 lac2 lbc2 vrefc2 ibcc2 vddc2 0 cf

VDDC20    vddc20   0        {vdd}
RREFC20   vrefs    vrefc20  1k
IBCC20    ibcc20   0        7.5u
RMIXC20   fc20     vrefs    5k
CMIXC20   fc20     0        20p
ROTAC20   fc20     vrefs    1meg
COTAC20   fc20     0        0.3p
LZC20     zc20     vrefs    1
CZC20     zc20     0        11p
VINJC20   lbc20    lac20    dc 0 ac 1
IINJC20   0        lbc20    dc 0 ac 0
XC20      fc20 zc20 vddc20 lac20 lbc20 vrefc20 ibcc20 vddc20 0 cf

* ------------------------------------------------------------
* Inner cases, Ib 30 and 45 uA, OTA outputs only on F
* ------------------------------------------------------------
VDDI30    vddi30   0        {vdd}
RREFI30   vrefs    vrefi30  1k
IBCI30    ibci30   0        5u
ROTAI30   fi30     vrefs    1meg
COTAI30   fi30     0        0.4p
LZI30     zi30     vrefs    1
CZI30     zi30     0        37p
VINJI30   lbi30    lai30    dc 0 ac 1
IINJI30   0        lbi30    dc 0 ac 0
XI30      fi30 zi30 vddi30 lai30 lbi30 vrefi30 ibci30 vddi30 0 cf

VDDI45    vddi45   0        {vdd}
RREFI45   vrefs    vrefi45  1k
IBCI45    ibci45   0        7.5u
ROTAI45   fi45     vrefs    1meg
COTAI45   fi45     0        0.4p
LZI45     zi45     vrefs    1
CZI45     zi45     0        15p
VINJI45   lbi45    lai45    dc 0 ac 1
IINJI45   0        lbi45    dc 0 ac 0
XI45      fi45 zi45 vddi45 lai45 lbi45 vrefi45 ibci45 vddi45 0 cf

.control
set cases = ( c5 c2 c20 i30 i45 )

* voltage injection
ac dec 100 10k 1g
set plot_voltage = $curplot

* current injection
foreach c $cases
  alter @vinj{$c}[acmag] = 0
  alter @iinj{$c}[acmag] = 1
end
ac dec 100 10k 1g
set plot_current = $curplot

let pm_worst = 180
foreach c $cases
  let tv = -{$plot_voltage}.v(la{$c}) / {$plot_voltage}.v(lb{$c})
  let iy = i(vinj{$c})
  let ti = -iy / (1 - iy)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac fc_{$c} when loop_db=0 fall=1
  meas ac ph_{$c} find loop_deg at=fc_{$c}
  meas ac t0_{$c} find loop_db at=100e3
  let pm = 180 + ph_{$c}
  let fc_mhz = fc_{$c} / 1e6
  let t100 = t0_{$c}
  echo "pm_deg_{$c} = $&pm"
  echo "fc_mhz_{$c} = $&fc_mhz"
  echo "loop_db_100k_{$c} = $&t100"
  if pm < pm_worst
    let pm_worst = pm
  end
end
echo "pm_deg = $&pm_worst"
.endc
.end
