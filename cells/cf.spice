* ============================================================
* cf.spice : regulated common-gate current follower
* ============================================================
.subckt cf F Z ZC LA LB VREF IBC VDD VSS

* ------------------------------------------------------------
* PMOS bias mirror
* ------------------------------------------------------------
* The IBC pin doubles as the PMOS cascode gate. XRSHIFT drops I_IBC*R between
* the mirror gate and IBC, and that drop is the drain room of every PMOS source.
XRDIODE   VDD      src_d   VSS  rppd w=1u l=77u                      ; 0.2 V at 10 uA, sets mirror match
XMDIODE   mid_d    pgate   src_d VDD   sg13_hv_pmos w=12u l=2.25u ng=1 ; unit source, 27 um2 on a quiet gate line for match
XMDIODEC  pgate    IBC     mid_d mid_d sg13_hv_pmos w=6u l=1u ng=1     ; unit cascode, own well
XRSHIFT   pgate    IBC     VSS  rppd w=0.5u l=105u                   ; 0.41 V at 7.5 uA, 0.27 V at 5 uA of drain room

* sources into F (six units), Z and ZC (seven units)
XRSRCF    VDD      src_f   VSS  rppd w=6u l=77u                      ; six unit resistors side by side
XMSRCF    mid_f    pgate   src_f VDD   sg13_hv_pmos w=72u l=2.25u ng=6 ; six units, 162 um2 for i_z match
XMCASF    F        IBC     mid_f mid_f sg13_hv_pmos w=36u l=1u ng=6    ; six unit cascodes

XRSRCZ    VDD      src_z   VSS  rppd w=6u l=77u                      ; six unit resistors side by side
XMSRCZ    mid_z    pgate   src_z VDD   sg13_hv_pmos w=72u l=2.25u ng=6 ; six units, Ib alone since the shift current has its own diode
XMCASZ    Z        IBC     mid_z mid_z sg13_hv_pmos w=36u l=1u ng=6    ; output resistance for gain accuracy

XRSRCZC   VDD      src_zc  VSS  rppd w=6u l=77u                      ; matches XRSRCZ
XMSRCZC   mid_zc   pgate   src_zc VDD  sg13_hv_pmos w=72u l=2.25u ng=6 ; matches XMSRCZ
XMCASZC   ZC       IBC     mid_zc mid_zc sg13_hv_pmos w=36u l=1u ng=6  ; cuts off when ZC is tied to VDD

* ------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------
XRTAIL    VDD      src_t   VSS  rppd w=1u l=77u                      ; unit resistor
XMTAIL    tail     pgate   src_t VDD   sg13_hv_pmos w=12u l=2.25u ng=1 ; one unit, I_IBC tail
XMINF     LA       F       tail  tail  sg13_hv_pmos w=64u l=2u ng=8    ; weak inversion, 128 um2 for offset
XMINREF   load_ea  VREF    tail  tail  sg13_hv_pmos w=64u l=2u ng=8    ; matches XMINF
XMLOADD   load_ea  load_ea src_ld VSS  sg13_hv_nmos w=16u l=4u ng=2    ; 64 um2, degenerated for offset
XRLOADD   src_ld   VSS     VSS  rppd w=1u l=115u                     ; 0.15 V at 5 uA
XMLOADO   LA       load_ea src_lo VSS  sg13_hv_nmos w=16u l=4u ng=2    ; matches XMLOADD
XRLOADO   src_lo   VSS     VSS  rppd w=1u l=115u                     ; matches XRLOADD
XCCOMP    LA       VSS     cap_cmim w=49.5u l=49.5u                  ; 3.6 pF, crossing below the F pole with a 20 pF mixer

* ------------------------------------------------------------
* Common-gate device
* ------------------------------------------------------------
XMCG      drain_cg LB      F     F     sg13_hv_pmos w=160u l=0.5u ng=8 ; weak inversion for gm and drain room

* ------------------------------------------------------------
* NMOS mirror, cascode gates shifted above the input
* ------------------------------------------------------------
XMCASND   drain_cg ncasc   mid_md VSS  sg13_hv_nmos w=40u l=0.5u ng=4  ; 20 um2, light drain on the mirror input
XMMIRD    mid_md   drain_cg src_md VSS sg13_hv_nmos w=40u l=1u ng=4    ; 40 um2 for a light input node, degeneration holds the match
XRMIRD    src_md   VSS     VSS  rppd w=8u l=217u                       ; 7 kohm, 0.32 V at Ib 45 uA, so the pole follows R and tracks the lead

XMCASNZ   Z        ncasc   mid_mz VSS  sg13_hv_nmos w=40u l=0.5u ng=4   ; matches XMCASND
XMMIRZ    mid_mz   drain_cg src_mz VSS sg13_hv_nmos w=40u l=1u ng=4    ; matches XMMIRD
XRMIRZ    src_mz   VSS     VSS  rppd w=8u l=217.28u                 ; 0.13 % above XRMIRD, nominal output +0.1 uA

XMCASNZC  ZC       ncasc   mid_mzc VSS sg13_hv_nmos w=40u l=0.5u ng=4   ; matches XMCASND
XMMIRZC   mid_mzc  drain_cg src_mzc VSS sg13_hv_nmos w=40u l=1u ng=4   ; matches XMMIRD
XRMIRZC   src_mzc  VSS     VSS  rppd w=8u l=217u                    ; matches XRMIRD

* XRMIRZ sets the nominal output about 0.1 uA high, because mismatch moves the
* mean of the output about 0.1 uA low (200 block samples at tt, seeds 101 to 300).

* cascode gate shift
* The cascode gates sit one I_IBC*R above a replica of the mirror input, which
* runs the shift current at the mirror's current density. Hanging the gates on
* the input itself loaded it with their wire and gates below 7 MHz, which cost
* about 0.6 ns of follower delay, so the replica keeps them off the signal node.
XRSHIFTN  VDD      src_s   VSS  rppd w=1u l=77u                      ; unit resistor
XMSHIFTN  mid_s    pgate   src_s VDD   sg13_hv_pmos w=12u l=2.25u ng=1 ; one unit, I_IBC
XMSHIFTNC ncasc    IBC     mid_s mid_s sg13_hv_pmos w=6u l=1u ng=1     ; unit cascode
XRCASC    ncasc    rep_d   VSS  rppd w=0.5u l=117u                     ; 0.46 V at 7.5 uA, between both headroom limits
XMREP     rep_d    rep_d   rep_s VSS  sg13_hv_nmos w=6.67u l=1u ng=1   ; one sixth of XMMIRD at one sixth of its current
XRREP     rep_s    VSS     VSS  rppd w=1u l=162.75u                    ; six times XRMIRD, equal drop

* output lead
* The caps bypass only the output degeneration, so their zero cancels the
* mirror input pole. They leave the DC ratio and its matching untouched.
XCLEADZ   src_mz   VSS     cap_cmim w=20.5u l=20.5u                  ; 0.63 pF, zero on the input pole at 45 uA, 0.8 dB peak at cold
XCLEADZC  src_mzc  VSS     cap_cmim w=20.5u l=20.5u                  ; matches XCLEADZ

* ------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------
* each net as extracted from the drawn Q = 1.31 section, rounded to 5 fF
XCWSD     src_d    VSS  cparasitic c=75f             ; wire
XCWMD     mid_d    VSS  cparasitic c=60f             ; wire
XCWPG     pgate    VSS  cparasitic c=225f            ; wire
XCWSF     src_f    VSS  cparasitic c=140f            ; wire
XCWMF     mid_f    VSS  cparasitic c=100f            ; wire
XCWSZ     src_z    VSS  cparasitic c=175f            ; wire
XCWMZ     mid_z    VSS  cparasitic c=115f            ; wire
XCWSZC    src_zc   VSS  cparasitic c=170f            ; wire
XCWMZC    mid_zc   VSS  cparasitic c=120f            ; wire
XCWST     src_t    VSS  cparasitic c=100f            ; wire
XCWTL     tail     VSS  cparasitic c=145f            ; wire
XCWLE     load_ea  VSS  cparasitic c=135f            ; wire
XCWSLD    src_ld   VSS  cparasitic c=85f             ; wire
XCWSLO    src_lo   VSS  cparasitic c=95f             ; wire
XCWDC     drain_cg VSS  cparasitic c=205f            ; wire
XCWMMD    mid_md   VSS  cparasitic c=115f            ; wire
XCWSMD    src_md   VSS  cparasitic c=115f            ; wire
XCWMMZ    mid_mz   VSS  cparasitic c=120f            ; wire
XCWSMZ    src_mz   VSS  cparasitic c=180f            ; wire
XCWMMZC   mid_mzc  VSS  cparasitic c=115f            ; wire
XCWSMZC   src_mzc  VSS  cparasitic c=175f            ; wire
XCWSS     src_s    VSS  cparasitic c=95f             ; wire
XCWMS     mid_s    VSS  cparasitic c=70f             ; wire
XCWNC     ncasc    VSS  cparasitic c=140f            ; wire
.ends cf
