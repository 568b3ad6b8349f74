# Cells

The cells sit in the 2.72 um rows of sky130_fd_sc_hd and abut its cells. Every number of the row template is held in `template/sky130_dual.toml`, which the generator in `cellgen/` reads. Low-side cells are double height (site unithddbl), with VGND rails at both edges, VPWR in the middle and VDDL on a met2 bar at y = 3.45 um.

## tap_dw

tap_dw ties the row's n-well to VPWR and the substrate to VGND. It is one site wide (0.46 um by 2.72 um) and is the tap cell of the library.

| Pin | Layer | Direction | Use |
|---|---|---|---|
| VPWR | met1 | inout | power |
| VGND | met1 | inout | ground |

## inv_lv_x1

inv_lv_x1 gives Y = !A from VDDL. It is 10 sites wide (4.60 um by 5.44 um, 25.02 um2). The pfet (pfet_01v8, W = 0.42 um) sits in the VDDL island about the middle rail, and the nfet (nfet_01v8_lvt) is drawn as two 1.02 um fingers in the lower substrate band. Both side edges carry a VPWR well with an n-tap and p-taps in the corners, so that the wells of the neighbours in both rows are tied whatever the placer puts beside the cell. The island keeps the 1.27 um n-well spacing to these frame wells.

| Pin | Layer | Direction | Use |
|---|---|---|---|
| A | li1 | input | signal, VDDL levels |
| Y | li1 | output | signal, VDDL levels |
| VDDL | met2 | inout | power, 0.5 V |
| VPWR | met1 | inout | power, ties the frame wells only |
| VGND | met1 | inout | ground, both edges |

The nfet was sized by the symmetric-VTC sweep in `reports/inv_lv_x1_sizing.md`.

| Figure | tt | ss | Limit |
|---|---|---|---|
| switching point at VDDL = 0.5 V, extracted | 250.1 mV | 248.2 mV | 240 to 260 mV at tt, 225 to 275 mV at both |

These figures are the vtc bench of `signoff run signoff/cells.toml` at commit f7eae19, on the netlist that `signoff extract` writes.

## Timing and power views

Each cell is characterised on the netlist that `signoff extract` writes, with the kit's combined models, by `python3 -m characterise` (`make characterise`). One ngspice session per cell and corner runs every point through `alterparam` and `reset`, so the models load once. Each transient is sized from the delay and slew of the point before it and doubled until the output has settled within 1% of its rail. The Liberty files are `lib/dual_tt_025C_1v80_0v50.lib` and `lib/dual_ss_025C_1v62_0v50.lib`, and the Verilog models take one delay per edge from the tt tables.

| Item | Method |
|---|---|
| delay | input at 50% of its own supply to output at 50% of its own supply |
| slew | 20% to 80% of the pin's own supply, input driven by a straight ramp |
| capacitance | charge into the input over the swing, at the middle table point, the larger edge as `capacitance` |
| leakage | VPWR and VDDL power for each input state, at gmin = 1e-15 S |
| internal power | supply energy of one edge, less the leakage of the states before and after the input's 50% point and less the CV2 of the load where the cell charges it |

The default gmin of 1e-12 S draws about 0.5 pA per node at 0.5 V, which would double the leakage of inv_lv_x1, so every characterisation run uses 1e-15 S.

A and Y of inv_lv_x1 take VDDL as their related power pin, and VDDL is the cell's primary power. VPWR only ties the frame wells there, so its pg_pin has pg_type nwell. signoff's liberty check accepts any pg_type on VDDL, so the pytest suite holds these types.

tap_dw is written to Liberty as a physical cell with its area and the pg_pins VPWR and VGND, marked `dont_use` and `dont_touch`. signoff's liberty check and OpenSTA accept it.

### inv_lv_x1

The index points follow the nets that a low-side cell drives in the block. Loads run from 0.5 fF to 20 fF, about six inv_lv_x1 inputs. Input slews run from 5 ns, the fastest edge of inv_lv_x1 at tt, to 1500 ns, above its slowest edge (1384 ns, rising into 20 fF at ss), so a chain of low-side cells stays inside the tables. `max_capacitance` on Y is 20 fF and `max_transition` on A is 1500 ns.

| Figure at 85 ns input slew and 3.2 fF | tt | ss |
|---|---|---|
| delay, A rising to Y falling | 62.9 ns | 85.1 ns |
| delay, A falling to Y rising | 134.6 ns | 345.8 ns |
| slew, Y falling | 16.0 ns | 31.0 ns |
| slew, Y rising | 94.3 ns | 317.6 ns |
| input capacitance of A | 3.25 fF | 3.15 fF |
| leakage, A low / A high | 0.55 / 1.44 pW | 0.11 / 0.13 pW |
| internal energy, Y rising / Y falling | 0.582 / -0.038 fJ | 0.611 / -0.013 fJ |

These are the Liberty entries written by `python3 -m characterise --out build tap_dw inv_lv_x1` at commit 2bc4a7b. In `signoff run signoff/cells.toml` on the same tree, the arcs check simulated each table again at one grid point and at the bends it found. Every delay and slew agreed within 5% or 2 ps, and capacitance, leakage and energy within its factor of 1.35. The Y-falling energy is slightly negative, as are the falling entries of the kit's own inverters.

## Notes

- The nfet fingers are 1.02 um wide rather than the single 1.6 um device of the plan's study, because two narrow fingers are weaker than one wide device of the same total width. Room for them was made by starting the island at y = 1.625 um instead of 1.305 um, which also keeps every gate end cap 0.105 um off the VGND edge.
- Y rises from VDDL through a pfet in subthreshold. In signoff's logic run at ss with 200 ns steps, Y had reached only 0.19 V 180 ns after A fell, so the logic check is given 1 us per step.
- The tap bench reads 0 nA for tap_dw, because the cell holds no device and the kit's models have no n-well diode to the substrate.
