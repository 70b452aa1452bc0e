* ============================================================
* tune_sar.spice : tuning loop logic through d_cosim on VDDD
* ============================================================
.subckt tune_sar CLK RESETN READY TUNE DEC CODE0 CODE1 CODE2 CODE3 CODE4
+ TP KREF EN STEER AZ CLR BUSY LOAD DONE VDDD VSS

* ------------------------------------------------------------
* Inputs, sliced at half of VDDD
* ------------------------------------------------------------
* The bridge reads the corner's vddd parameter, not the VDDD pin: with VDDD
* absent RESETN from the same domain is low, so the logic sits in reset.
AIN       [CLK RESETN READY TUNE DEC] [clk_d resetn_d ready_d tune_d dec_d] tune_sar_in
.model tune_sar_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p

XCWCK     CLK      VSS  cparasitic c=10f                      ; wire, CLKREF
XCWRN     RESETN   VSS  cparasitic c=5f                       ; wire
XCWRD     READY    VSS  cparasitic c=5f                       ; wire, from lvl_down
XCWTU     TUNE     VSS  cparasitic c=5f                       ; wire
XCWDE     DEC      VSS  cparasitic c=5f                       ; wire, from lvl_down

* ------------------------------------------------------------
* Logic
* ------------------------------------------------------------
* One input and one output vector in the module's port order, CODE most
* significant bit first. The vvp image tune_sar is compiled into the run
* folder by the bench (iverilog -g2012 -o tune_sar rtl/tune_sar.sv).
ALOGIC    [clk_d resetn_d ready_d tune_d dec_d]
+         [code4_d code3_d code2_d code1_d code0_d tp_d kref_d en_d steer_d az_d clr_d busy_d load_d done_d]
+         tune_sar_logic
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["tune_sar"]

* ------------------------------------------------------------
* Outputs, real edges into kit buffers on VDDD
* ------------------------------------------------------------
* sg13g2_buf_1 comes from the kit's standard-cell netlist on its LV models,
* both loaded ahead of this file.
AOUT      [code4_d code3_d code2_d code1_d code0_d tp_d kref_d en_d steer_d az_d clr_d busy_d load_d done_d]
+         [code4_a code3_a code2_a code1_a code0_a tp_a kref_a en_a steer_a az_a clr_a busy_a load_a done_a]
+         tune_sar_out
.model tune_sar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

XBCODE4   CODE4    code4_a  VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBCODE3   CODE3    code3_a  VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBCODE2   CODE2    code2_a  VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBCODE1   CODE1    code1_a  VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBCODE0   CODE0    code0_a  VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBTP      TP       tp_a     VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBKREF    KREF     kref_a   VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBEN      EN       en_a     VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBSTEER   STEER    steer_a  VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBAZ      AZ       az_a     VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBCLR     CLR      clr_a    VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBBUSY    BUSY     busy_a   VDDD VSS sg13g2_buf_1             ; lvl_up and the BUSY pin
XBLOAD    LOAD     load_a   VDDD VSS sg13g2_buf_1             ; drives one lvl_up
XBDONE    DONE     done_a   VDDD VSS sg13g2_buf_1             ; the DONE pin

XCWC4     CODE4    VSS  cparasitic c=20f                      ; wire to lvl_up
XCWC3     CODE3    VSS  cparasitic c=20f                      ; wire to lvl_up
XCWC2     CODE2    VSS  cparasitic c=20f                      ; wire to lvl_up
XCWC1     CODE1    VSS  cparasitic c=20f                      ; wire to lvl_up
XCWC0     CODE0    VSS  cparasitic c=20f                      ; wire to lvl_up
XCWTP     TP       VSS  cparasitic c=20f                      ; wire to lvl_up
XCWKR     KREF     VSS  cparasitic c=20f                      ; wire to lvl_up
XCWEN     EN       VSS  cparasitic c=20f                      ; wire to lvl_up
XCWST     STEER    VSS  cparasitic c=20f                      ; wire to lvl_up
XCWAZ     AZ       VSS  cparasitic c=20f                      ; wire to lvl_up
XCWCL     CLR      VSS  cparasitic c=20f                      ; wire to lvl_up
XCWBU     BUSY     VSS  cparasitic c=30f                      ; wire to lvl_up and pin
XCWLO     LOAD     VSS  cparasitic c=20f                      ; wire to lvl_up
XCWDO     DONE     VSS  cparasitic c=30f                      ; wire to the pin

.ends tune_sar
