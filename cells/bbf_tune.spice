* ============================================================
* bbf_tune.spice : on-chip f0 tuning loop, top level
* ============================================================
.subckt bbf_tune CLKREF RESETN TUNE DONE TUNED BUSY AUTO CODE_IN0 CODE_IN1 CODE_IN2
+ CODE_IN3 CODE_IN4 TCODE0 TCODE1 TCODE2 TCODE3 TCODE4 IIN_I IOUT_I IOUT_Q OUT_I OUT_Q
+ IBIAS VREF VDD VDDD VSS

* ------------------------------------------------------------
* Logic on VDDD
* ------------------------------------------------------------
XSAR   CLKREF RESETN READYD TUNE DECD CODED0 CODED1 CODED2 CODED3 CODED4 TPD KREFD END
+      STEERD AZD CLRD BUSYD LOADD DONE VDDD VSS tune_sar

* ------------------------------------------------------------
* Into VDD
* ------------------------------------------------------------
XU0    CODED0 D0    VDDD VDD VSS lvl_up
XU1    CODED1 D1    VDDD VDD VSS lvl_up
XU2    CODED2 D2    VDDD VDD VSS lvl_up
XU3    CODED3 D3    VDDD VDD VSS lvl_up
XU4    CODED4 D4    VDDD VDD VSS lvl_up
XUTP   TPD    TP    VDDD VDD VSS lvl_up
XUKR   KREFD  KREF  VDDD VDD VSS lvl_up
XUEN   END    EN    VDDD VDD VSS lvl_up
XUST   STEERD STEER VDDD VDD VSS lvl_up
XUAZ   AZD    AZ    VDDD VDD VSS lvl_up
XUCL   CLRD   CLR   VDDD VDD VSS lvl_up
XUBS   BUSYD  BUSY  VDDD VDD VSS lvl_up
XULD   LOADD  LOAD  VDDD VDD VSS lvl_up

* ------------------------------------------------------------
* Back to VDDD
* ------------------------------------------------------------
XDDC   DEC    DECD   VDDD VDD VSS lvl_down
XDRD   READY  READYD VDDD VDD VSS lvl_down

* ------------------------------------------------------------
* Analog cells on VDD
* ------------------------------------------------------------
XPOR   IBIAS READY PORN VDD VSS tune_por
XINJ   IIN_I TP KREF EN IBIAS VD VDD VSS tune_inj
XFOLD  VREF VD VD IBIAS EN VDD VSS tune_sense_follower    ; dump node, off the sensed VL
XSNS   IOUT_I IOUT_Q OUT_I OUT_Q STEER EN AZ CLR IBIAS VREF VL DEC VDD VSS tune_sense
XHLD   LOAD D0 D1 D2 D3 D4 AUTO CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 BUSY PORN
+      TCODE0 TCODE1 TCODE2 TCODE3 TCODE4 TUNED VDD VSS tune_hold

.ends bbf_tune
