# Cells

The cells sit in the 2.72 um rows of sky130_fd_sc_hd and abut its cells. Every number of the row template is held in `template/sky130_dual.toml`, which the generator in `cellgen/` reads. Low-side cells are double height (site unithddbl), with VGND rails at both edges, VPWR in the middle and VDDL on a met2 bar at y = 3.45 um.

## Neighbours above and below

A double-height cell has VGND at both edges, so the rows above and below meet it at a VGND edge, in any of the four orientations that SYMMETRY X Y allows. Every sky130_fd_sc_hd cell carries nsdm across its whole width from 0.19 um below its VGND edge to 0.19 um above it, and keeps psdm and hvtp at least 0.19 um off that edge. Our cells meet the same edge, as `[edges]` in the template fixes.

| Layer | At each VGND edge |
|---|---|
| nsdm | a band across the whole width, from 0.19 um outside the edge to 0.19 um inside |
| psdm, lvtn, hvtp | at least 0.19 um inside the edge, half of psd.2, lvtn.2 and hvtp.2 |

Two stacked cells then share one nsdm band at any offset, and their psdm, lvtn and hvtp stay the full 0.38 um apart. The frame of a low-side cell and tap_dw draw the nsdm band, and `tests/test_cellgen.py` checks every generated cell against the table.

Up to commit ff43bbf the lvtn over the nfets came within 0.085 um of the lower edge in inv_lv_x1 and isolo_x1 and within 0.105 um in lsup_x1, so two of these cells stacked edge to edge broke lvtn.2. A probe of the block flow found it with lsup_x1 flipped under inv_lv_x1. To keep the lvtn 0.19 um off the edge without narrowing the 1.02 um nfet fingers, the VDDL island now starts at y = 1.76 um instead of 1.625 um, and the devices below it moved up 0.135 um with it. No cell grew. In lsup_x1 the contact of ab on the gate of XMN2 and the diode XMN6 moved up as well, to keep their spacings to the raised nfets.

`tests/cases/ifacelint/stacked.toml`, written by `tests/cases/ifacelint/stacked.py`, holds every ordered pair of inv_lv_x1, lsup_x1 and isolo_x1 in every orientation once, in a column of 145 cells, the same pairs again in a second column where each cell sits 5 sites right or 6 sites left of the one below, and each of the three cells in each orientation under and over rows of sky130_fd_sc_hd cells. `tests/test_kit_rows.py` checks that all 430 single-height sky130_fd_sc_hd cells meet the table above at their VGND edge. The abutment rule of `ifacelint check` judges junctions above and below as it judges those side by side. The same row was written to GDS and run through the copy of the kit's KLayout deck with its front-end rules that `python3 -m ifacelint.speed` makes.

| Cells | Deck, lvtn.2 | Deck, nwell.1 | Deck, other | ifacelint, on our cells |
|---|---|---|---|---|
| commit ff43bbf | 61 | 5 | 0 | 59 lvtn gaps |
| commit bb4babf | 0 | 5 | 0 | none |

On the cells of commit ff43bbf the deck's 61 lvtn.2 markers and the 59 findings of ifacelint lie at the same 59 junctions. Where two lvtn bands meet only corner to corner, the deck marks the corner and the facing edges as two pairs, and ifacelint gives one finding with the corner distance.

The nwell.1 markers are the frame wells of the cells in the column, which have no neighbour beside them. This is finding BR-1 of "Design review of the plan", which the block's endcaps are to resolve, and not a matter of stacking.

## tap_dw

tap_dw ties the row's n-well to VPWR and the substrate to VGND. It is one site wide (0.46 um by 2.72 um) and is the tap cell of the library.

| Pin | Layer | Direction | Use |
|---|---|---|---|
| VPWR | met1 | inout | power |
| VGND | met1 | inout | ground |

Like every sky130_fd_sc_hd cell, tap_dw carries hvtp from y = 1.25 to 2.72 um across its whole width. Without it a tap_dw left a hole in the kit cells' hvtp, and two tap_dw one site apart in rows that share VPWR (as a checkerboard of taps places them) made the kit cells' hvtp meet corner to corner. `ifacelint check` found this at the side-by-side junctions. The row that `ifacelint.row` builds, written to GDS and run through the copy of the kit's KLayout deck with its front-end rules that `python3 -m ifacelint.speed` makes, gave two hvtp.1 errors with tap_dw as it was at commit cc08015 and none at commit 0249c0a (`tests/test_rows.py::test_taps_in_a_checkerboard_among_kit_cells` holds the row). The kit's tap also carries nsdm about its VGND edge and psdm about its VPWR edge. tap_dw carries the nsdm band about its VGND edge, as every cell of ours does. It carries no psdm about VPWR, because beside the frame of a low-side cell, whose n-tap holds nsdm there, that strip would be a piece of 0.175 um2, under the 0.265 um2 of psd.10b.

signoff's original check leaves out cells that hold no device, so it does not judge tap_dw. `python3 -m ifacelint original signoff/cells.toml` compares every such cell with each sky130_fd_sc_hd cell of the same size in diff, tap, poly, li1 and met1, in all eight orientations and at any offset, and fails the cell if all five layers are equal.

The extracted tap_dw holds no device, so its leakage is that of its n-well to substrate junction. The tap bench (`python3 -m characterise.tap`) adds that junction between VPWR and VGND as the kit's sky130_fd_pr__model__parasitic__diode_pd2nw. This model of the combined models is the kit's nwdiode and has the densities of the ps2nw model in libs.tech/ngspice. Its area and perimeter are measured on the n-well of build/gds/tap_dw.gds with klayout.db, 1.348 um2 and 4.89 um (0.84 um by 1.605 um). The whole drawn well is counted, with the 0.19 um overhang past each side edge, as for a tap alone at the end of a row. In a row the overhangs merge with the neighbours' wells, so the figure is an upper bound. The deck sets gmin to 0, because ngspice's 1 pS across the junction would carry 1.8 pA and hide the junction current.

| Figure | tt | ss | Limit |
|---|---|---|---|
| VPWR to VGND current | 1.307e-8 nA | 1.307e-8 nA | at most 1 nA |

Both corners run at 25 C and the junction is saturated at 1.8 V and at 1.62 V, so the two figures agree. In the hand calculation, the model's 4.21e-18 A/um2 over the area and 4.94e-18 A/um along the perimeter give 2.98e-17 A at its 30 C. Scaled to 25 C with eg = 1.17 eV and xti = 5.2, with n = 1.0791 for the area and ngspice's default of 1 for the sidewall, this is 1.3066e-8 nA, which `tests/test_tap.py` compares with the bench at tt. These figures are the spec check of `signoff run signoff/cells.toml` at commit afef132.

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

## lsup_x1

lsup_x1 gives X = A, with A at VDDL levels and X at VPWR levels. It is 16 sites wide (7.36 um by 5.44 um, 40.04 um2) in the same double-height frame as inv_lv_x1. The circuit was chosen in `reports/lsup_x1_study.md` and is drawn by `cellgen/lsup_x1.py`.

- An inverter on VDDL (XMN0, XMP0) makes ab, the complement of A. XMP0 is the only device in the VDDL island.
- XMN1 on A and XMN2 on ab are the pull-downs, both nfet_01v8_lvt.
- A Wilson current mirror (XMP1, XMP2, XMP3) in the widened VPWR frame well raises n2 when A is high. XMP3 turns the mirror off once n2 has switched, so no current flows in either steady state.
- A detector (XMN6, XMP7, XMN7) raises det towards VPWR when VDDL is gone. XMN7 holds det low while VDDL is above about 0.3 V.
- The output stage is an inverter (XMN3, XMP4) and a NOR2, X = !(ob | det), so X is held low while VDDL is off, whatever A does. X is not held low while VDDL rises. With VPWR on and A low, X can pulse to VPWR as VDDL comes up, so the VPWR logic that X drives must be held in reset until both supplies have settled.

| Pin | Layer | Direction | Use |
|---|---|---|---|
| A | li1 | input | signal, VDDL levels |
| X | li1 | output | signal, VPWR levels |
| VDDL | met2 | inout | power, 0.5 V |
| VPWR | met1 | inout | power, 1.8 V |
| VGND | met1 | inout | ground, both edges |

The benches drive A from an inv_lv_x1 on the same VDDL and load X with 10 fF.

| Figure | tt | ss | Limit |
|---|---|---|---|
| X settled with A high, of VPWR | 1.000 | 1.000 | at least 0.9 |
| X settled with A low, of VPWR | 2.5e-7 | 2.4e-8 | at most 0.1 |
| X with A high, 30 mismatch samples, worst | 1.000 | | at least 0.9 |
| X with A low, 30 mismatch samples, worst | 6.2e-7 | | at most 0.1 |
| delay, A rising | 101.0 ns | 414.5 ns | at most 100 ns, not met |
| delay, A falling | 142.7 ns | 337.7 ns | at most 100 ns, not met |
| static power, A high | 0.371 nW | 0.028 nW | at most 10 nW |
| static power, A low | 0.901 nW | 0.055 nW | at most 10 nW |
| lowest VDDL | 0.328 V | 0.369 V | at most 0.4 V |
| X with VDDL off, worst case, of VPWR | 2.0e-4 | 8.8e-5 | at most 0.1 |
| area | 40.04 um2 | | at most 35.03 um2, not met |

These figures are the spec and goals checks of `signoff run signoff/cells.toml` at commit bb4babf, on the netlist that `signoff extract` writes. The stretch rows are not met either: the lowest VDDL is above 0.25 V, the delays above 10 ns, and the static power with A high above 8.45 pW. The comparison with the kit's level shifters is in `reports/lsup_x1.md`.

## isolo_x1

isolo_x1 gives X = A & !SLEEP on VDDL. It sits in the always-on domain and passes a signal from the 1.8 V domain while that domain is on. While SLEEP is asserted it holds X at 0 V, whatever A does. A arrives at VPWR levels and may float anywhere from 0 V to VPWR once the 1.8 V domain is off, while SLEEP and X are at VDDL levels. The cell is 11 sites wide (5.06 um by 5.44 um, 27.53 um2) in the double-height frame and is drawn by `cellgen/isolo_x1.py`.

- An inverter on VDDL (XMN0, XMP0) makes sb, the complement of SLEEP.
- A NAND2 of A and sb (XMN1, XMN2, XMP1, XMP2) makes n1. The thin-oxide devices take 1.8 V on their gates, so this stage also shifts A down. With A at VPWR, XMN1 is fully on and XMP1 is off with its gate 1.3 V above its source.
- The output inverter (XMN3, XMN4, XMP3) is that of inv_lv_x1.

While SLEEP is asserted, XMN2 is off and XMP2 holds n1 at VDDL. Every path from VDDL to VGND through XMN1 or XMP1 passes XMN2, so no current flows through the A stack while A floats. n1 stays driven during sleep, so X does not glitch when SLEEP is released with A low.

| Pin | Layer | Direction | Use |
|---|---|---|---|
| A | li1 | input | signal, VPWR levels, may float while SLEEP is asserted |
| SLEEP | li1 | input | isolation enable, VDDL levels, asserted high |
| X | li1 | output | signal, VDDL levels |
| VDDL | met2 | inout | power, 0.5 V |
| VPWR | met1 | inout | power, ties the frame wells only |
| VGND | met1 | inout | ground, both edges |

The devices are sized to match inv_lv_x1 in speed and leakage.

- X is driven exactly as Y of inv_lv_x1 is, by two 1.02 um nfet_01v8_lvt fingers and a 0.42 um pfet_01v8, so both cells drive a given load alike.
- Every pfet is 0.42 um, as in inv_lv_x1. At 0.5 V the pfets set the slow edges, and four of them must fit in one island, which keeps the cell at 11 sites.
- n1 and sb each drive only two or three gates, less than one inv_lv_x1 input (3.2 fF), so XMN0 and XMN2 are one 1.02 um finger each, half the nfet of inv_lv_x1. XMN1 takes A at 1.8 V and conducts far more than XMN2 in series with it, so it is given the same finger for a plain diffusion strip.
- The cell holds 5.1 um of nfet width against 2.04 um in inv_lv_x1. Its leakage stays below 3.2 pW at tt, against 1.44 pW for inv_lv_x1.

The iso_float bench (`benches/iso_float.sp`) holds SLEEP at VDDL and sweeps A from 0 V to VPWR in 1 mV steps as a DC sweep. It prints the highest X as a fraction of VDDL and the largest current drawn from VPWR and VDDL together. No device current grows faster than e-fold per kT/q (25.7 mV at 25 C), so a current peak between two points lies within 0.5 mV of one of them and at most 2% above it. A stand-in cell in `tests/cases/iso_float/` draws exactly such a peak midway between two points, and the bench reads it 1.9% low, as expected. On the extracted isolo_x1 at tt and ss, a second run at 0.1 mV gives the same largest current to four digits.

| Figure | tt | ss | Limit |
|---|---|---|---|
| highest X with SLEEP asserted, of VDDL | 1.40e-6 | 4.66e-7 | at most 0.1 |
| largest supply current with SLEEP asserted | 6.30 pA | 0.61 pA | at most 1 nA |
| same current, sweep at 0.1 mV, outside signoff | 6.30 pA | 0.61 pA | |

These figures are the spec check of `signoff run signoff/cells.toml` at commit afef132, on the netlist that `signoff extract` writes, and `python3 -m characterise.isolation --extracted --tenth` at both corners on the same tree. The comparison with the kit's lpflow_inputiso0p_1 is in `reports/isolo_x1.md`. There, at tt with 0.5 ns input edges and 3.2 fF, isolo_x1 on VDDL takes 3.7 times the kit cell's area and its arcs are 550 to 810 times slower, while it takes a ninth of the energy per transition and leaks 2.6 pW on average against 6.2 pW.

## Timing and power views

Each cell is characterised on the netlist that `signoff extract` writes, with the kit's combined models, by `python3 -m characterise` (`make characterise`). One ngspice session per cell and corner runs every point through `alterparam` and `reset`, so the models load once. Each transient is sized from the delay and slew of the point before it and doubled until the output has settled within 1% of its rail. The Liberty files are `lib/dual_tt_025C_1v80_0v50.lib` and `lib/dual_ss_025C_1v62_0v50.lib`, and the Verilog models take one delay per edge from the tt tables.

| Item | Method |
|---|---|
| delay | input at 50% of its own supply to output at 50% of its own supply |
| slew | 20% to 80% of the pin's own supply, input driven by a straight ramp |
| capacitance | charge into the input over the swing, at the middle table point, the larger edge as `capacitance` |
| leakage | VPWR and VDDL power for each input state, at gmin = 1e-15 S |
| time step | the window over 2,000, with reltol 1e-4 and trtol 1, and up to three runs with a finer step until the output's 20 to 80% edge holds three samples |
| internal power | supply energy of one edge, less the leakage of the states before and after the input's 50% point and less the CV2 of the load where the cell charges it |

The default gmin of 1e-12 S draws about 0.5 pA per node at 0.5 V, which would double the leakage of inv_lv_x1, so every characterisation run uses 1e-15 S.

A and Y of inv_lv_x1 take VDDL as their related power pin, and VDDL is the cell's primary power. VPWR only ties the frame wells there, so its pg_pin has pg_type nwell. signoff's liberty check accepts any pg_type on VDDL, so the pytest suite holds these types.

lsup_x1 is written as a level shifter (`is_level_shifter`, `level_shifter_type : LH`). A takes VDDL as its related power pin and `input_signal_level`, X takes VPWR, and both supplies are primary power.

`default_max_transition` is the least of the cells' largest slew indexes, 1500 ns, so STA takes no output of our cells for a slew violation while it stays inside the tables. A block must keep every slew at a pin of our cells within 1500 ns. Where X of lsup_x1 drives sky130_fd_sc_hd inputs, the kit's Liberty sets the limit, a default of 1.5 ns. X falls in 1.67 ns into 10 fF at our ss corner with an 85 ns input edge, so at that corner lsup_x1 must drive less than 10 fF. Up to commit ff43bbf the default was 1.5 ns, and a probe of the block flow found STA taking the 113 to 164 ns outputs of inv_lv_x1 and isolo_x1 at tt for violations, which the resizer tried to repair with kit buffers.

tap_dw is written to Liberty as a physical cell with its area and the pg_pins VPWR and VGND, marked `dont_use` and `dont_touch`. signoff's liberty check and OpenSTA accept it.

### inv_lv_x1

The index points follow the nets that a low-side cell drives in the block. Loads run from 0.5 fF to 20 fF, about six inv_lv_x1 inputs. Input slews run from 5 ns, the fastest edge of inv_lv_x1 at tt, to 1500 ns, above its slowest edge (1384 ns, rising into 20 fF at ss), so a chain of low-side cells stays inside the tables. `max_capacitance` on Y is 20 fF and `max_transition` on A is 1500 ns.

| Figure at 85 ns input slew and 3.2 fF | tt | ss |
|---|---|---|
| delay, A rising to Y falling | 62.9 ns | 85.1 ns |
| delay, A falling to Y rising | 134.6 ns | 345.8 ns |
| slew, Y falling | 16.0 ns | 31.0 ns |
| slew, Y rising | 94.3 ns | 317.6 ns |
| input capacitance of A | 3.25 fF | 3.14 fF |
| leakage, A low / A high | 0.55 / 1.44 pW | 0.11 / 0.13 pW |
| internal energy, Y rising / Y falling | 0.585 / -0.040 fJ | 0.613 / -0.014 fJ |

These are the Liberty entries written by `make characterise` at commit bb4babf. In `signoff run signoff/cells.toml` on the same tree, the arcs check simulated each table again at one grid point and at the bends it found. Every delay and slew agreed within 5% or 2 ps, and capacitance, leakage and energy within its factor of 1.35. The Y-falling energy is slightly negative, as are the falling entries of the kit's own inverters.

### lsup_x1

Input slews are those of inv_lv_x1, whose edges drive A. Loads run from 1 fF, about one kit-cell input, to 100 fF, ten times the bench load.

| Figure at 85 ns input slew and 10 fF | tt | ss |
|---|---|---|
| delay, A rising to X rising | 87.1 ns | 232.1 ns |
| delay, A falling to X falling | 191.6 ns | 392.1 ns |
| slew, X rising | 0.42 ns | 1.47 ns |
| slew, X falling | 0.74 ns | 1.67 ns |
| input capacitance of A | 2.82 fF | 2.68 fF |
| leakage, A low / A high | 0.901 / 0.371 nW | 0.055 / 0.028 nW |
| internal energy, X rising / X falling | 101 / 600 fJ | 83 / 211 fJ |

These are the Liberty entries written by `make characterise` at commit bb4babf, where signoff's rebuilt check found them equal to a fresh build. The bench drives A from inv_lv_x1, whose edges are no straight ramps. Its falling edge is much faster than 85 ns, and its rising edge slows near the top, where XMN1 starts to conduct, so the tables are slower than the bench on the falling edge and faster on the rising one. The falling edge draws most of the energy, because XMN2 fights the mirror until n1 has risen and turned XMP3 off. In the arcs check of that run every delay and slew of lsup_x1 that signoff simulated again agreed within its 5%.

### isolo_x1

Slews and loads are those of inv_lv_x1. A is driven from VPWR by cells whose edges are faster than 5 ns. In a first characterisation with slews from 0.5 ns, the A delays at 0.5 ns and at 7.2 ns differed by under 2% (tt, extracted), so the 5 ns column stands for them. With that first index, each point at 0.5 ns ran its whole window at a fortieth of the input ramp, and `make characterise` took 772 s instead of 94 s, so it was dropped.

isolo_x1 is written as an isolation cell (`is_isolation_cell`). SLEEP carries `isolation_cell_enable_pin` and VDDL as its related power pin. A carries `isolation_cell_data_pin`, with VPWR as its related power pin and `input_signal_level`, and X takes VDDL. Both supplies are primary power.

| Figure at 85 ns input slew and 3.2 fF | tt | ss |
|---|---|---|
| delay, A rising to X rising | 106.6 ns | 450.5 ns |
| delay, A falling to X falling | 249.7 ns | 697.8 ns |
| delay, SLEEP falling to X rising | 286.4 ns | 870.7 ns |
| delay, SLEEP rising to X falling | 241.8 ns | 701.1 ns |
| slew, X rising / X falling | 102.3 / 35.8 ns | 344.7 / 115.3 ns |
| input capacitance of A, at 1.8 V and 1.62 V swing | 2.15 fF | 2.09 fF |
| input capacitance of SLEEP | 2.68 fF | 2.62 fF |
| leakage, lowest / highest state | 1.95 / 3.15 pW | 0.23 / 0.31 pW |

These are the Liberty entries written by `make characterise` at commit bb4babf, where the arcs check of `signoff run signoff/cells.toml` passed all 90 items. A falling takes longer than A rising because A must fall most of the way from 1.8 V before XMP1 conducts, and X then falls behind n1, which a 0.42 um pfet raises. Both SLEEP edges pass two stages, one of them a pfet pull-up.

## Pin access

Every signal pin of our cells is an li1 strip on an li1 track, so each access point that `ifacelint pinaccess` counts lies on that track. The table gives the count of each pin in every placement of `tests/cases/pinaccess/acceptance.toml` and `dense_100.toml`, beside the count of OpenROAD's `pin_access`, from the comparison run at commit a939c0c in `reports/pinaccess_openroad.md`. Both counts are the same in every placement and orientation.

| Cell | Pin | Ours | OpenROAD |
|---|---|---|---|
| inv_lv_x1 | A | 5 | 5 |
| inv_lv_x1 | Y | 6 | 6 |
| lsup_x1 | A | 5 | 5 |
| lsup_x1 | X | 1 | 2 |
| isolo_x1 | A | 4 | 4 |
| isolo_x1 | SLEEP | 4 | 4 |
| isolo_x1 | X | 4 | 4 |

X of lsup_x1 has one access point, at (5.750, 4.930) in the cell. The met1 route from (4.770, 4.230) to (6.685, 4.370) crosses the pin, so the pads on the tracks at y = 4.25 and 4.59 um come within m1.2 of it. The pin stands at least 0.92 um from every other signal pin, so no neighbour can take that point, and every row of ours solves. A wider X pin below the route would give the router more room, and is left for the next redraw of the cell.

## Notes

- The nfet fingers are 1.02 um wide rather than the single 1.6 um device of the plan's study, because two narrow fingers are weaker than one wide device of the same total width. Room for them was made by starting the island at y = 1.76 um instead of 1.305 um, which also keeps their lvtn 0.22 um and every gate end cap 0.27 um off the VGND edge.
- Y rises from VDDL through a pfet in subthreshold. In signoff's logic run at ss with 200 ns steps, Y had reached only 0.19 V 180 ns after A fell, so the logic check is given 1 us per step.
- lsup_x1 misses the 100 ns delay rows at both corners. At ss, inv_lv_x1 raises A through its 0.42 um pfet in subthreshold, and XMN1 conducts only near the top of that edge. The falling edge waits for the mirror to raise n1 and turn XMP3 off. In a trial outside the project's runs, on the extracted lsup_x1 behind the schematic of inv_lv_x1, a 2 um XMN2 made the tt fall faster and the ss rise slower. It was not taken, because the study keeps the size whose slower edge at ss is fastest, and neither size meets the rows at ss.
- lsup_x1 is 16 sites against the 14 of the area goal. XMP7 (l = 2 um) and the Wilson mirror need the width of the VPWR well, which must start 1.27 um from the island. 15 sites would need most of the cell redrawn with 0.01 to 0.1 um to spare.
- With VDDL off, det rises only to the source follower's level, about 1.4 V at tt, so XMP5 of the NOR is not fully off and the cell draws some current from VPWR. No bench measures it and the specification does not bound it.
- Magic's rules keep a poly contact 0.235 um from p-diffusion (licon.9 with psdm.5a), against 0.19 um from n-diffusion (licon.14). isolo_x1 is the first cell with a gate contact beside a pfet, so the template holds both spacings.
- isolo_x1 carries an nsdm band along its lower edge between the corner p-taps, as lsup_x1 does. Without it, signoff's abutment check found an nsdm.1 violation with lsup_x1 stacked below at an offset of 9 sites. The frame's band across the whole width about both VGND edges now covers this case for every cell.
- The upper substrate band of isolo_x1 holds no device. All nine devices fit in the lower band and the island. The width is set by the island, 1.53 um for two pfet gates in a row, and its 1.27 um spacing to the frame wells on both sides.
