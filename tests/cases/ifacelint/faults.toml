# inv_lv_x1 between taps and a kit inverter, the row that the layout faults of
# inv_lv_x1 are checked on
[[row]]
cells = ["tap_dw", "inv_lv_x1", "sky130_fd_sc_hd__inv_1", "tap_dw"]

[[row]]
cells = ["tap_dw", 10, "sky130_fd_sc_hd__inv_1", "tap_dw"]
