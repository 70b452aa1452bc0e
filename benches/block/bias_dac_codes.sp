bias_dac code sweep with OTA and follower diode loads
* =============================================================================
* bias_dac_codes.sp : bias_dac output currents over codes 0 to 31
* =============================================================================
.include $ROOT/cells/bias_dac.spice
.options method=gear reltol=1e-4

* supply and reference
VDD   vdd    0     {vdd}
VDDA  vdd    vdda  0
IREF  vdd    ibias 10u

* code drivers, 1 kohm each
* VCODE is swept from 0 to 31 and each B source picks one bit of it.
VCODE code   0     0
BC0   c0     0     v = {vdd} * (floor((v(code) + 0.25) / 1)  - 2 * floor((v(code) + 0.25) / 2))
BC1   c1     0     v = {vdd} * (floor((v(code) + 0.25) / 2)  - 2 * floor((v(code) + 0.25) / 4))
BC2   c2     0     v = {vdd} * (floor((v(code) + 0.25) / 4)  - 2 * floor((v(code) + 0.25) / 8))
BC3   c3     0     v = {vdd} * (floor((v(code) + 0.25) / 8)  - 2 * floor((v(code) + 0.25) / 16))
BC4   c4     0     v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
RC0   c0     code0 1k
RC1   c1     code1 1k
RC2   c2     code2 1k
RC3   c3     code3 1k
RC4   c4     code4 1k

* device under test
XDUT  ibias code0 code1 code2 code3 code4 it1 it2 it3 it4 ic1 ic2 ic3 ic4 vdda 0 bias_dac

* OTA tail loads, NMOS diodes 10/1
VIT1  it1    lt1   0
VIT2  it2    lt2   0
VIT3  it3    lt3   0
VIT4  it4    lt4   0
XLT1  lt1    lt1   0     0   sg13_hv_nmos w=10u l=1u ng=1
XLT2  lt2    lt2   0     0   sg13_hv_nmos w=10u l=1u ng=1
XLT3  lt3    lt3   0     0   sg13_hv_nmos w=10u l=1u ng=1
XLT4  lt4    lt4   0     0   sg13_hv_nmos w=10u l=1u ng=1

* follower bias loads, PMOS diodes 10/1
VIC1  lc1    ic1   0
VIC2  lc2    ic2   0
VIC3  lc3    ic3   0
VIC4  lc4    ic4   0
XLC1  lc1    lc1   vdd   vdd sg13_hv_pmos w=10u l=1u ng=1
XLC2  lc2    lc2   vdd   vdd sg13_hv_pmos w=10u l=1u ng=1
XLC3  lc3    lc3   vdd   vdd sg13_hv_pmos w=10u l=1u ng=1
XLC4  lc4    lc4   vdd   vdd sg13_hv_pmos w=10u l=1u ng=1

.control
dc vcode 0 31 1
let unit   = 10u / 28 * 16 / 7
let ideal  = unit * (27 + v(code))
let iit    = i(vit1)
let err    = 100 * (iit / ideal - 1)
let imax   = max(max(i(vit1), i(vit2)), max(i(vit3), i(vit4)))
let imin   = min(min(i(vit1), i(vit2)), min(i(vit3), i(vit4)))
let spread = 100 * (imax / imin - 1)
let idd    = i(vdda) - i(vit1) - i(vit2) - i(vit3) - i(vit4)
let it_ua  = iit * 1e6
print v(code) it_ua err spread

* adjacent steps
let steps = 100 * (iit[1,31] / iit[0,30] - 1)
let step_max_pct      = vecmax(steps)
let step_min_pct      = vecmin(steps)
let err_max_pct       = vecmax(abs(err))
let it_spread_max_pct = vecmax(spread)
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "err_max_pct = $&err_max_pct"
echo "it_spread_max_pct = $&it_spread_max_pct"

* fixed sinks and supply at the default code
let ic1_ua  = i(vic1)[12] * 1e6
let ic2_ua  = i(vic2)[12] * 1e6
let ic3_ua  = i(vic3)[12] * 1e6
let ic4_ua  = i(vic4)[12] * 1e6
let idd_ua  = idd[12] * 1e6
let ratio12 = i(vit1)[12] / i(vit2)[12]
let vit_v   = v(it1)[12]
let vic_v   = v(ic1)[12]
let ic_code_pct = 100 * (vecmax(i(vic1)) / vecmin(i(vic1)) - 1)
echo "ic1_ua = $&ic1_ua  ic2_ua = $&ic2_ua  ic3_ua = $&ic3_ua  ic4_ua = $&ic4_ua"
echo "ic1_change_over_codes_pct = $&ic_code_pct"
echo "idd_code12_ua = $&idd_ua"
echo "it1_over_it2_code12 = $&ratio12"
echo "v_it_code12 = $&vit_v  v_ic_code12 = $&vic_v"
.endc
.end
