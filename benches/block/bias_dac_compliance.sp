bias_dac output currents over the pin voltage ranges
* =============================================================================
* bias_dac_compliance.sp : bias_dac output compliance at codes 31 and 0
* =============================================================================
.include $ROOT/cells/bias_dac.spice
.options method=gear reltol=1e-4

* supply and reference
VDD   vdd    0     {vdd}
IREF  vdd    ibias 10u

* code drivers, all ones to start
VC0   c0     0     {vdd}
VC1   c1     0     {vdd}
VC2   c2     0     {vdd}
VC3   c3     0     {vdd}
VC4   c4     0     {vdd}
RC0   c0     code0 1k
RC1   c1     code1 1k
RC2   c2     code2 1k
RC3   c3     code3 1k
RC4   c4     code4 1k

* device under test
XDUT  ibias code0 code1 code2 code3 code4 it1 it2 it3 it4 ic1 ic2 ic3 ic4 vdd 0 bias_dac

* pin voltages, VX = 0 to 1 spans IT from 0.8 to 1.4 V and IC from VDD-1.5 to VDD-0.8
VX    x      0     0
BIT   vit    0     v = 0.8 + 0.6 * v(x)
BIC   vic    0     v = {vdd} - 1.5 + 0.7 * v(x)
VIT1  it1    vit   0
VIT2  it2    vit   0
VIT3  it3    vit   0
VIT4  it4    vit   0
VIC1  vic    ic1   0
VIC2  vic    ic2   0
VIC3  vic    ic3   0
VIC4  vic    ic4   0

.control
foreach code 31 0
  if $code = 0
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = 0
    alter vc4 dc = 0
  end
  dc vx 0 1 0.05
  let it_pct  = 100 * (vecmax(i(vit1)) - vecmin(i(vit1))) / mean(i(vit1))
  let ic1_pct = 100 * (vecmax(i(vic1)) - vecmin(i(vic1))) / mean(i(vic1))
  let ic2_pct = 100 * (vecmax(i(vic2)) - vecmin(i(vic2))) / mean(i(vic2))
  let ic3_pct = 100 * (vecmax(i(vic3)) - vecmin(i(vic3))) / mean(i(vic3))
  let it_ua   = mean(i(vit1)) * 1e6
  let vcp_min = vecmin(v(xdut.vcp))
  echo "code $code  it_ua = $&it_ua  it_pct = $&it_pct  ic1_pct = $&ic1_pct  ic2_pct = $&ic2_pct  ic3_pct = $&ic3_pct  vcp_v = $&vcp_min"
end
.endc
.end
