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
XC1U0  Z1  VSS cap_cmim w=27.00u l=27.00u        ; 24 units, 6 columns of the MIM array, fitted on the channel
XC1U1  Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U2  Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U3  Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U4  Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U5  Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U6  Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U7  Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U8  Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U9  Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U10 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U11 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U12 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U13 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U14 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U15 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U16 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U17 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U18 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U19 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U20 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U21 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U22 Z1  VSS cap_cmim w=27.00u l=27.00u
XC1U23 Z1  VSS cap_cmim w=27.00u l=27.00u

* second integrator
XB    F2  Z2 BP IN OUT VRL IT2 IC2 VDD VSS zc_cfta
XC2U0  Z2  VSS cap_cmim w=27.00u l=27.00u        ; 16 units, 4 columns, same unit as C1, ratio 1.5 below Q^2 for the delay
XC2U1  Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U2  Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U3  Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U4  Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U5  Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U6  Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U7  Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U8  Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U9  Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U10 Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U11 Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U12 Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U13 Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U14 Z2  VSS cap_cmim w=27.00u l=27.00u
XC2U15 Z2  VSS cap_cmim w=27.00u l=27.00u

* estimated wiring, as extracted from the drawn section
XCW1   Z1   VSS  cparasitic c=735f                    ; wire
XCW2   Z2   VSS  cparasitic c=570f                    ; wire
XCWF1  IN   VSS  cparasitic c=690f                    ; wire
XCWF2  F2   VSS  cparasitic c=475f                    ; wire
XCWVR  VRL  VSS  cparasitic c=910f                    ; wire

.ends biquad_hq
