* ============================================================
* lvl_down.spice : VDD to 1.2 V logic level shifter
* ============================================================
.subckt lvl_down A Y VDDD VDD VSS

* ------------------------------------------------------------
* Input pull-down
* ------------------------------------------------------------
* A reads 0 while its VDD driver is unpowered, so an absent VDD reads as not
* ready. The driver overcomes the pull-down with about 0.2 uA to spare.
XPD    A    VDDD VSS  VSS  sg13_hv_nmos w=0.3u l=20u        ; weak, on whenever VDDD is up

* ------------------------------------------------------------
* Two inversions on VDDD
* ------------------------------------------------------------
XIP1   AB   A    VDDD VDDD sg13_hv_pmos w=2u   l=0.45u      ; thick gate takes VDD on A
XIN1   AB   A    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u      ; threshold near VDDD/2
XIP2   Y    AB   VDDD VDDD sg13_lv_pmos w=1u   l=0.13u      ; thin oxide on VDDD only
XIN2   Y    AB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u      ; equal drive to XIP2

XCWAB  AB   VSS  cparasitic c=2f            ; wire

.ends lvl_down
