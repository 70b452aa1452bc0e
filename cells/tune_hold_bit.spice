* ============================================================
* tune_hold_bit.spice : static register bit with clear
* ============================================================
.subckt tune_hold_bit LOADE D CLR Q VDD VSS
XDIP   DB   D    VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XDIN   DB   D    VSS  VSS sg13_hv_nmos w=0.5u l=0.45u

* The keepers are long so that either write stack wins at slow.
XKP1   LB   L    VDD  VDD sg13_hv_pmos w=0.3u l=1.5u     ; keeper, weak
XKN1   LB   L    VSS  VSS sg13_hv_nmos w=0.3u l=1.5u     ; keeper, weak
XKP2   L    LB   VDD  VDD sg13_hv_pmos w=0.3u l=1.5u     ; equal to XKP1
XKN2   L    LB   VSS  VSS sg13_hv_nmos w=0.3u l=1.5u     ; equal to XKN1

XW1A   LB   LOADE W1  VSS sg13_hv_nmos w=1.5u l=0.45u    ; writes 1
XW1B   W1   D    VSS  VSS sg13_hv_nmos w=1.5u l=0.45u
XW0A   L    LOADE W0  VSS sg13_hv_nmos w=1.5u l=0.45u    ; writes 0
XW0B   W0   DB   VSS  VSS sg13_hv_nmos w=1.5u l=0.45u
XCL    L    CLR  VSS  VSS sg13_hv_nmos w=1.5u l=0.45u    ; clear, LOADE is low meanwhile

* The latch drives only its own inverter, so nothing outside can pull the
* weak keepers (charge shared from a transmission-gate mux once flipped them).
XOP    Q    LB   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XON    Q    LB   VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
.ends tune_hold_bit
