* ============================================================
* tune_sense_core.spice : sense path less its VL follower
* ============================================================
.subckt tune_sense_core IOUT_I IOUT_Q OUT_I OUT_Q STEER EN AZ CLR IBIAS VL DEC VDD VSS

* ------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------
XSTP   STB  STEER VDD VDD sg13_hv_pmos w=1u   l=0.45u
XSTN   STB  STEER VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XAZP   AZB  AZ   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XAZN   AZB  AZ   VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XENP   ENB  EN   VDD  VDD sg13_hv_pmos w=1u   l=0.45u
XENN   ENB  EN   VSS  VSS sg13_hv_nmos w=0.5u l=0.45u

* ------------------------------------------------------------
* Series switches
* ------------------------------------------------------------
* The Q switch is always on and carries an off dummy of the sense switch, so
* both channels see the same load.
XOIN   OUT_I STB  IOUT_I VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; about 150 ohm with XOIP near VREF
XOIP   OUT_I STEER IOUT_I VDD sg13_hv_pmos w=20u l=0.45u ng=4
XSIN   SNS  STEER IOUT_I VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; equal to XOIN
XSIP   SNS  STB  IOUT_I VDD sg13_hv_pmos w=20u l=0.45u ng=4
XOQN   OUT_Q VDD  IOUT_Q VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; equal to XOIN, always on
XOQP   OUT_Q VSS  IOUT_Q VDD sg13_hv_pmos w=20u l=0.45u ng=4
XDQN   IOUT_Q VSS IOUT_Q VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; dummy of XSIN
XDQP   IOUT_Q VDD IOUT_Q VDD sg13_hv_pmos w=20u l=0.45u ng=4

* ------------------------------------------------------------
* Sense resistor
* ------------------------------------------------------------
XRS    SNS  VL   VSS  rppd w=2u l=78u                    ; R_S, 10 kohm

* ------------------------------------------------------------
* Comparator bias, off while EN is low
* ------------------------------------------------------------
* Gates on IBIAS are never switched, or their charge pulls IBIAS and READY
* down at every EN rise. The comparator's tails hang on a line regenerated
* by a local diode. On the follower's line their switching kicked the
* follower's sink, VL moved and the comparator chattered near its threshold.
XCIB   IBIAS VSS cap_cmim w=36u l=36u                    ; 2 pF against the output edges
XBN1   PB   IBIAS BS  VSS sg13_hv_nmos w=20u l=4u ng=2   ; 10 units, 2.5 uA
XBNE   BS   EN   VSS  VSS sg13_hv_nmos w=2u  l=0.45u
XBP1   PB   PB   VDD  VDD sg13_hv_pmos w=12u l=2u        ; PMOS diode
XBP2   NG   PB   VDD  VDD sg13_hv_pmos w=12u l=2u        ; equal to XBP1
XBPO   PB   EN   VDD  VDD sg13_hv_pmos w=1u  l=0.45u     ; off while EN is low
XBN2   NG   NG   VSS  VSS sg13_hv_nmos w=20u l=4u ng=2   ; local diode, 10 units
XCNG   NG   VSS  cap_cmim w=36u l=36u                    ; 2 pF against the tail edges

* NG is pulled to VSS while EN is low. Left floating, it decays through the
* local diode alone and the tails drew 50 uA at 0.25 us and 3 uA at 4 us
* after EN fell. From VSS it settles within 3 us, well before AZ opens.
XNGO   NG   ENB  VSS  VSS sg13_hv_nmos w=1u  l=0.45u

* The decision stage and its level stage hang on a line of their own. On NG
* their swings moved the first stage's tail, which the floating gates follow
* while AZ is open, and through the 1 pF input capacitors the comparator loaded
* VL with a negative conductance near the VL follower's crossover.
XBP3   NGD  PB   VDD  VDD sg13_hv_pmos w=12u l=2u        ; equal to XBP1
XBN3   NGD  NGD  VSS  VSS sg13_hv_nmos w=20u l=4u ng=2   ; local diode, 10 units
XNGDO  NGD  ENB  VSS  VSS sg13_hv_nmos w=1u  l=0.45u     ; as XNGO

* ------------------------------------------------------------
* Comparator input
* ------------------------------------------------------------
* X follows SNS and R follows VL, so the preamplifier sees the drop on R_S
* alone, less the drop stored while AZ is high.
XCIN   SNS  X    cap_cmim w=26u l=26u                    ; 1 pF
XCR    VL   R    cap_cmim w=26u l=26u                    ; 1 pF, equal to XCIN

* ------------------------------------------------------------
* Preamplifier, four auto-zeroed stages, released together
* ------------------------------------------------------------
XA1    X    R    D1A  D1B  AZB NG VDD VSS tune_sense_stage
XC2A   D1A  G2A  cap_cmim w=8u l=8u                      ; 0.1 pF, ten times the next gate
XC2B   D1B  G2B  cap_cmim w=8u l=8u                      ; equal to XC2A
XA2    G2A  G2B  D2A  D2B  AZB NG VDD VSS tune_sense_stage
XC3A   D2A  G3A  cap_cmim w=8u l=8u                      ; equal to XC2A
XC3B   D2B  G3B  cap_cmim w=8u l=8u                      ; equal to XC2A
XA3    G3A  G3B  D3A  D3B  AZB NG VDD VSS tune_sense_stage
XC4A   D3A  G4A  cap_cmim w=8u l=8u                      ; equal to XC2A
XC4B   D3B  G4B  cap_cmim w=8u l=8u                      ; equal to XC2A
XA4    G4A  G4B  D4A  D4B  AZB NG VDD VSS tune_sense_stage

* ------------------------------------------------------------
* Decision stage
* ------------------------------------------------------------
XOMA   OM   D4B  OT   VSS sg13_hv_nmos w=4u  l=0.5u
XOMB   O4   D4A  OT   VSS sg13_hv_nmos w=4u  l=0.5u
XOPA   OM   OM   VDD  VDD sg13_hv_pmos w=4u  l=0.5u
XOPB   O4   OM   VDD  VDD sg13_hv_pmos w=4u  l=0.5u
XOMT   OT   NGD  VSS  VSS sg13_hv_nmos w=80u l=4u ng=8   ; 40 units, 10 uA

* O4 falls only to about 1.8 V, where XOMB leaves saturation, so a PMOS
* against a 2.5 uA sink turns it into a logic level.
XOSP   SN1  O4   VDD  VDD sg13_hv_pmos w=2u  l=0.45u     ; on below about 2.5 V
XOSN   SN1  NGD  VSS  VSS sg13_hv_nmos w=20u l=4u ng=2   ; 10 units, 2.5 uA
XOBP   SN2  SN1  VDD  VDD sg13_hv_pmos w=1u  l=0.45u
XOBN   SN2  SN1  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XOCP   SET  SN2  VDD  VDD sg13_hv_pmos w=1u  l=0.45u
XOCN   SET  SN2  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u

* With the tails off, O4 and SN1 float and SN1 settled at 2.5 V at slow, where
* its inverter conducts. Both are held while EN is low, so SET stays low.
XO4O   O4   EN   VDD  VDD sg13_hv_pmos w=1u  l=0.45u
XSNO   SN1  ENB  VSS  VSS sg13_hv_nmos w=1u  l=0.45u

* ------------------------------------------------------------
* Detector latch
* ------------------------------------------------------------
* NOR latch, so CLR wins over SET while both are high.
XL1P1  DEC  CLR  L1   VDD sg13_hv_pmos w=2u  l=0.45u     ; DEC = not (CLR or DECB)
XL1P2  L1   DECB VDD  VDD sg13_hv_pmos w=2u  l=0.45u
XL1N1  DEC  CLR  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XL1N2  DEC  DECB VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XL2P1  DECB SET  L2   VDD sg13_hv_pmos w=2u  l=0.45u     ; DECB = not (SET or DEC)
XL2P2  L2   DEC  VDD  VDD sg13_hv_pmos w=2u  l=0.45u
XL2N1  DECB SET  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u
XL2N2  DECB DEC  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u

XCWSN  SNS  VSS  cparasitic c=40f           ; wire
XCWX   X    VSS  cparasitic c=10f           ; wire
XCWR   R    VSS  cparasitic c=10f           ; wire
XCWVL  VL   VSS  cparasitic c=60f           ; wire to the VL follower
XCWOI  OUT_I VSS cparasitic c=20f           ; wire
XCWOQ  OUT_Q VSS cparasitic c=20f           ; wire

.ends tune_sense_core
