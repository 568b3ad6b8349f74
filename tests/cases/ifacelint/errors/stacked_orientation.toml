# inv_lv_x1 under lsup_x1, with the row between them left to the upper half of inv_lv_x1
[[row]]
cells = ["inv_lv_x1"]

[[row]]
cells = [10]

[[row]]
cells = ["lsup_x1 XF"]
