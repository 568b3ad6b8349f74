# lsup_x1 flipped under inv_lv_x1, so that the lower edge of lsup_x1 meets the
# lower edge of inv_lv_x1, the stacking that the lvtn fault of lsup_x1 is
# checked on
[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [16]

[[row]]
cells = ["inv_lv_x1 N"]
