[[library]]
name = "dual"
own = true
gds = "build/nogds/{cell}.gds"
lef = "lef/{cell}.lef"

[[row]]
cells = ["tap_dw", "inv_lv_x1", "tap_dw"]
