* ============================================================
* tune_inj.spice : steered +-I_T test current into IIN
* ============================================================
.subckt tune_inj IIN TP KREF EN IBIAS VD VDD VSS

* ------------------------------------------------------------
* Control decode
* ------------------------------------------------------------
* GPI and GNI turn the sources onto IIN only while EN is high. Otherwise both
* sources sit on the dump node VD, so IIN sees two off drains and nothing else.
* VD is a VREF follower of its own: the dump current reverses by 2 I_T at every
* TP edge, and on the sensed VL it stepped VL by 55 to 75 mV and set the
* detector at slow (bbf design failures, note 42).
XENP   ENB  EN   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XENN   ENB  EN   VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XKRP   KRB  KREF VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XKRN   KRB  KREF VSS  VSS sg13_hv_nmos w=0.5u l=0.45u

XA1P1  GPI  TP   VDD  VDD sg13_hv_pmos w=1u   l=0.45u    ; GPI = not (TP and EN)
XA1P2  GPI  EN   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XA1N1  GPI  TP   A1M  VSS sg13_hv_nmos w=1u   l=0.45u
XA1N2  A1M  EN   VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XA2P   GPV  GPI  VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XA2N   GPV  GPI  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u

XB1P1  GNI  TP   B1M  VDD sg13_hv_pmos w=2u   l=0.45u    ; GNI = not TP and EN
XB1P2  B1M  ENB  VDD  VDD sg13_hv_pmos w=2u   l=0.45u
XB1N1  GNI  TP   VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XB1N2  GNI  ENB  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XB2P   GNV  GNI  VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XB2N   GNV  GNI  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u

* ------------------------------------------------------------
* PMOS mirror gate, off while EN is low
* ------------------------------------------------------------
* The NMOS gates stay on IBIAS and EN opens their sources instead. Switched
* gate lines took their charge from IBIAS at every EN rise, IBIAS fell to
* 0.1 V and READY dropped with it, which aborts a run.
XNPD   PG   IBIAS NPS VSS sg13_hv_nmos w=20u  l=4u ng=10 ; 10 units, 2.5 uA into the PMOS diode
XNPE   NPS  EN   VSS  VSS sg13_hv_nmos w=2u   l=0.45u
XPPD   PG   PG   VDD  VDD sg13_hv_pmos w=60u  l=4u ng=10 ; PMOS diode, 10 units
XPGO   PG   EN   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XCPG   PG   VDD  cap_cmim w=10u l=10u                    ; holds PG against the switch edges

* ------------------------------------------------------------
* Sources, 40 units each
* ------------------------------------------------------------
* Units match the IBIAS diode of tune_por (NMOS w=2u l=4u, 0.25 uA). The three
* KREF units stay on and move to a rail, so the main nodes see no step.
XNS37  SN   IBIAS S37 VSS sg13_hv_nmos w=74u  l=4u ng=37 ; 37 units
XNE37  S37  EN   VSS  VSS sg13_hv_nmos w=37u  l=0.45u ng=4 ; off with EN, 1 um per unit for equal drops
XNS3   SN3  IBIAS S3  VSS sg13_hv_nmos w=6u   l=4u ng=3  ; 3 KREF units
XNE3   S3   EN   VSS  VSS sg13_hv_nmos w=3u   l=0.45u    ; equal to XNE37 per unit
XNK1   SN   KRB  SN3  VSS sg13_hv_nmos w=1u   l=0.45u    ; joins them while KREF is low
XNK2   SN3  KRB  VDD  VDD sg13_hv_pmos w=1u   l=0.45u    ; dumps them to VDD while KREF is high

XPS37  SP   PG   VDD  VDD sg13_hv_pmos w=222u l=4u ng=37 ; 37 units, w=6u each
XPS3   SP3  PG   VDD  VDD sg13_hv_pmos w=18u  l=4u ng=3  ; 3 KREF units
XPK1   SP   KREF SP3  VDD sg13_hv_pmos w=2u   l=0.45u    ; joins them while KREF is low
XPK2   SP3  KREF VSS  VSS sg13_hv_nmos w=1u   l=0.45u    ; dumps them to VSS while KREF is high

* ------------------------------------------------------------
* Steering
* ------------------------------------------------------------
XPI    IIN  GPI  SP   VDD sg13_hv_pmos w=2u   l=0.45u    ; TP high: +I_T into IIN
XPV    VD   GPV  SP   VDD sg13_hv_pmos w=2u   l=0.45u
XNI    IIN  GNI  SN   VSS sg13_hv_nmos w=1u   l=0.45u    ; TP low: -I_T from IIN
XNV    VD   GNV  SN   VSS sg13_hv_nmos w=1u   l=0.45u

XCWII  IIN  VSS  cparasitic c=30f           ; wire to the I channel
XCWSP  SP   VSS  cparasitic c=10f           ; wire
XCWSN  SN   VSS  cparasitic c=10f           ; wire
XCWVD  VD   VSS  cparasitic c=30f           ; wire to the dump follower

.ends tune_inj
