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

## Notes

- The nfet fingers are 1.02 um wide rather than the single 1.6 um device of the plan's study, because two narrow fingers are weaker than one wide device of the same total width. Room for them was made by starting the island at y = 1.625 um instead of 1.305 um, which also keeps every gate end cap 0.105 um off the VGND edge.
- Y rises from VDDL through a pfet in subthreshold. In signoff's logic run at ss with 200 ns steps, Y had reached only 0.19 V 180 ns after A fell, so the logic check is given 1 us per step. The Liberty views will carry the delays.
- The tap bench reads 0 nA for tap_dw, because the cell holds no device and the kit's models have no n-well diode to the substrate.
