[[row]]
cells = ["tap_dw", "sky130_fd_sc_hd__inv_1", "inv_lv_x1", "sky130_fd_sc_hd__nand2_1", "tap_dw"]

[[row]]
cells = ["tap_dw", "sky130_fd_sc_hd__inv_1", 10, "sky130_fd_sc_hd__nand2_1", "tap_dw"]
