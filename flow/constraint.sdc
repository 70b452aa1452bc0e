# =============================================================================
# constraint.sdc : CLKREF and port timing of tune_sar
# =============================================================================
current_design tune_sar

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
set clk_period 62.5
create_clock -name clkref -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clkref]
set_clock_uncertainty -hold 0.05 [get_clocks clkref]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Inputs come from lvl_down or from the receiver's logic, outputs go to lvl_up
# inputs a short wire away. READY, TUNE and DEC are asynchronous and land on
# the first stage of a synchroniser, so their budget only bounds the wire.
set inputs  [list [get_ports RESETN] [get_ports READY] [get_ports TUNE] [get_ports DEC]]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay  [expr {0.2 * $clk_period}] -clock clkref $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clkref $outputs
