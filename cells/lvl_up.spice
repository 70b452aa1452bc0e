* ============================================================
* lvl_up.spice : 1.2 V logic to VDD level shifter
* ============================================================
.subckt lvl_up A Y VDDD VDD VSS

* ------------------------------------------------------------
* Input complement on VDDD
* ------------------------------------------------------------
XIP    AB   A    VDDD VDDD sg13_lv_pmos w=1u   l=0.13u      ; thin oxide, sees VDDD only
XIN    AB   A    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u      ; equal drive to XIP

* ------------------------------------------------------------
* Latch
* ------------------------------------------------------------
* The thick NMOS see only VDDD on their gates, so they are wide and the
* cross-coupled PMOS narrow and long enough to lose the fight at slow.
XN1    N1   A    VSS  VSS  sg13_hv_nmos w=6u   l=0.45u ng=2 ; pulls N1 low on A high
XN2    N2   AB   VSS  VSS  sg13_hv_nmos w=6u   l=0.45u ng=2 ; equal to XN1
XP1    N1   N2   VDD  VDD  sg13_hv_pmos w=0.6u l=0.6u       ; weak against XN1 at 1.08 V gate drive
XP2    N2   N1   VDD  VDD  sg13_hv_pmos w=0.6u l=0.6u       ; equal to XP1

* ------------------------------------------------------------
* Defined state without VDDD
* ------------------------------------------------------------
* NOK rises with VDD whenever VDDD is absent and holds N2 low, so Y reads 0.
* With VDDD present XDP draws about 0.1 uA, the cell's only static current.
XDN    NOK  VDDD VSS  VSS  sg13_hv_nmos w=1u   l=0.45u      ; VDDD present holds NOK low
XDP    NOK  VDDD VDD  VDD  sg13_hv_pmos w=0.3u l=100u       ; long and weak
XNK    N2   NOK  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u      ; beats XP2 once NOK is up

* ------------------------------------------------------------
* Output
* ------------------------------------------------------------
XOP    Y    N1   VDD  VDD  sg13_hv_pmos w=0.9u l=0.45u      ; slow rise matches the latch delay on the fall, skew within 15 ps
XON    Y    N1   VSS  VSS  sg13_hv_nmos w=1.6u l=0.45u      ; fall set by the latch

XCWAB  AB   VSS  cparasitic c=2f            ; wire
XCWN1  N1   VSS  cparasitic c=2f            ; wire
XCWN2  N2   VSS  cparasitic c=2f            ; wire

.ends lvl_up
