* ============================================================
* tune_sense_follower.spice : two-stage VL follower, loop closed outside
* ============================================================
.subckt tune_sense_follower VREF FB VL IBIAS EN VDD VSS
* Two stages, because the sense current reaches +-13 uA at 2 MHz and SNS
* carries the channel's output capacitance. VL must hold within a millivolt
* or two at 2 MHz, or the current through that capacitance shifts the
* reading. A single-stage follower let VL swing 70 mV and read 1 % low.
* bbf_tune uses a second one on the injection's dump node VD, which takes
* +-I_T with a step at every TP edge.
XFMA   FD   FB   FT   VSS sg13_hv_nmos w=10u l=1u        ; feedback on the mirror side, non-inverting
XFMB   FO   VREF FT   VSS sg13_hv_nmos w=10u l=1u        ; equal to XFMA
XFPA   FD   FD   VDD  VDD sg13_hv_pmos w=8u  l=1u        ; mirror
XFPB   FO   FD   VDD  VDD sg13_hv_pmos w=8u  l=1u        ; equal to XFPA
XFMT   FT   IBIAS FS  VSS sg13_hv_nmos w=40u l=4u ng=4  ; 20 units, 5 uA
XFTE   FS   EN   VSS  VSS sg13_hv_nmos w=2u  l=0.45u      ; off with EN
XFPO   VL   FO   VDD  VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; output, sources the positive peaks
XFNO   VL   IBIAS NS  VSS sg13_hv_nmos w=240u l=4u ng=24 ; 120 units, 30 uA sink, covers the negative peaks
XFNE   NS   EN   VSS  VSS sg13_hv_nmos w=12u l=0.45u ng=2 ; off with EN
XRZ    FO   FZ   VSS  rppd w=1u l=6u                     ; 1.5 kohm, zero near the output pole
XCC    FZ   VL   cap_cmim w=12u l=12u                    ; 0.22 pF Miller capacitor
XFOO   FO   EN   VDD  VDD sg13_hv_pmos w=1u l=0.45u      ; holds the output off while EN is low
.ends tune_sense_follower
