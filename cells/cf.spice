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
XMCASND   drain_cg ncasc   mid_md VSS  sg13_hv_nmos w=60u l=0.5u ng=4  ; 30 um2, gate on the buffered node, low Vdsat for the bottom device
XMMIRD    mid_md   drain_cg src_md VSS sg13_hv_nmos w=100u l=1u ng=4   ; 100 um2 for match, low Vgs leaves drain room for XMCG
XRMIRD    src_md   VSS     VSS  rppd w=8u l=117.8u                     ; 3.8 kohm, 0.25 V at 65 uA, the most XMCG can give up

XMCASNZ   Z        ncasc   mid_mz VSS  sg13_hv_nmos w=60u l=0.5u ng=4  ; matches XMCASND
XMMIRZ    mid_mz   drain_cg src_mz VSS sg13_hv_nmos w=100u l=1u ng=4   ; matches XMMIRD
XRMIRZ    src_mz   VSS     VSS  rppd w=8u l=117.95u                    ; 0.13 % above XRMIRD, nominal output +0.1 uA

XMCASNZC  ZC       ncasc   mid_mzc VSS sg13_hv_nmos w=60u l=0.5u ng=4  ; matches XMCASND
XMMIRZC   mid_mzc  drain_cg src_mzc VSS sg13_hv_nmos w=100u l=1u ng=4  ; matches XMMIRD
XRMIRZC   src_mzc  VSS     VSS  rppd w=8u l=117.8u                     ; matches XRMIRD

* XRMIRZ sets the nominal output about 0.1 uA high, because mismatch moves the
* mean of the output about 0.1 uA low (200 block samples at tt, seeds 101 to 300).

* cascode gate shift
* The cascode gates follow the mirror input through a PMOS source follower, so
* both mirror devices keep their drain room over the full signal swing. A fixed
* gate lost up to 0.2 V there, and gates hung on the input through a resistor
* loaded it with their wire below 7 MHz, which cost about 0.6 ns of delay.
* XRCASC drops part of the follower's Vsg, so the gates sit about 0.45 V above
* the input at both bias currents.
XRSHIFTN  VDD      src_s   VSS  rppd w=1u l=77u                      ; unit resistor
XMSHIFTN  mid_s    pgate   src_s VDD   sg13_hv_pmos w=12u l=2.25u ng=1 ; one unit, I_IBC
XMSHIFTNC rep_d    IBC     mid_s mid_s sg13_hv_pmos w=6u l=1u ng=1     ; unit cascode
XMREP     rep_d    rep_d   rep_s VSS  sg13_hv_nmos w=6u l=1u ng=1      ; sink reference
XRREP     rep_s    VSS     VSS  rppd w=1u l=80u                      ; 0.15 V at 7.5 uA

XRSHIFTB  VDD      src_b   VSS  rppd w=1u l=77u                      ; unit resistor
XMSHIFTB  mid_b    pgate   src_b VDD   sg13_hv_pmos w=12u l=2.25u ng=1 ; one unit, follower bias
XMSHIFTBC sbuf     IBC     mid_b mid_b sg13_hv_pmos w=6u l=1u ng=1     ; unit cascode
XMBUFP    sbuf     drain_cg VSS sbuf   sg13_hv_pmos w=40u l=0.5u ng=1  ; wide for a low Vsg, 20 um2 bootstrapped on drain_cg
XRCASC    sbuf     ncasc   VSS  rppd w=0.5u l=95u                    ; 0.19 V at 3.75 uA
XMSINK    ncasc    rep_d   src_k VSS  sg13_hv_nmos w=3u l=1u ng=1      ; half of XMREP, I_IBC/2 through XRCASC
XRSINK    src_k    VSS     VSS  rppd w=1u l=160u                     ; twice XRREP

* output lead
* The caps bypass only the output degeneration, so their zero cancels the
* mirror input pole. They leave the DC ratio and its matching untouched.
XCLEADZ   src_mz   VSS     cap_cmim w=27.2u l=27.2u                  ; 1.1 pF, zero on the input pole at 45 uA, 0.9 dB peak at cold
XCLEADZC  src_mzc  VSS     cap_cmim w=27.2u l=27.2u                  ; matches XCLEADZ

* ------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------
* each net as extracted from the drawn Q = 1.31 section, rounded to 5 fF
XCWSD     src_d    VSS  cparasitic c=105f            ; wire
XCWMD     mid_d    VSS  cparasitic c=85f             ; wire
XCWPG     pgate    VSS  cparasitic c=240f            ; wire
XCWSF     src_f    VSS  cparasitic c=155f            ; wire
XCWMF     mid_f    VSS  cparasitic c=115f            ; wire
XCWSZ     src_z    VSS  cparasitic c=175f            ; wire
XCWMZ     mid_z    VSS  cparasitic c=125f            ; wire
XCWSZC    src_zc   VSS  cparasitic c=170f            ; wire
XCWMZC    mid_zc   VSS  cparasitic c=125f            ; wire
XCWST     src_t    VSS  cparasitic c=110f            ; wire
XCWTL     tail     VSS  cparasitic c=170f            ; wire
XCWLE     load_ea  VSS  cparasitic c=165f            ; wire
XCWSLD    src_ld   VSS  cparasitic c=95f             ; wire
XCWSLO    src_lo   VSS  cparasitic c=105f            ; wire
XCWDC     drain_cg VSS  cparasitic c=230f            ; wire
XCWMMD    mid_md   VSS  cparasitic c=140f            ; wire
XCWSMD    src_md   VSS  cparasitic c=130f            ; wire
XCWMMZ    mid_mz   VSS  cparasitic c=140f            ; wire
XCWSMZ    src_mz   VSS  cparasitic c=205f            ; wire
XCWMMZC   mid_mzc  VSS  cparasitic c=135f            ; wire
XCWSMZC   src_mzc  VSS  cparasitic c=200f            ; wire
XCWSS     src_s    VSS  cparasitic c=110f            ; wire
XCWMS     mid_s    VSS  cparasitic c=85f             ; wire
XCWNC     ncasc    VSS  cparasitic c=150f            ; wire
XCWRD     rep_d    VSS  cparasitic c=110f            ; wire
XCWRS     rep_s    VSS  cparasitic c=65f             ; wire
XCWSB     src_b    VSS  cparasitic c=85f             ; wire
XCWMB     mid_b    VSS  cparasitic c=65f             ; wire
XCWBUF    sbuf     VSS  cparasitic c=110f            ; wire
XCWSK     src_k    VSS  cparasitic c=60f             ; wire
.ends cf
