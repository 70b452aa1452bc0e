* ============================================================
* tune_sense.spice : steering, sense resistor, VL follower, detector
* ============================================================
.subckt tune_sense IOUT_I IOUT_Q OUT_I OUT_Q STEER EN AZ CLR IBIAS VREF VL DEC VDD VSS
XCORE  IOUT_I IOUT_Q OUT_I OUT_Q STEER EN AZ CLR IBIAS VL DEC VDD VSS tune_sense_core
XFOL   VREF VL VL IBIAS EN VDD VSS tune_sense_follower
.ends tune_sense
