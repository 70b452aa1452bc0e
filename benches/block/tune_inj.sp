tune_inj : test current +-I_T, K ratio and leakage with EN low
* ============================================================
* tune_inj.sp : tune_inj currents into a held IIN
* ============================================================
.options method=gear reltol=1e-4 abstol=1e-14
.include $ROOT/cells/tune_por.spice
.include $ROOT/cells/tune_inj.spice

* ------------------------------------------------------------
* Supply, bias and held nodes
* ------------------------------------------------------------
VDD    vdd    0   {vdd}
IBIAS  vdd    ibias 10u
VIIN   iin    0   {vdd/2}
VVD    vd     0   {vdd/2}
XPOR   ibias ready porn vdd 0 tune_por

* ------------------------------------------------------------
* Controls
* ------------------------------------------------------------
* EN low to 2 us, TP high 4-6, low 6-8, KREF high 8-12 with TP high 8-10,
* then TP at 2 MHz from 12 us.
VEN    en     0   pwl(0 0 2u 0 2.01u {vdd})
VKREF  kref   0   pwl(0 0 8u 0 8.01u {vdd} 12u {vdd} 12.01u 0)
VTPA   tpa    0   pwl(0 0 4u 0 4.01u {vdd} 6u {vdd} 6.01u 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0)
VTPB   tpb    0   pulse(0 {vdd} 12u 0.3n 0.3n 249.7n 500n)
BTP    tp     0   v=v(tpa)+v(tpb)
XDUT   iin tp kref en ibias vd vdd 0 tune_inj

.control
tran 1n 16u 0 2n uic
let iin_ua = i(viin)*1e6
meas tran leak_na avg iin_ua from=1u to=1.9u
let leak_na = leak_na*1e3
echo "leak_en_low_na = $&leak_na"
meas tran ip_ua avg iin_ua from=5u to=5.9u
meas tran in_ua avg iin_ua from=7u to=7.9u
meas tran ipk_ua avg iin_ua from=9u to=9.9u
meas tran ink_ua avg iin_ua from=11u to=11.9u
let step_ua = ip_ua - in_ua
let k_ratio = (ipk_ua - ink_ua)/step_ua
let mid_na = (ip_ua + in_ua)*500
echo "step_ua = $&step_ua"
echo "k_ratio = $&k_ratio"
echo "midpoint_na = $&mid_na"
meas tran q_avg_na avg iin_ua from=13u to=16u
let q_avg_na = q_avg_na*1e3
echo "square_wave_mean_na = $&q_avg_na"
meas tran vd_ua avg i(vvd) from=13u to=16u
let vd_ua = vd_ua*1e6
echo "vd_mean_ua = $&vd_ua"
meas tran idd_ua avg i(vdd) from=5u to=5.9u
let idd_ua = -idd_ua*1e6 - 10
echo "idd_en_high_ua = $&idd_ua"
meas tran idd0_ua avg i(vdd) from=1u to=1.9u
let idd0_ua = -idd0_ua*1e6 - 10
echo "idd_en_low_ua = $&idd0_ua"
.endc
.end
