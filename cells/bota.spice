* ============================================================
* bota.spice : balanced-output OTA with cascoded mirrors
* ============================================================

.subckt bota IN XP XN VREF IT VDD VSS

* ------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------
XMT    IT   IT   VSS  VSS sg13_hv_nmos w=72u l=9u ng=4     ; 4 units at I_IT, 648 um2 for gm match, IT at 0.8 to 1.0 V
XMTA   TA   IT   VSS  VSS sg13_hv_nmos w=72u l=9u ng=4     ; equal to XMT, half tail = I_IT
XMTB   TB   IT   VSS  VSS sg13_hv_nmos w=72u l=9u ng=4     ; equal to XMT

* ------------------------------------------------------------
* Input pair
* ------------------------------------------------------------
* XM3 and XM4 work in triode between the split tails and degenerate the pair.
* Their conductance follows the pair's overdrive, so gm keeps its square-root
* law over the bias code and corners, and HD3 stays low.
* XM1 and XM3 share one length because the HD3 cancellation and the gm law
* rest on equal device laws. A long triode matches better but raises HD3.
XM1    D1   IN   TA   VSS sg13_hv_nmos w=90.4u l=1.41u ng=4  ; gm/Id ~ 12 before degeneration, 127 um2 for the f-3dB spread
XM2    D2   VREF TB   VSS sg13_hv_nmos w=90.4u l=1.41u ng=4  ; equal to XM1
XM3    TA   IN   TB   VSS sg13_hv_nmos w=31u l=1.41u ng=1    ; W ratio ~ 3 to XM1, net gm 251 uS
XM4    TA   VREF TB   VSS sg13_hv_nmos w=31u l=1.41u ng=1    ; equal to XM3

* ------------------------------------------------------------
* PMOS loads and copies, side 1
* ------------------------------------------------------------
XR1    VDD  S1   VSS rppd w=4u l=98u                       ; 0.2 V at I_IT, 4 um wide for match
XP1    C1   D1   S1   VDD sg13_hv_pmos w=36.7u l=1.18u ng=2   ; load diode, 43 um2, area set by match vs pole
XP1C   D1   CP   C1   VDD sg13_hv_pmos w=40u l=0.5u ng=4   ; wide-swing cascode, low Vdsat

XR1A   VDD  S1A  VSS rppd w=4u l=98u                       ; equal to XR1
XP1A   C1A  D1   S1A  VDD sg13_hv_pmos w=36.7u l=1.18u ng=2   ; copy to XP, equal to XP1
XP1AC  XP   CP   C1A  VDD sg13_hv_pmos w=40u l=0.5u ng=4   ; equal to XP1C

XR1B   VDD  S1B  VSS rppd w=4u l=98u                       ; equal to XR1
XP1B   C1B  D1   S1B  VDD sg13_hv_pmos w=36.7u l=1.18u ng=2   ; copy to NMOS diode A, equal to XP1
XP1BC  GA   CP   C1B  VDD sg13_hv_pmos w=40u l=0.5u ng=4   ; equal to XP1C

* ------------------------------------------------------------
* PMOS loads and copies, side 2
* ------------------------------------------------------------
XR2    VDD  S2   VSS rppd w=4u l=98u                       ; equal to XR1
XP2    C2   D2   S2   VDD sg13_hv_pmos w=36.7u l=1.18u ng=2   ; equal to XP1
XP2C   D2   CP   C2   VDD sg13_hv_pmos w=40u l=0.5u ng=4   ; equal to XP1C

XR2A   VDD  S2A  VSS rppd w=4u l=98u                       ; equal to XR1
XP2A   C2A  D2   S2A  VDD sg13_hv_pmos w=36.7u l=1.18u ng=2   ; copy to XN, equal to XP1
XP2AC  XN   CP   C2A  VDD sg13_hv_pmos w=40u l=0.5u ng=4   ; equal to XP1C

XR2B   VDD  S2B  VSS rppd w=4u l=98u                       ; equal to XR1
XP2B   C2B  D2   S2B  VDD sg13_hv_pmos w=36.7u l=1.18u ng=2   ; copy to NMOS diode B, equal to XP1
XP2BC  GB   CP   C2B  VDD sg13_hv_pmos w=40u l=0.5u ng=4   ; equal to XP1C

* ------------------------------------------------------------
* NMOS mirror A, XN sink
* ------------------------------------------------------------
XRNA   SA   VSS  VSS rppd w=4u l=90u                       ; 0.18 V at I_IT, limited by the diode swing at 48 uA, 4 um wide
XNA    EA   GA   SA   VSS sg13_hv_nmos w=27u l=2.7u ng=2   ; diode, 73 um2, long for overdrive and match, sets the pole
XNAC   GA   CN   EA   VSS sg13_hv_nmos w=32u l=0.5u ng=4   ; wide-swing cascode, low Vdsat

XRNAO  SAO  VSS  VSS rppd w=4u l=90u                       ; equal to XRNA
XNAO   EAO  GA   SAO  VSS sg13_hv_nmos w=27u l=2.7u ng=2   ; copy, equal to XNA
XNAOC  XN   CN   EAO  VSS sg13_hv_nmos w=32u l=0.5u ng=4   ; equal to XNAC

* ------------------------------------------------------------
* NMOS mirror B, XP sink
* ------------------------------------------------------------
XRNB   SB   VSS  VSS rppd w=4u l=90u                       ; equal to XRNA
XNB    EB   GB   SB   VSS sg13_hv_nmos w=27u l=2.7u ng=2   ; equal to XNA
XNBC   GB   CN   EB   VSS sg13_hv_nmos w=32u l=0.5u ng=4   ; equal to XNAC

XRNBO  SBO  VSS  VSS rppd w=4u l=90u                       ; equal to XRNA
XNBO   EBO  GB   SBO  VSS sg13_hv_nmos w=27u l=2.7u ng=2   ; equal to XNA
XNBOC  XP   CN   EBO  VSS sg13_hv_nmos w=32u l=0.5u ng=4   ; equal to XNAC

* ------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------
* Each cascode gate sits one resistor drop beyond a diode at the cascode's own
* current density, so the mirror Vds tracks the degeneration drop over code and
* corner. XNBN is fed from a plain PMOS diode, because a degenerated copy of
* XPBP runs out of Vds at 3.0 V and the top code.
XMB    CP   IT   VSS  VSS sg13_hv_nmos w=14.52u l=9u ng=1 ; I_IT / 5, 1 % wide to hold CP at the long tail
XRBP   VDD  SBP  VSS rppd w=1u l=332u                      ; 0.54 V at I_IT / 5
XPBP   CP   CP   SBP  VDD sg13_hv_pmos w=8u l=0.5u ng=1    ; PMOS cascode density

XMB2   PG   IT   VSS  VSS sg13_hv_nmos w=7.56u l=9u ng=1 ; I_IT / 10, 5 % wide to hold CN at the long tail
XPD    PG   PG   VDD  VDD sg13_hv_pmos w=4u l=1u ng=1      ; plain diode for the NMOS-side feed
XPN    CN   PG   VDD  VDD sg13_hv_pmos w=8u l=1u ng=2      ; 2 x XPD, I_IT / 5 into XNBN

XNBN   CN   CN   SBN  VSS sg13_hv_nmos w=6.4u l=0.5u ng=1  ; NMOS cascode density
XRBN   SBN  VSS  VSS rppd w=1u l=378u                      ; 0.65 V at I_IT / 5, XNA out of triode at fast and code 2

* ------------------------------------------------------------
* Lead capacitors
* ------------------------------------------------------------
* The copy leads bypass only the copies' degeneration, so each zero sits on
* its diode pole with R in both and the DC ratio is untouched. The pair lead
* sits across the triode degeneration, whose resistance follows 1/gm, so its
* zero follows the code and corner. The pair units alternate in direction so
* that TA and TB carry equal bottom plates. All units are 14.3 um squares.
XCL1A1 VDD  S1A  cap_cmim w=14.3u l=14.3u            ; two units, 0.61 pF, zero on the D1 pole
XCL1A2 VDD  S1A  cap_cmim w=14.3u l=14.3u            ; equal to XCL1A1
XCL1B1 VDD  S1B  cap_cmim w=14.3u l=14.3u            ; equal to XCL1A1
XCL1B2 VDD  S1B  cap_cmim w=14.3u l=14.3u            ; equal to XCL1A1
XCL2A1 VDD  S2A  cap_cmim w=14.3u l=14.3u            ; equal to XCL1A1, zero on the D2 pole
XCL2A2 VDD  S2A  cap_cmim w=14.3u l=14.3u            ; equal to XCL1A1
XCL2B1 VDD  S2B  cap_cmim w=14.3u l=14.3u            ; equal to XCL1A1
XCL2B2 VDD  S2B  cap_cmim w=14.3u l=14.3u            ; equal to XCL1A1
XCLAO  SAO  VSS  cap_cmim w=14.3u l=14.3u            ; one unit, 0.31 pF, under the GA pole so code 31 stays flat
XCLBO  SBO  VSS  cap_cmim w=14.3u l=14.3u            ; equal to XCLAO
XCLT1  TA   TB   cap_cmim w=14.3u l=14.3u            ; ten units, 3.1 pF, peak below 1 dB at code 0
XCLT2  TB   TA   cap_cmim w=14.3u l=14.3u            ; equal to XCLT1
XCLT3  TA   TB   cap_cmim w=14.3u l=14.3u            ; equal to XCLT1
XCLT4  TB   TA   cap_cmim w=14.3u l=14.3u            ; equal to XCLT1
XCLT5  TA   TB   cap_cmim w=14.3u l=14.3u            ; equal to XCLT1
XCLT6  TB   TA   cap_cmim w=14.3u l=14.3u            ; equal to XCLT1
XCLT7  TA   TB   cap_cmim w=14.3u l=14.3u            ; equal to XCLT1
XCLT8  TB   TA   cap_cmim w=14.3u l=14.3u            ; equal to XCLT1
XCLT9  TA   TB   cap_cmim w=14.3u l=14.3u            ; equal to XCLT1
XCLT10 TB   TA   cap_cmim w=14.3u l=14.3u            ; equal to XCLT1

* ------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------
* each net as extracted from the drawn Q = 1.31 section, rounded to 5 fF
XCWTA  TA   VSS  cparasitic c=235f            ; wire
XCWTB  TB   VSS  cparasitic c=240f            ; wire
XCWD1  D1   VSS  cparasitic c=205f            ; wire
XCWD2  D2   VSS  cparasitic c=215f            ; wire
XCWS1  S1   VSS  cparasitic c=95f             ; wire
XCWC1  C1   VSS  cparasitic c=80f             ; wire
XCWS1A S1A  VSS  cparasitic c=155f            ; wire
XCWC1A C1A  VSS  cparasitic c=110f            ; wire
XCWS1B S1B  VSS  cparasitic c=160f            ; wire
XCWC1B C1B  VSS  cparasitic c=110f            ; wire
XCWS2  S2   VSS  cparasitic c=110f            ; wire
XCWC2  C2   VSS  cparasitic c=110f            ; wire
XCWS2A S2A  VSS  cparasitic c=160f            ; wire
XCWC2A C2A  VSS  cparasitic c=110f            ; wire
XCWS2B S2B  VSS  cparasitic c=140f            ; wire
XCWC2B C2B  VSS  cparasitic c=105f            ; wire
XCWGA  GA   VSS  cparasitic c=195f            ; wire
XCWGB  GB   VSS  cparasitic c=195f            ; wire
XCWSA  SA   VSS  cparasitic c=100f            ; wire
XCWEA  EA   VSS  cparasitic c=95f             ; wire
XCWSAO SAO  VSS  cparasitic c=155f            ; wire
XCWEAO EAO  VSS  cparasitic c=110f            ; wire
XCWSB  SB   VSS  cparasitic c=115f            ; wire
XCWEB  EB   VSS  cparasitic c=110f            ; wire
XCWSBO SBO  VSS  cparasitic c=155f            ; wire
XCWEBO EBO  VSS  cparasitic c=110f            ; wire
XCWCP  CP   VSS  cparasitic c=165f            ; wire
XCWSBP SBP  VSS  cparasitic c=70f             ; wire
XCWPG  PG   VSS  cparasitic c=70f             ; wire
XCWCN  CN   VSS  cparasitic c=100f            ; wire
XCWSBN SBN  VSS  cparasitic c=100f            ; wire

.ends bota
