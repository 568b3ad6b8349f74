# tech_lef misspelt
techlef = "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

[[row]]
cells = ["tap_dw", "inv_lv_x1", "tap_dw"]
