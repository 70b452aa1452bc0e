* =============================================================================
* bias_dac.spice : 5-bit OTA tail DAC and follower bias sinks
* =============================================================================
.subckt bias_dac IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 IT1 IT2 IT3 IT4 IC1 IC2 IC3 IC4 VDD VSS

* -----------------------------------------------------------------------------
* NMOS reference
* -----------------------------------------------------------------------------
* The NMOS unit (W/L 2/20 under a 1/1 cascode) carries IBIAS/28 = 0.357 uA, so
* every NMOS ratio below is a finger count. The unit was 1/10; the same W/L at four
* times the area halves its share of the f-3dB spread. The reference is a plain stacked
* diode on purpose: with the cascode gate on a resistor the pin drove only
* gates, and ngspice found a false operating point far below VSS.
XMNC0 IBIAS  IBIAS  VBN  VSS sg13_hv_nmos w=28u l=1u  ng=28    ; cascode gate level, 28 units
XMNR0 VBN    VBN    VSS  VSS sg13_hv_nmos w=56u l=20u ng=28    ; 10 uA, 28 units, long L for matching

* -----------------------------------------------------------------------------
* DAC, fixed part
* -----------------------------------------------------------------------------
.param fixed = 27                                              ; units always on, reach of 1.73 over the code at a step below 3 %
XMNF  NF     VBN    VSS  VSS sg13_hv_nmos w={2u*fixed} l=20u ng={fixed}   ; fixed units, code step below 3 %
XMCF  VCP    IBIAS  NF   VSS sg13_hv_nmos w={fixed*1u} l=1u ng={fixed}  ; cascode, fixed units

* -----------------------------------------------------------------------------
* DAC, switched bits
* -----------------------------------------------------------------------------
* Each switch sits above its cascode, so its drop never reaches the mirror.
XMN0  NB0    VBN    VSS  VSS sg13_hv_nmos w=2u  l=20u ng=1     ; bit 0, 1 unit
XMC0  ND0    IBIAS  NB0  VSS sg13_hv_nmos w=1u  l=1u  ng=1     ; cascode, 1 unit
XMS0  VCP    CODE0  ND0  VSS sg13_hv_nmos w=1u  l=0.5u ng=1    ; switch, 1 unit

XMN1  NB1    VBN    VSS  VSS sg13_hv_nmos w=4u  l=20u ng=2     ; bit 1, 2 units
XMC1  ND1    IBIAS  NB1  VSS sg13_hv_nmos w=2u  l=1u  ng=2     ; cascode, 2 units
XMS1  VCP    CODE1  ND1  VSS sg13_hv_nmos w=2u  l=0.5u ng=2    ; switch, 2 units

XMN2  NB2    VBN    VSS  VSS sg13_hv_nmos w=8u  l=20u ng=4     ; bit 2, 4 units
XMC2  ND2    IBIAS  NB2  VSS sg13_hv_nmos w=4u  l=1u  ng=4     ; cascode, 4 units
XMS2  VCP    CODE2  ND2  VSS sg13_hv_nmos w=4u  l=0.5u ng=4    ; switch, 4 units

XMN3  NB3    VBN    VSS  VSS sg13_hv_nmos w=16u  l=20u ng=8     ; bit 3, 8 units
XMC3  ND3    IBIAS  NB3  VSS sg13_hv_nmos w=8u  l=1u  ng=8     ; cascode, 8 units
XMS3  VCP    CODE3  ND3  VSS sg13_hv_nmos w=8u  l=0.5u ng=8    ; switch, 8 units

XMN4  NB4    VBN    VSS  VSS sg13_hv_nmos w=32u l=20u ng=16    ; bit 4, 16 units
XMC4  ND4    IBIAS  NB4  VSS sg13_hv_nmos w=16u l=1u  ng=16    ; cascode, 16 units
XMS4  VCP    CODE4  ND4  VSS sg13_hv_nmos w=16u l=0.5u ng=16   ; switch, 16 units

* -----------------------------------------------------------------------------
* PMOS diode leg
* -----------------------------------------------------------------------------
* The DAC sum feeds a 7-unit PMOS diode and every IT output is 16 units, which
* sets I_IT = 16/7 x (fixed + code) x 0.357 uA, 31.8 uA at code 12. The resistor
* drop biases the cascode gates and tracks the code.
XRP   VBP    VCP    VSS  rppd w=0.5u l=40u                     ; 21 kohm, 0.20 to 0.43 V over the codes, leaves XMPC0 its drain room
XMPC0 VBP    VCP    NP0  NP0 sg13_hv_pmos w=56u l=1u  ng=7     ; cascode, own well against body effect
XMPR0 NP0    VBP    VDD  VDD sg13_hv_pmos w=112u l=4u ng=7     ; 7 units of 9.6 to 20.7 uA, unit W/L 16/4 for match

* -----------------------------------------------------------------------------
* IT outputs
* -----------------------------------------------------------------------------
XMP1  NP1    VBP    VDD  VDD sg13_hv_pmos w=256u l=4u ng=16    ; IT1, 16 units, 1024 um2 for the IT ratio
XMQ1  IT1    VCP    NP1  NP1 sg13_hv_pmos w=128u l=1u ng=16    ; cascode, 16 units
XMP2  NP2    VBP    VDD  VDD sg13_hv_pmos w=256u l=4u ng=16    ; IT2, 16 units
XMQ2  IT2    VCP    NP2  NP2 sg13_hv_pmos w=128u l=1u ng=16    ; cascode, 16 units
XMP3  NP3    VBP    VDD  VDD sg13_hv_pmos w=256u l=4u ng=16    ; IT3, 16 units
XMQ3  IT3    VCP    NP3  NP3 sg13_hv_pmos w=128u l=1u ng=16    ; cascode, 16 units
XMP4  NP4    VBP    VDD  VDD sg13_hv_pmos w=256u l=4u ng=16    ; IT4, 16 units
XMQ4  IT4    VCP    NP4  NP4 sg13_hv_pmos w=128u l=1u ng=16    ; cascode, 16 units

* -----------------------------------------------------------------------------
* IC sinks
* -----------------------------------------------------------------------------
XMK1  NK1    VBN    VSS  VSS sg13_hv_nmos w=42u l=20u ng=21    ; IC1 7.5 uA, 21 units, input follower at 45 uA
XML1  IC1    IBIAS  NK1  VSS sg13_hv_nmos w=21u l=1u  ng=21    ; cascode, 21 units
XMK2  NK2    VBN    VSS  VSS sg13_hv_nmos w=42u l=20u ng=21    ; IC2 7.5 uA, 21 units
XML2  IC2    IBIAS  NK2  VSS sg13_hv_nmos w=21u l=1u  ng=21    ; cascode, 21 units
XMK3  NK3    VBN    VSS  VSS sg13_hv_nmos w=28u l=20u ng=14    ; IC3 5 uA, 14 units
XML3  IC3    IBIAS  NK3  VSS sg13_hv_nmos w=14u l=1u  ng=14    ; cascode, 14 units
XMK4  NK4    VBN    VSS  VSS sg13_hv_nmos w=28u l=20u ng=14    ; IC4 5 uA, 14 units
XML4  IC4    IBIAS  NK4  VSS sg13_hv_nmos w=14u l=1u  ng=14    ; cascode, 14 units

.ends bias_dac
