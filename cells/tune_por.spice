* ============================================================
* tune_por.spice : VDD power-on detect and IBIAS sense
* ============================================================
.subckt tune_por IBIAS READY PORN VDD VSS

* ------------------------------------------------------------
* IBIAS diode
* ------------------------------------------------------------
* The tuner's only IBIAS diode. tune_inj and tune_sense mirror from its gate
* line, so its unit (w=2u l=4u, 0.25 uA) is theirs.
XDIB   IBIAS IBIAS VSS VSS sg13_hv_nmos w=80u l=4u ng=8  ; 40 units at 10 uA

* ------------------------------------------------------------
* VDD divider
* ------------------------------------------------------------
* MN1 conducts once the divider tap passes its threshold, at 2.2 to 2.65 V
* of VDD on the way up over the corners. XNH then shorts XRA2 and the tap rises, so VDD must fall by
* about 0.4 V before PORN drops again.
XRA1   VDD  TA   VSS  rppd w=0.5u l=980u              ; 500 kohm, 4 uA in the divider at 3.3 V
XRA2   TA   TAP  VSS  rppd w=0.5u l=176u              ; 90 kohm, shorted once up
XRB    TAP  VSS  VSS  rppd w=0.5u l=431u              ; 220 kohm, tap at 0.27 x VDD
XNH    TA   S    TAP  VSS sg13_hv_nmos w=1u l=0.45u   ; hysteresis switch

XMN1   P1   TAP  VSS  VSS sg13_hv_nmos w=2u   l=1u    ; detect device
XMP1   P1   VSS  VDD  VDD sg13_hv_pmos w=0.3u l=40u   ; weak load, under 1 uA
XCP1   P1   VDD  cap_cmim w=5u l=5u                   ; holds P1 at VDD through the ramp

* ------------------------------------------------------------
* PORN buffer
* ------------------------------------------------------------
XIP1   S    P1   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XIN1   S    P1   VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XIP2   SB   S    VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XIN2   SB   S    VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XIP3   PORN SB   VDD  VDD sg13_hv_pmos w=2u   l=0.45u  ; drives the hold register's clear line
XIN3   PORN SB   VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XCPO   PORN VSS  cap_cmim w=5u l=5u                   ; holds PORN low before the devices turn on

* ------------------------------------------------------------
* IBIAS present
* ------------------------------------------------------------
* A quarter of IBIAS beats a weak PMOS load, so IBOK stays low without
* IBIAS and READY with it.
XMBS   Q1   IBIAS VSS VSS sg13_hv_nmos w=20u  l=4u ng=2 ; 10 units, 2.5 uA
XMBP   Q1   VSS  VDD  VDD sg13_hv_pmos w=0.3u l=40u   ; weak load, equal to XMP1
XIP4   IBOK Q1   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XIN4   IBOK Q1   VSS  VSS sg13_hv_nmos w=0.5u l=0.45u

* ------------------------------------------------------------
* READY = PORN and IBOK
* ------------------------------------------------------------
XNP1   RB   PORN VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XNP2   RB   IBOK VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XNN1   RB   PORN NR   VSS sg13_hv_nmos w=1u   l=0.45u
XNN2   NR   IBOK VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XIP5   READY RB  VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XIN5   READY RB  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XCRB   RB   VDD  cap_cmim w=5u l=5u                   ; holds RB at VDD through the ramp
XCRY   READY VSS cap_cmim w=5u l=5u                   ; holds READY low through the ramp

XCWIB  IBIAS VSS cparasitic c=20f           ; wire
XCWTP  TAP  VSS  cparasitic c=5f            ; wire

.ends tune_por
