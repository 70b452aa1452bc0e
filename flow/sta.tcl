# =============================================================================
# sta.tcl : worst setup and hold slack of the routed tune_sar
# =============================================================================
foreach name {LIBERTY NETLIST SPEF SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts "sta: $name missing"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design tune_sar
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# 5 % on every cell and net delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# recovery and removal on the reset flops count as setup and hold
set sta_recovery_removal_checks_enabled 1

report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
exit 0
