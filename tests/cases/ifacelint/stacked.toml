# Written by tests/cases/ifacelint/stacked.py. Left, every ordered pair of our
# double-height cells in every orientation, stacked one above the other; in the
# middle, each of them in each orientation under and over rows of
# sky130_fd_sc_hd cells; right, the pairs of the left column again at offsets.

[[row]]
cells = ["inv_lv_x1 N", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", 10, "inv_lv_x1 N"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "inv_lv_x1 N", 15, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__fill_2", 20, "inv_lv_x1 FS"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "inv_lv_x1 FS", 14, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1", 19, "inv_lv_x1 FN"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__fill_2"]

[[row]]
cells = ["inv_lv_x1 N", 10, "inv_lv_x1 FN", 13, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", 18, "inv_lv_x1 S"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "inv_lv_x1 S", 12, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__fill_1", 11, "lsup_x1 N"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "lsup_x1 N", 5, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1", 10, "lsup_x1 FS"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "lsup_x1 FS", 4, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1", 9, "lsup_x1 FN"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "lsup_x1 FN", 14, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__fill_1", 8, "lsup_x1 S"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "lsup_x1 S", 13, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__fill_1", 12, "isolo_x1 N"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__fill_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "isolo_x1 N", 17, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1", 11, "isolo_x1 FS"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "isolo_x1 FS", 16, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__diode_2", 10, "isolo_x1 FN"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_1"]

[[row]]
cells = ["inv_lv_x1 N", 10, "isolo_x1 FN", 15, "inv_lv_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__einvp_1", 9, "isolo_x1 S"]

[[row]]
cells = [20, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__diode_2"]

[[row]]
cells = ["inv_lv_x1 FS", 10, "isolo_x1 S", 14, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__fill_1", 14, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 24, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, 29, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 23, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, 28, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 22, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, 27, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 21, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, 26, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 20, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, 25, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 30, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, 24, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 29, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, 23, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 28, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, 22, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 27, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FS", 10, 21, "inv_lv_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 26, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 20, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 25, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 30, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 24, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 29, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 23, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 28, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 22, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 27, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 21, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 26, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 20, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 25, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 30, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 24, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 29, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 23, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 FN", 10, 28, "inv_lv_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 22, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 27, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 21, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 26, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 20, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 25, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 30, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 24, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 29, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 23, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 28, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 22, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 27, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 21, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 26, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 20, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 S", 10, 25, "inv_lv_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 30, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 24, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 29, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 23, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 28, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 22, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 27, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 21, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 26, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 20, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 25, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 30, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 24, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 29, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 N", 4, 23, "lsup_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 28, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 22, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 27, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 21, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 26, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 20, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 25, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 30, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 24, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 29, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 23, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 28, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FS", 4, 22, "lsup_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 27, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 21, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 26, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 20, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 25, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 30, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 24, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 29, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 23, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 28, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 FN", 4, 22, "lsup_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 27, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 21, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 26, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 20, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 25, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 30, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 24, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 29, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["lsup_x1 S", 4, 23, "lsup_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 28, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 22, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 27, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 21, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 26, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 20, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 N", 9, 25, "isolo_x1 N"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 30, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 24, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 29, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 23, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FS", 9, 28, "isolo_x1 FS"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 22, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 27, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 FN", 9, 21, "isolo_x1 FN"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 26, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["isolo_x1 S", 9, 20, "isolo_x1 S"]

[[row]]
cells = [20]

[[row]]
cells = ["inv_lv_x1 N", 10, 25, "inv_lv_x1 N"]

[[row]]
cells = [20]
