# aon_bridge

Made by `python3 block/report.py` at commit 1231025, from the flow run of `make block` in build/block (81 s on 8 cores).

## Cells

| Cell | Count | Area (um2) |
|---|---|---|
| inv_lv_x1 | 2 | 50.05 |
| isolo_x1 | 1 | 27.53 |
| lsup_x1 | 1 | 40.04 |
| tap_dw | 40 | 50.05 |
| sky130_fd_sc_hd__clkbuf_4 | 3 | 22.52 |
| sky130_fd_sc_hd__decap_12 | 42 | 630.60 |
| sky130_fd_sc_hd__decap_3 | 7 | 26.28 |
| sky130_fd_sc_hd__decap_4 | 6 | 30.03 |
| sky130_fd_sc_hd__decap_6 | 7 | 52.55 |
| sky130_fd_sc_hd__decap_8 | 5 | 50.05 |
| sky130_fd_sc_hd__dfrtp_1 | 8 | 200.19 |
| sky130_fd_sc_hd__fill_1 | 20 | 25.02 |
| sky130_fd_sc_hd__fill_2 | 3 | 7.51 |
| sky130_fd_sc_hd__ha_1 | 2 | 25.02 |
| sky130_fd_sc_hd__mux2_2 | 1 | 11.26 |
| sky130_fd_sc_hd__mux2_4 | 2 | 30.03 |
| sky130_fd_sc_hd__nand3b_1 | 1 | 7.51 |
| sky130_fd_sc_hd__nor2b_4 | 1 | 13.76 |
| sky130_fd_sc_hd__xnor2_1 | 1 | 8.76 |
| sky130_fd_sc_hd__xor2_1 | 1 | 8.76 |

The core is 37.26 um by 35.36 um. Cells other than fill and decap take 37.6% of it.

## VDDL

The met2 wire runs over the VDDL bars of a row pair and the met4 strap from the die's bottom edge, where the VDDL pin is, up to the highest wire.

| Layer | At (um) | From (um) | To (um) | Length (um) |
|---|---|---|---|---|
| met2 | y = 8.890 | x = 4.600 | x = 26.220 | 21.620 |
| met4 | x = 6.900 | y = 0.000 | y = 9.190 | 9.190 |

## Timing

| Corner | Libraries | Temperature | Worst setup slack (ns) | Worst hold slack (ns) |
|---|---|---|---|---|
| tt | sky130_fd_sc_hd__tt_025C_1v80, dual_tt_025C_1v80_0v50 | 25 C for both | 15.016 | 0.097 |
| ss | sky130_fd_sc_hd__ss_100C_1v60, dual_ss_025C_1v62_0v50 | 100 C for the kit's cells, 25 C for ours | 14.316 | 0.459 |

| Corner | Through | From | Edge | Cell delay (ns) | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|---|---|
| tt | lsup_x1 (u_event_up/X) | event_in (input port) | fall | 153.290 | 334.617 | 1665.111 |
| tt | isolo_x1 (u_cmd_iso/X) | iso_sleep (input port) | fall | 247.244 | 296.427 | 1703.573 |
| ss | lsup_x1 (u_event_up/X) | event_in (input port) | rise | 393.093 | 1166.990 | 832.957 |
| ss | isolo_x1 (u_cmd_iso/X) | iso_sleep (input port) | fall | 854.397 | 1012.937 | 987.063 |
