# CORNER LIBRARIES
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(RESULTS)
switch $::env(CORNER) {
    tt {
        read_liberty $kit/sky130_fd_sc_hd__tt_025C_1v80.lib
        read_liberty lib/dual_tt_025C_1v80_0v50.lib
    }
    ss {
        read_liberty $kit/sky130_fd_sc_hd__ss_100C_1v60.lib
        read_liberty lib/dual_ss_025C_1v62_0v50.lib
    }
    default {
        error "unknown corner $::env(CORNER)"
    }
}

# ROUTED NETLIST
read_verilog $results/6_final.v
link_design aon_bridge
read_spef $results/6_final.spef
read_sdc block/constraint.sdc
set_propagated_clock [all_clocks]

# REPORTS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -digits 3
report_checks -through [get_pins u_event_up/X] -path_delay max -fields {capacitance slew} -digits 4
report_checks -through [get_pins u_cmd_iso/X] -path_delay max -fields {capacitance slew} -digits 4
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_check_types -max_slew -max_capacitance -violators
