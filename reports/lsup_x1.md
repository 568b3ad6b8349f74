# lsup_x1 beside the kit's level shifters

lsup_x1 is compared with sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 and sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 on one bench at tt, 25 C and VPWR = 1.8 V. An inv_lv_x1 on the same VDDL drives A, and X carries 10.00 fF. A rises at 1.000 us and falls 10.00 us later, and the cell must settle past 90% and 10% of VPWR within each window, as in the vddl_sweep bench. A cell that does not is marked "no shift" and given no delay or energy. Static power is the supply power of the cell alone over the last 1 us of each state, and energy per transition is the mean over both edges of the supply energy in each window less that static power, with the charge of the load included.

The static power of lsup_x1 is still falling at the end of each window, because its mirror turns off slowly. The lsup bench takes it from operating points instead, and signs off the settled figures.

This report was written by `python3 -m characterise.lsup_compare --report reports/lsup_x1.md` at commit 703b537.

| Cell | Netlist |
|---|---|
| lsup_x1 | extracted by `make extract` |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | extracted by `signoff extract signoff/cells.toml sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1` |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | extracted by Magic from the kit's .mag with the kit's magicrc |

Magic's netlist of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 holds an isolated n-well net with no device on it. Its 9 capacitors were dropped, because the floating net makes ngspice's matrix singular.

## At VDDL = 0.5 V

| Figure | lsup_x1 | lsbuf_lh_isowell_tap_1 | lsbuf_lh_isowell_4 |
|---|---|---|---|
| X at the end of the A-high window, of VPWR | 1.000 | 0.00000000117 | 0.00000000119 |
| X at the end of the A-low window, of VPWR | 0.000000270 | 0.00000000108 | 0.00000000114 |
| delay, A rising (ns) | 100.0 | no shift | no shift |
| delay, A falling (ns) | 142.6 | no shift | no shift |
| static power, A high (nW) | 0.6152 | 317.9 | 317.9 |
| static power, A low (nW) | 2.358 | 0.006316 | 0.01452 |
| energy per transition (fJ) | 364.1 | no shift | no shift |
| area (um2) | 40.04 | 35.03 | 40.04 |

## At VDDL = 0.8275 V

This is the lowest VDDL at which both kit cells still shift, the larger of the two values below, each found by a bisection of 9 steps between 0.5 and 1.8 V with both ends simulated first.

| Cell | Lowest VDDL at tt (V) |
|---|---|
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 0.8275 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0.8275 |

| Figure | lsup_x1 | lsbuf_lh_isowell_tap_1 | lsbuf_lh_isowell_4 |
|---|---|---|---|
| X at the end of the A-high window, of VPWR | 1.000 | 1.000 | 1.00 |
| X at the end of the A-low window, of VPWR | -0.0000133 | 0.000151 | -0.000886 |
| delay, A rising (ns) | 2.474 | 9166 | 9234 |
| delay, A falling (ns) | 0.9048 | 8150 | 8146 |
| static power, A high (nW) | 0.3368 | 15852 | 22374 |
| static power, A low (nW) | 2.055 | 0.04165 | 0.1172 |
| energy per transition (fJ) | 85.50 | 787328 | 758018 |
| area (um2) | 40.04 | 35.03 | 40.04 |

## Lowest VDDL

| Corner | Lowest VDDL of lsup_x1 (V) | 8kT/q at 27 C (V) |
|---|---|---|
| tt | 0.3277 | 0.2069 |
| ss | 0.3688 | 0.2069 |

The lowest VDDL of lsup_x1 comes from the vddl_sweep bench on the extracted netlist. 8kT/q is printed for comparison only and is no pass mark.

## Checks of the method

The energy per transition of lsup_x1 at VDDL = 0.5 V is compared with our Liberty at the table slew nearest the bench's own A edge, 74.13 ns (20 to 80%), which is 85.00 ns, at the bench load. The Liberty figure is the mean of rise_power and fall_power plus half the load's CV2. It must lie within a factor of 1.5 of the bench's.

| Figure | Bench | Liberty | Difference |
|---|---|---|---|
| energy per transition (fJ) | 364.1 | 368.0 | +1.07% |

The delays of lsup_x1 at VDDL = 0.5 V are compared with the sign-off lsup bench (`benches/lsup.sp`) on the same extracted netlists at tt, a second simulation with its own deck. Each must lie within 5% of it.

| Figure | This bench | lsup bench | Difference |
|---|---|---|---|
| delay, A rising (ns) | 100.0 | 101.0 | -0.94% |
| delay, A falling (ns) | 142.6 | 143.1 | -0.29% |
