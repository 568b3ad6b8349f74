# isolo_x1 beside sky130_fd_sc_hd__lpflow_inputiso0p_1

isolo_x1 is the isolation cell of our low side. It gives X = A & !SLEEP on VDDL = 0.5 V and holds X low while SLEEP is high. A arrives at VPWR levels, 0 to 1.8 V, and SLEEP and X are at VDDL levels. We set it beside the kit's sky130_fd_sc_hd__lpflow_inputiso0p_1, which gives the same function with every pin on VPWR = 1.8 V and VPB and VNB tied to VPWR and VGND. Each cell runs on its own supply at tt and 25 C on the netlist listed below, with the same load of 3.2 fF at X, which is one inv_lv_x1 input, and the same input edges, straight ramps of 0.5 ns from 20% to 80% on both inputs. That slew lies inside the kit's tables.

One transient per cell steps A and SLEEP through the four arcs of X and all four input states, holding each state for 4 us on isolo_x1 and 20 ns on the kit cell. X must settle within 1% of its rail in every window. The sources of A and SLEEP are ideal, and the energy they deliver is counted for neither cell.

This note was written by `python3 -m characterise.isolo_compare` at commit b77c283, on a clean tree. The run took 4 s with at most 3 ngspice runs at a time, each on one thread.

| Cell | Netlist |
|---|---|
| isolo_x1 | extracted by `signoff extract signoff/cells.toml isolo_x1` |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | extracted by `signoff extract signoff/cells.toml sky130_fd_sc_hd__lpflow_inputiso0p_1` |

## Results

| Figure at 0.5 ns and 3.2 fF | isolo_x1 | lpflow_inputiso0p_1 | lpflow_inputiso0p_1, kit Liberty |
|---|---|---|---|
| Supply of X (V) | 0.5 on VDDL | 1.8 on VPWR | 1.8 on VPWR |
| Area (um2) | 27.53 | 7.507 | 7.507 |
| Delay, A rising to X rising (ns) | 132.5 | 0.2020 | 0.1941 |
| Delay, A falling to X falling (ns) | 195.6 | 0.3569 | 0.3483 |
| Delay, SLEEP rising to X falling (ns) | 184.2 | 0.2273 | 0.2430 |
| Delay, SLEEP falling to X rising (ns) | 240.0 | 0.3859 | 0.3487 |
| Input capacitance of A, rising (fF) | 2.121 | 1.846 | 1.710 |
| Input capacitance of A, falling (fF) | 2.107 | 1.829 | 1.572 |
| Input capacitance of SLEEP, rising (fF) | 2.618 | 1.805 | 1.620 |
| Input capacitance of SLEEP, falling (fF) | 2.688 | 1.805 | 1.496 |
| Leakage, A low and SLEEP low (pW) | 1.950 | 2.820 | 6.424 |
| Leakage, A low and SLEEP high (pW) | 2.963 | 6.775 | 6.645 |
| Leakage, A high and SLEEP low (pW) | 2.272 | 8.377 | 1.173 |
| Leakage, A high and SLEEP high (pW) | 3.148 | 6.825 | 6.957 |
| Leakage, mean of the four states (pW) | 2.584 | 6.199 | 5.300 |
| Energy per transition, A to X (fJ) | 1.732 | 14.98 | 14.59 |
| Energy per transition, SLEEP to X (fJ) | 2.072 | 19.06 | 18.63 |

Delay runs from the input at 50% of its own swing to X at 50% of its supply. Input capacitance is the charge drawn through the input over one edge, divided by its swing. Leakage is the power from VDDL and VPWR at an operating point in each state, in a deck with the same netlist and its inputs held, as our characteriser takes it, and our runs use gmin = 1e-15 S. Energy per transition is the supply energy of one rising and one falling edge of X through that input, averaged, less the leakage over each window and with the charge of the load included. In Liberty terms it is (rise_power + fall_power)/2 + C V2/2. The kit's Liberty figures are interpolated linearly in slew and load at 0.5 ns and 3.2 fF. The kit's Liberty also gives internal_power on each input pin, and its mean over both edges of the pin is added to the energy from the tables of X.

Our leakage of the kit cell and the kit's Liberty lie furthest apart with A high and SLEEP low, 8.377 pW against 1.173 pW. We did not look into the gap.

## A swept with SLEEP asserted

The sign-off iso_float bench holds SLEEP at VDDL and sweeps A from 0 V to VPWR in steps of 1 mV. It gives the worst X as a fraction of VDDL and the largest current drawn from VDDL and VPWR together. The kit cell takes the place of isolo_x1 in the same deck with VDDL at 1.8 V, so that SLEEP is asserted at its own level and its fraction is of 1.8 V. The limits are those of isolo_x1.

| Figure | isolo_x1 | lpflow_inputiso0p_1 | Limit of isolo_x1 |
|---|---|---|---|
| Worst X, of the cell's own supply | 0.000001399 | 0.000000001172 | at most 0.1 |
| Largest supply current (nA) | 0.006297 | 0.003792 | at most 1 |

## What the comparison shows

- Through A, isolo_x1 takes 9 times less energy per transition than lpflow_inputiso0p_1 (1.732 fJ against 14.98 fJ).
- Through SLEEP, isolo_x1 takes 9 times less energy per transition than lpflow_inputiso0p_1 (2.072 fJ against 19.06 fJ).
- Its slowest arc, SLEEP falling to X rising, takes 240.0 ns, 622 times the slowest arc of lpflow_inputiso0p_1, SLEEP falling to X rising at 0.3859 ns.
- It leaks 2.584 pW on average over the four states, against 6.199 pW for lpflow_inputiso0p_1.
- It takes 3.7 times the area of lpflow_inputiso0p_1.
- With SLEEP asserted and A anywhere from 0 V to VPWR, X of isolo_x1 rises to at most 0.0000014 of VDDL and the cell draws at most 6.3 pA.

## Checks

The iso_float figures of isolo_x1 are simulated again by signoff, and those of the kit cell come from the same deck. The other figures of isolo_x1 are held against our Liberty at its grid point nearest the common point, 5 ns and 3.2 fF. Its input slew differs from the bench's, so each difference also holds the effect of that offset. Our characteriser wrote that Liberty from a transient of its own for each arc and an operating point for each state, so the check catches an edge read the wrong way round, a factor lost in the energy or the charge, and a window that ends before the cell has settled. Each delay must also lie nearer the Liberty's delay of the same X edge than that of the other edge. The area in each Liberty is held against the LEF width times height.

| Check | Figure | This bench | Second method | Difference | Limit |
|---|---|---|---|---|---|
| isolo_x1 bench against our Liberty | delay, A rising to X rising (ns) | 132.49 | 132.01 | +0.36% | within 5%, nearer the same edge |
|  | delay, A falling to X falling (ns) | 195.61 | 192.15 | +1.80% | within 5%, nearer the same edge |
|  | delay, SLEEP rising to X falling (ns) | 184.20 | 187.36 | -1.69% | within 5%, nearer the same edge |
|  | delay, SLEEP falling to X rising (ns) | 239.96 | 242.04 | -0.86% | within 5%, nearer the same edge |
|  | energy per transition, A to X (fJ) | 1.7323 | 1.6910 | +2.44% | within 5% |
|  | energy per transition, SLEEP to X (fJ) | 2.0719 | 2.0632 | +0.42% | within 5% |
|  | input capacitance, A rising (fF) | 2.1208 | 2.1256 | -0.22% | within 5% |
|  | input capacitance, A falling (fF) | 2.1072 | 2.1109 | -0.17% | within 5% |
|  | input capacitance, SLEEP rising (fF) | 2.6181 | 2.6696 | -1.93% | within 5% |
|  | input capacitance, SLEEP falling (fF) | 2.6878 | 2.6698 | +0.68% | within 5% |
|  | leakage, A low and SLEEP low (pW) | 1.9505 | 1.9505 | 0.00% | within 5% |
|  | leakage, A low and SLEEP high (pW) | 2.9632 | 2.9632 | 0.00% | within 5% |
|  | leakage, A high and SLEEP low (pW) | 2.2724 | 2.2724 | 0.00% | within 5% |
|  | leakage, A high and SLEEP high (pW) | 3.1483 | 3.1483 | 0.00% | within 5% |
| isolo_x1, Liberty against LEF | area (um2) | 27.526 | 27.526 | 0.00% | within 0.01% |
| sky130_fd_sc_hd__lpflow_inputiso0p_1, Liberty against LEF | area (um2) | 7.5072 | 7.5072 | 0.00% | within 0.01% |

Every check is within its limit.

## Not compared

- Corners other than tt, and the trend over slew and load.
- The energy of an A edge while SLEEP is high, and of a SLEEP edge while A is low.
- Output slew, noise margins and device mismatch.
