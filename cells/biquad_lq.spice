* =============================================================================
* biquad_lq.spice : ZC-CFTA low-pass section, Q = 0.54
* =============================================================================
* Same wiring as the Q = 1.31 section; only C1 and C2 differ.
.subckt biquad_lq IN OUT HP BP VREF IT1 IT2 IC1 IC2 VDD VSS

* local VREF filter, 1.6 MHz
XRV   VREF VRL VSS rppd w=1u l=38u                    ; 10 kohm, VREF feedthrough of 8 MHz stays local
XCV1  VRL  VSS cap_cmim w=57.68u l=57.68u             ; 2 x 5 pF
XCV2  VRL  VSS cap_cmim w=57.68u l=57.68u

* first integrator
XA    IN  Z1 HP IN F2  VRL IT1 IC1 VDD VSS zc_cfta
XC1A  Z1  VSS cap_cmim w=51.68u l=51.68u                ; 2 units, 8.0 pF, ratio predistorted for loop delay
XC1B  Z1  VSS cap_cmim w=51.68u l=51.68u

* second integrator
XB    F2  Z2 BP IN OUT VRL IT2 IC2 VDD VSS zc_cfta
XC2A  Z2  VSS cap_cmim w=66.31u l=66.31u              ; 6 units, 39.6 pF
XC2B  Z2  VSS cap_cmim w=66.31u l=66.31u
XC2C  Z2  VSS cap_cmim w=66.31u l=66.31u
XC2D  Z2  VSS cap_cmim w=66.31u l=66.31u
XC2E  Z2  VSS cap_cmim w=66.31u l=66.31u
XC2F  Z2  VSS cap_cmim w=66.31u l=66.31u

* estimated wiring
XCW1   Z1   VSS  cparasitic c=60f                     ; wire
XCW2   Z2   VSS  cparasitic c=60f                     ; wire
XCWF1  IN   VSS  cparasitic c=40f                     ; wire
XCWF2  F2   VSS  cparasitic c=40f                     ; wire

.ends biquad_lq
