# inv_lv_x1 beside sky130_fd_sc_hd__inv_1

inv_lv_x1 is the low-side inverter of our dual-supply library. It gives Y = !A from VDDL = 0.5 V, where its pfet conducts in subthreshold, and it is drawn double height, 4.60 um by 5.44 um, so that it abuts sky130_fd_sc_hd cells in their rows. We set it beside the kit's smallest inverter, sky130_fd_sc_hd__inv_1, which runs on VPWR = 1.8 V. Each cell runs on its own supply into the same load, at tt and 25 C. Both were simulated by our own characteriser on extracted netlists, at an input slew of 5 ns (20% to 80%, straight ramp) and a load of 3.2 fF, which is one inv_lv_x1 input. The netlist of inv_lv_x1 is the one that `make extract` left in the build folder. The kit cell is extracted afresh by `signoff extract signoff/cells.toml sky130_fd_sc_hd__inv_1` and run inside a wrapper that ties VPB to VPWR and VNB to VGND. The kit's tables stop at 1.5 ns, so its Liberty figures are given at its nearest grid point, and our method is checked against them at a point inside its tables.

This note was written by `python3 -m characterise.compare --report reports/inv_lv_x1.md` at commit 0b43c88, on a clean tree.

## Results

| Figure at 5 ns and 3.2 fF | inv_lv_x1 | sky130_fd_sc_hd__inv_1 | kit Liberty at 1.5 ns and 3.565 fF |
|---|---|---|---|
| Supply (V) | 0.5 on VDDL | 1.8 on VPWR | 1.8 on VPWR |
| Area (um2) | 25.02 | 3.754 | 3.754 |
| Delay, A rising to Y falling (ns) | 9.714 | -0.1615 | 0.1189 |
| Delay, A falling to Y rising (ns) | 91.24 | 0.8766 | 0.2905 |
| Slew, Y falling (ns) | 7.527 | 0.4431 | 0.1934 |
| Slew, Y rising (ns) | 94.30 | 0.4999 | 0.2319 |
| Input capacitance of A, rising (fF) | 3.249 | 2.423 | 2.390 |
| Input capacitance of A, falling (fF) | 3.248 | 2.423 | 2.214 |
| Leakage, A low (pW) | 0.5480 | 0.2082 | 0.1958 |
| Leakage, A high (pW) | 1.437 | 2.711 | 10.46 |
| Leakage, mean of both states (pW) | 0.9925 | 1.460 | 5.327 |
| Energy per transition (fJ) | 0.7076 | 16.82 | 11.86 |

Delay runs from the input at 50% of its supply to the output at 50% of its supply, and slew from 20% to 80%. Input capacitance is the charge drawn through A over one edge, divided by the supply. Energy per transition is the supply energy of one rising and one falling output edge, averaged, with the CV2 of the load and without leakage. In Liberty terms it is (rise_power + fall_power)/2 + C V2/2. This holds for both libraries, although the kit takes half of the load's CV2 out of each of its rise and fall entries and we take all of it out of the rising entry. Leakage is the power from VPWR and VDDL in each input state, and our runs use gmin = 1e-15 S, since the default gmin draws about as much current as inv_lv_x1 leaks. Area is read from the Liberty files.

The delay of sky130_fd_sc_hd__inv_1 with A rising is negative at 5 ns, because its output crosses 50% before its slow input does.

## Checks

In each check the first method is our simulation and the second the figure it is held against, except for area, where the Liberty figure is held against the LEF.

| Check | Figure | First method | Second method | Difference |
|---|---|---|---|---|
| inv_lv_x1, simulated against our Liberty | delay, Y falling (ns) | 9.713823 | 9.713823 | 0.00% |
|  | delay, Y rising (ns) | 91.23937 | 91.23937 | 0.00% |
|  | slew, Y falling (ns) | 7.527407 | 7.527407 | 0.00% |
|  | slew, Y rising (ns) | 94.29888 | 94.29888 | 0.00% |
|  | internal energy, Y falling (fJ) | -0.01259256 | -0.01259256 | 0.00% |
|  | internal energy, Y rising (fJ) | 0.6278469 | 0.6278469 | 0.00% |
|  | input capacitance, A rising (fF) | 3.248303 | 3.248303 | 0.00% |
|  | input capacitance, A falling (fF) | 3.249510 | 3.249510 | 0.00% |
|  | leakage, A low (pW) | 0.5479896 | 0.5479896 | 0.00% |
|  | leakage, A high (pW) | 1.436982 | 1.436982 | 0.00% |
| sky130_fd_sc_hd__inv_1 extracted, simulated against the kit's Liberty | delay, Y falling (ns) | 0.039611 | 0.041052 | -3.51% |
|  | delay, Y rising (ns) | 0.067301 | 0.056633 | +18.84% |
|  | slew, Y falling (ns) | 0.025509 | 0.025354 | +0.61% |
|  | slew, Y rising (ns) | 0.052383 | 0.040418 | +29.60% |
|  | input capacitance, A rising (fF) | 2.4227 | 2.3900 | +1.37% |
|  | input capacitance, A falling (fF) | 2.4231 | 2.2140 | +9.44% |
|  | energy per transition (fJ) | 8.7506 | 8.4852 | +3.13% |
| sky130_fd_sc_hd__inv_1 schematic, simulated against the kit's Liberty | delay, Y falling (ns) | 0.035845 | 0.041052 | -12.68% |
|  | delay, Y rising (ns) | 0.060388 | 0.056633 | +6.63% |
|  | slew, Y falling (ns) | 0.023056 | 0.025354 | -9.06% |
|  | slew, Y rising (ns) | 0.043895 | 0.040418 | +8.60% |
| inv_lv_x1, table figure against full cycle | energy per transition (fJ) | 0.70763 | 0.70763 | 0.00% |
| sky130_fd_sc_hd__inv_1, table figure against full cycle | energy per transition (fJ) | 16.824 | 16.825 | -0.01% |
| inv_lv_x1, Liberty against LEF | area (um2) | 25.02400 | 25.02400 | 0.00% |
| sky130_fd_sc_hd__inv_1, Liberty against LEF | area (um2) | 3.753600 | 3.753600 | 0.00% |

inv_lv_x1 was run through the same session that wrote our Liberty, on its whole table, and its entries must agree within 0.01%. Capacitance is compared at the middle of the table (85 ns and 3.2 fF), where our Liberty takes it. sky130_fd_sc_hd__inv_1 was run at 0.0531 ns and 3.565 fF, a grid point of the kit's tables, once on the extracted netlist and once on the kit's schematic netlist. Each figure must lie within a factor of 1.5 of the kit's, and each edge nearer the kit's same edge than its other edge. The limit is loose, since the kit's tables were made with other tools, but it still catches a factor of 2 or a swapped edge in our method. The full-cycle energy is one transient in which A rises and then falls. Its whole supply energy, less the leakage of each input state over its part of the window, is halved, and it must agree with the table figure within 3%. Area must equal the LEF width times height within 0.01%.

Every check is within its limit.

## What the comparison shows

- At the common point inv_lv_x1 takes 24 times less energy per transition than sky130_fd_sc_hd__inv_1 (0.708 fJ against 16.8 fJ), and it is 104 times slower on its slower edge (91.2 ns against 0.877 ns). Taken on the slower edge, the energy-delay product is 64.6 fJ ns for inv_lv_x1 and 14.7 fJ ns for sky130_fd_sc_hd__inv_1, so inv_lv_x1 saves energy per operation but not energy-delay product.
- A 5 ns input edge is slow for sky130_fd_sc_hd__inv_1. Driven at 0.0531 ns and 3.565 fF, its output edges last 26 ps to 52 ps and its energy per transition is 8.75 fJ, so much of its energy at the common point is short-circuit current.
- The cells serve different supplies. inv_lv_x1 takes and gives VDDL levels and sky130_fd_sc_hd__inv_1 VPWR levels, so neither stands in for the other, and a signal that passes between them needs a level shifter.
- inv_lv_x1 takes 6.7 times the area of sky130_fd_sc_hd__inv_1, as it is double height and carries a VPWR frame well on each side edge.
- inv_lv_x1 leaks 0.992 pW on average, against 1.46 pW for sky130_fd_sc_hd__inv_1 in our runs and 5.33 pW in the kit's Liberty. We did not look into the gap on sky130_fd_sc_hd__inv_1.
- Against the kit's tables, our figures for sky130_fd_sc_hd__inv_1 are furthest apart on slew, Y rising, by +30%. On the kit's schematic netlist, which has no junction areas or wiring capacitance, every delay and slew lies within 13% of the kit's, so most of that gap comes with extraction. The rest lies between the device models and tools of the two characterisations.

## Not compared

- Corners other than tt at 25 C, and the kit's larger inverters.
- The trend over input slew and load. Each figure is taken at one grid point.
- The energy drawn through the input pin, which neither cell's energy per transition counts.
- Noise margins, the transfer curve of the kit cell and device mismatch.
- Other device models. Both cells were run on the kit's combined models, and the kit's tables were not rerun on any other set.
