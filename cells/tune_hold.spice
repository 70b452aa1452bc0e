* ============================================================
* tune_hold.spice : tuned code register, TUNED flag, code mux
* ============================================================
.subckt tune_hold LOAD D0 D1 D2 D3 D4 AUTO CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ BUSY PORN TCODE0 TCODE1 TCODE2 TCODE3 TCODE4 TUNED VDD VSS

* ------------------------------------------------------------
* Clear and load enable
* ------------------------------------------------------------
* PORN gates LOAD, so a clear never meets a write.
XCLP   CLR  PORN VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XCLN   CLR  PORN VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XLP1   LN   LOAD VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XLP2   LN   PORN VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XLN1   LN   LOAD LM   VSS sg13_hv_nmos w=1u   l=0.45u
XLN2   LM   PORN VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XLIP   LOADE LN  VDD  VDD sg13_hv_pmos w=2u   l=0.45u
XLIN   LOADE LN  VSS  VSS sg13_hv_nmos w=1u   l=0.45u

* ------------------------------------------------------------
* Register and TUNED
* ------------------------------------------------------------
XR0    LOADE D0  CLR  Q0 VDD VSS tune_hold_bit
XR1    LOADE D1  CLR  Q1 VDD VSS tune_hold_bit
XR2    LOADE D2  CLR  Q2 VDD VSS tune_hold_bit
XR3    LOADE D3  CLR  Q3 VDD VSS tune_hold_bit
XR4    LOADE D4  CLR  Q4 VDD VSS tune_hold_bit
XRT    LOADE VDD CLR  TUNED VDD VSS tune_hold_bit

* ------------------------------------------------------------
* Selects
* ------------------------------------------------------------
* AUTO low passes CODE_IN whatever the loop does. Otherwise BUSY passes the
* trial code, TUNED the register, and CODE_IN stands before the first run.
XBIP   BUSYB BUSY VDD VDD sg13_hv_pmos w=1u   l=0.45u
XBIN   BUSYB BUSY VSS VSS sg13_hv_nmos w=0.5u l=0.45u

XSDP1  SDB  AUTO VDD  VDD sg13_hv_pmos w=1u   l=0.45u    ; SDB = not (AUTO and BUSY)
XSDP2  SDB  BUSY VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XSDN1  SDB  AUTO SD1  VSS sg13_hv_nmos w=1u   l=0.45u
XSDN2  SD1  BUSY VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XSDIP  SD   SDB  VDD  VDD sg13_hv_pmos w=2u   l=0.45u
XSDIN  SD   SDB  VSS  VSS sg13_hv_nmos w=1u   l=0.45u

XSQP1  SQB  AUTO VDD  VDD sg13_hv_pmos w=1u   l=0.45u    ; SQB = not (AUTO and BUSYB and TUNED)
XSQP2  SQB  BUSYB VDD VDD sg13_hv_pmos w=1u   l=0.45u
XSQP3  SQB  TUNED VDD VDD sg13_hv_pmos w=1u   l=0.45u
XSQN1  SQB  AUTO SQ1  VSS sg13_hv_nmos w=1.5u l=0.45u
XSQN2  SQ1  BUSYB SQ2 VSS sg13_hv_nmos w=1.5u l=0.45u
XSQN3  SQ2  TUNED VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XSQIP  SQ   SQB  VDD  VDD sg13_hv_pmos w=2u   l=0.45u
XSQIN  SQ   SQB  VSS  VSS sg13_hv_nmos w=1u   l=0.45u

XSCP1  SCB  SDB  VDD  VDD sg13_hv_pmos w=1u   l=0.45u    ; SCB = not (SDB and SQB)
XSCP2  SCB  SQB  VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XSCN1  SCB  SDB  SC1  VSS sg13_hv_nmos w=1u   l=0.45u
XSCN2  SC1  SQB  VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XSCIP  SC   SCB  VDD  VDD sg13_hv_pmos w=2u   l=0.45u
XSCIN  SC   SCB  VSS  VSS sg13_hv_nmos w=1u   l=0.45u

* ------------------------------------------------------------
* Code mux
* ------------------------------------------------------------
XM0    D0 Q0 CODE_IN0 SD SQ SC TCODE0 VDD VSS tune_hold_mux
XM1    D1 Q1 CODE_IN1 SD SQ SC TCODE1 VDD VSS tune_hold_mux
XM2    D2 Q2 CODE_IN2 SD SQ SC TCODE2 VDD VSS tune_hold_mux
XM3    D3 Q3 CODE_IN3 SD SQ SC TCODE3 VDD VSS tune_hold_mux
XM4    D4 Q4 CODE_IN4 SD SQ SC TCODE4 VDD VSS tune_hold_mux

XCWLE  LOADE VSS cparasitic c=20f           ; wire
XCWCL  CLR  VSS  cparasitic c=20f           ; wire

.ends tune_hold
