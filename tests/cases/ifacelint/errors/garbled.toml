# A row table that is never closed
[[row]
cells = ["tap_dw", "inv_lv_x1", "tap_dw"]
