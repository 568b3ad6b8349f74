[[row]]
cells = ["tap_dw", "inv_lv_x1 XX", "tap_dw"]
