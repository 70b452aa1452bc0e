* =============================================================================
* bbf.spice : one baseband filter channel, fourth-order Butterworth
* =============================================================================
.subckt bbf IIN IOUT VREF IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS

* bias and tuning
XDAC  IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 IT1 IT2 IT3 IT4 IC1 IC2 IC3 IC4 VDD VSS bias_dac

* sections, low Q first
* The ZC copies (HP, BP) are unused in this release and return to VDD, where
* their PMOS branch cuts off. VREF would put their signal on the OTA reference.
XLQ   IIN MID VDD VDD VREF IT1 IT2 IC1 IC2 VDD VSS biquad_lq
XHQ   MID IOUT VDD VDD VREF IT3 IT4 IC3 IC4 VDD VSS biquad_hq

* estimated wiring
XCWI   IIN  VSS  cparasitic c=150f                    ; wire
XCWM   MID  VSS  cparasitic c=80f                     ; wire
XCWO   IOUT VSS  cparasitic c=150f                    ; wire

.ends bbf
