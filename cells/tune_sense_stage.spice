* ============================================================
* tune_sense_stage.spice : auto-zeroed resistor-loaded preamplifier stage
* ============================================================
.subckt tune_sense_stage GA GB DA DB AZB NG VDD VSS
* XRH carries the constant tail current, so no drain rises above VDD - 0.3 V
* even with the stage cut off. An off switch keeps its gate 0.3 V above both
* ends, which holds its leakage off the gates for the 30 us between the
* release and the last decision.
XRH    VDD  H    VSS  rppd w=1u l=60u                    ; 15 kohm, 0.3 V at 20 uA
XRA    H    DA   VSS  rppd w=1u l=160u                   ; 40 kohm, 0.4 V at 10 uA, gain near 6
XRB    H    DB   VSS  rppd w=1u l=160u                   ; equal to XRA
XMA    DA   GA   T    VSS sg13_hv_nmos w=4u  l=0.5u      ; short for a fast stage
XMB    DB   GB   T    VSS sg13_hv_nmos w=4u  l=0.5u      ; equal to XMA
XMT    T    NG   VSS  VSS sg13_hv_nmos w=160u l=4u ng=16 ; 80 units, 20 uA

* The gates sit below VDD, where only a PMOS switch conducts.
XSA    GA   AZB  DA   VDD sg13_hv_pmos w=0.5u l=1u       ; long for low off leakage
XSB    GB   AZB  DB   VDD sg13_hv_pmos w=0.5u l=1u       ; equal to XSA

XCWDA  DA   VSS  cparasitic c=5f            ; wire
XCWDB  DB   VSS  cparasitic c=5f            ; wire
.ends tune_sense_stage
