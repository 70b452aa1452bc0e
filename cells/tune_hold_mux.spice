* ============================================================
* tune_hold_mux.spice : code mux bit, three transmission gates
* ============================================================
.subckt tune_hold_mux D Q C SD SDB SQ SQB SC SCB Y VDD VSS
XTDN   M    SD   D    VSS sg13_hv_nmos w=1u   l=0.45u    ; trial code
XTDP   M    SDB  D    VDD sg13_hv_pmos w=1u   l=0.45u
XTQN   M    SQ   Q    VSS sg13_hv_nmos w=1u   l=0.45u    ; register
XTQP   M    SQB  Q    VDD sg13_hv_pmos w=1u   l=0.45u
XTCN   M    SC   C    VSS sg13_hv_nmos w=1u   l=0.45u    ; CODE_IN
XTCP   M    SCB  C    VDD sg13_hv_pmos w=1u   l=0.45u
XB1P   MB   M    VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XB1N   MB   M    VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XB2P   Y    MB   VDD  VDD sg13_hv_pmos w=2u   l=0.45u    ; drives both channels' code lines
XB2N   Y    MB   VSS  VSS sg13_hv_nmos w=1u   l=0.45u
XCWY   Y    VSS  cparasitic c=30f           ; wire to both channels
.ends tune_hold_mux
