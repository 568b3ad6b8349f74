# Only the kit's library, and a cell of a kit that no library holds
[[library]]
name = "sky130_fd_sc_hd"
own = false
prefix = "sky130_fd_sc_hd__"
gds = "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
lef = "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

[[row]]
cells = ["sky130_fd_sc_hd__inv_1", "nokit__inv_1"]
