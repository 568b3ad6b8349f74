# Every cell read from the GDS of tap_dw
[[library]]
name = "dual"
own = true
gds = "build/gds/tap_dw.gds"
lef = "lef/{cell}.lef"

[[row]]
cells = ["tap_dw", "inv_lv_x1", "tap_dw"]
