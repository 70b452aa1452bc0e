* ============================================================
* tune_hold_mux.spice : code mux bit, static AND-OR
* ============================================================
.subckt tune_hold_mux D Q C SD SQ SC Y VDD VSS
* Y = D.SD + Q.SQ + C.SC from NAND gates, with one select high at a time.
* Static gates and no pass devices: no node floats or shares charge when the
* selects change (bbf design failures, note 43).
XADP1  A    D    VDD  VDD sg13_hv_pmos w=1u   l=0.45u    ; NAND of the trial bit and SD
XADP2  A    SD   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XADN1  A    D    AM   VSS sg13_hv_nmos w=1u   l=0.45u    ; series pair at twice the inverter's width
XADN2  AM   SD   VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XAQP1  B    Q    VDD  VDD sg13_hv_pmos w=1u   l=0.45u    ; NAND of the register bit and SQ
XAQP2  B    SQ   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XAQN1  B    Q    BM   VSS sg13_hv_nmos w=1u   l=0.45u
XAQN2  BM   SQ   VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XACP1  E    C    VDD  VDD sg13_hv_pmos w=1u   l=0.45u    ; NAND of CODE_IN and SC
XACP2  E    SC   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XACN1  E    C    EM   VSS sg13_hv_nmos w=1u   l=0.45u
XACN2  EM   SC   VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XOP1   M    A    VDD  VDD sg13_hv_pmos w=1u   l=0.45u    ; NAND3 of the three
XOP2   M    B    VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XOP3   M    E    VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XON1   M    A    M1   VSS sg13_hv_nmos w=1.5u l=0.45u    ; three in series at three times
XON2   M1   B    M2   VSS sg13_hv_nmos w=1.5u l=0.45u
XON3   M2   E    VSS  VSS sg13_hv_nmos w=1.5u l=0.45u
XB1P   MB   M    VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XB1N   MB   M    VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XB2P   Y    MB   VDD  VDD sg13_hv_pmos w=2u   l=0.45u    ; drives both channels' code lines
XB2N   Y    MB   VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XCWY   Y    VSS  cparasitic c=30f           ; wire to both channels
.ends tune_hold_mux
