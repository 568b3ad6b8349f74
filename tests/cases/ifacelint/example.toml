# Two double-height cells of ours beside a kit inverter, between taps. The
# upper row leaves the 26 sites of inv_lv_x1 and lsup_x1 empty.
[[row]]
cells = ["tap_dw", "sky130_fd_sc_hd__inv_1", "inv_lv_x1", "lsup_x1 FN", "tap_dw"]

[[row]]
cells = ["tap_dw", "sky130_fd_sc_hd__inv_1", 26, "tap_dw"]
