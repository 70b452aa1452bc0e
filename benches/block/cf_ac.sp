cf_ac : current follower input impedance, current gain, bandwidth and delay
* ============================================================
* cf_ac.sp : cf input impedance, gain, bandwidth, delay
* ============================================================
.options method=gear reltol=1e-4
.include $ROOT/cells/cf.spice

VREFS     vrefs    0        {vdd/2}

* ------------------------------------------------------------
* Input case, Ib 45 uA, mixer Norton source with 5 kohm, 5 pF
* ------------------------------------------------------------
VDDIN     vddin    0        {vdd}
RREFIN    vrefs    vrefin   1k
IBCIN     ibcin    0        7.5u
IMIXIN    vrefs    fin      dc 0 ac 1
RMIXIN    fin      vrefs    5k
CMIXIN    fin      0        5p
ROTAIN    fin      vrefs    1meg
COTAIN    fin      0        0.3p
VFINP     fin      fpin_in  0
VZINP     zpin_in  zin      0
LZIN      zin      vrefs    1
CZIN      zin      0        11p
XIN       fpin_in zpin_in vddin lain lain vrefin ibcin vddin 0 cf

* ------------------------------------------------------------
* Inner case, Ib 30 uA, 37 pF on Z
* ------------------------------------------------------------
VDDI30    vddi30   0        {vdd}
RREFI30   vrefs    vrefi30  1k
IBCI30    ibci30   0        5u
ISRCI30   vrefs    fi30     dc 0 ac 1
ROTAI30   fi30     vrefs    1meg
COTAI30   fi30     0        0.4p
VFI30     fi30     fpin_i30 0
VZI30     zpin_i30 zi30     0
LZI30     zi30     vrefs    1
CZI30     zi30     0        37p
XI30      fpin_i30 zpin_i30 vddi30 lai30 lai30 vrefi30 ibci30 vddi30 0 cf

* ------------------------------------------------------------
* Same two cases with Z shorted to VREF, for the short-circuit gain
* ------------------------------------------------------------
VDDINS    vddins   0        {vdd}
RREFINS   vrefs    vrefins  1k
IBCINS    ibcins   0        7.5u
IMIXINS   vrefs    fins     dc 0 ac 1
RMIXINS   fins     vrefs    5k
CMIXINS   fins     0        5p
ROTAINS   fins     vrefs    1meg
COTAINS   fins     0        0.3p
VFINPS    fins     fpin_ins 0
VZINPS    zpin_ins vrefs    0
XINS      fpin_ins zpin_ins vddins lains lains vrefins ibcins vddins 0 cf

VDDI30S   vddi30s  0        {vdd}
RREFI30S  vrefs    vrefi30s 1k
IBCI30S   ibci30s  0        5u
ISRCI30S  vrefs    fi30s    dc 0 ac 1
ROTAI30S  fi30s    vrefs    1meg
COTAI30S  fi30s    0        0.4p
VFI30S    fi30s    fpin_i30s 0
VZI30S    zpin_i30s vrefs   0
XI30S     fpin_i30s zpin_i30s vddi30s lai30s lai30s vrefi30s ibci30s vddi30s 0 cf

.control
ac dec 200 10k 1g

* input impedance and source split, input case
let zin = v(fpin_in) / i(vfinp)
let zin_mag = mag(zin)
let zin_deg = 180 / pi * cph(zin)
let split = db(i(vfinp))
meas ac zin_100k find zin_mag at=100e3
meas ac zin_2m find zin_mag at=2e6
meas ac zin_8m find zin_mag at=8e6
meas ac zin_deg_8m find zin_deg at=8e6
meas ac split_100k find split at=100e3
meas ac split_max max split from=100e3 to=20e6
let split_peak = split_max - split_100k
echo "zin_ohm_100k = $&zin_100k"
echo "zin_ohm_2m = $&zin_2m"
echo "zin_ohm_8m = $&zin_8m"
echo "zin_deg_8m = $&zin_deg_8m"
echo "split_peak_db = $&split_peak"

* current gain Z/F; the 1 H hold resonates with the Z load near 30 to 50 kHz,
* so the bandwidth search starts at 100 kHz.
foreach c inp i30 inps i30s
  let gain = i(vz{$c}) / i(vf{$c})
  let gain_mag = mag(gain)
  let gain_deg = 180 / pi * cph(gain)
  let delay = -deriv(cph(gain)) / (2 * pi)
  meas ac g100k_{$c} find gain_mag at=100e3
  meas ac p100k_{$c} find gain_deg at=100e3
  let g3db = 0.7071 * g100k_{$c}
  meas ac f3db_{$c} when gain_mag=g3db fall=1 from=100e3
  meas ac delay_{$c} find delay at=2e6
  let gain_err = (g100k_{$c} - 1) * 100
  let phase_100k = p100k_{$c}
  let bw = f3db_{$c} / 1e6
  let delay_ns = delay_{$c} * 1e9
  echo "gain_err_pct_{$c} = $&gain_err"
  echo "gain_deg_100k_{$c} = $&phase_100k"
  echo "gain_bw_mhz_{$c} = $&bw"
  echo "gain_delay_ns_2m_{$c} = $&delay_ns"
end
.endc
.end
