# Written by tests/cases/ifacelint/stacked.py. Left, every ordered pair of our
# double-height cells in every orientation, stacked one above the other; right,
# each of them in each orientation under and over rows of sky130_fd_sc_hd cells.

[[row]]
cells = ["inv_lv_x1 N", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__fill_2"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__fill_2"]

[[row]]
cells = ["inv_lv_x1 N", 10, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__diode_2"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__diode_2"]

[[row]]
cells = ["inv_lv_x1 FS", 10, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 N"]

[[row]]
cells = [20]
