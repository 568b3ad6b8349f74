# sky130_fd_sc_hd cells only, each between taps, in N and FS rows and flipped
[[row]]
cells = ["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
         "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fa_1",
         "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__tapvpwrvgnd_1",
         "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]

[[row]]
cells = ["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1 S", "sky130_fd_sc_hd__nand2_1 S",
         "sky130_fd_sc_hd__dfxtp_1 S", "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fa_1 S",
         "sky130_fd_sc_hd__mux2_1 S", "sky130_fd_sc_hd__tapvpwrvgnd_1", 14,
         "sky130_fd_sc_hd__tapvpwrvgnd_1"]
