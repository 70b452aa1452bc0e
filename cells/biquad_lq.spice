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
XC1A  Z1  VSS cap_cmim w=50.03u l=50.03u                ; 2 units, 7.5 pF, fitted on the channel
XC1B  Z1  VSS cap_cmim w=50.03u l=50.03u

* second integrator
XB    F2  Z2 BP IN OUT VRL IT2 IC2 VDD VSS zc_cfta
XC2A  Z2  VSS cap_cmim w=71.28u l=71.28u              ; 6 units, 45.8 pF
XC2B  Z2  VSS cap_cmim w=71.28u l=71.28u
XC2C  Z2  VSS cap_cmim w=71.28u l=71.28u
XC2D  Z2  VSS cap_cmim w=71.28u l=71.28u
XC2E  Z2  VSS cap_cmim w=71.28u l=71.28u
XC2F  Z2  VSS cap_cmim w=71.28u l=71.28u

* estimated wiring, as extracted on the same nets of the drawn Q = 1.31 section
XCW1   Z1   VSS  cparasitic c=600f                     ; wire
XCW2   Z2   VSS  cparasitic c=460f                     ; wire
XCWF1  IN   VSS  cparasitic c=560f                     ; wire
XCWF2  F2   VSS  cparasitic c=380f                     ; wire

.ends biquad_lq
