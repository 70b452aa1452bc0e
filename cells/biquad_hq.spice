* =============================================================================
* biquad_hq.spice : ZC-CFTA low-pass section, Q = 1.31
* =============================================================================
* The cf is inverting, so the first OTA feeds back from XP and passes on from
* XN, and the second closes the loop from XP and delivers OUT from XN. This
* keeps the DC gain at +1.
.subckt biquad_hq IN OUT HP BP VREF IT1 IT2 IC1 IC2 VDD VSS

* local VREF filter, 1.6 MHz
XRV   VREF VRL VSS rppd w=1u l=38u                    ; 10 kohm, VREF feedthrough of 8 MHz stays local
XCV1  VRL  VSS cap_cmim w=57.68u l=57.68u             ; 2 x 5 pF
XCV2  VRL  VSS cap_cmim w=57.68u l=57.68u

* first integrator
XA    IN  Z1 HP IN F2  VRL IT1 IC1 VDD VSS zc_cfta
XC1A  Z1  VSS cap_cmim w=56.12u l=56.12u              ; 4 units, 18.9 pF, ratio predistorted for loop delay
XC1B  Z1  VSS cap_cmim w=56.12u l=56.12u
XC1C  Z1  VSS cap_cmim w=56.12u l=56.12u
XC1D  Z1  VSS cap_cmim w=56.12u l=56.12u

* second integrator
XB    F2  Z2 BP IN OUT VRL IT2 IC2 VDD VSS zc_cfta
XC2A  Z2  VSS cap_cmim w=64.40u l=64.40u              ; 3 units, 18.7 pF
XC2B  Z2  VSS cap_cmim w=64.40u l=64.40u
XC2C  Z2  VSS cap_cmim w=64.40u l=64.40u

* estimated wiring
XCW1   Z1   VSS  cparasitic c=60f                     ; wire
XCW2   Z2   VSS  cparasitic c=60f                     ; wire
XCWF1  IN   VSS  cparasitic c=40f                     ; wire
XCWF2  F2   VSS  cparasitic c=40f                     ; wire

.ends biquad_hq
