# ifacelint

ifacelint is a Python QA kit for standard-cell libraries, which checks the template rules of a row, exact pin access and the supply levels of a block's netlist beyond the kit's own DRC and LVS decks. We prove it on our own dual-supply SKY130 library, with always-on cells on VDDL = 0.5 V that abut sky130_fd_sc_hd cells on VPWR = 1.8 V.

## Set-up

Two commands set up a fresh machine and run the work, from the project's root:

```
make
make test
```

`make` installs the Python packages and runs the main job on the embedded default library (`tap_dw`, `inv_lv_x1`, `lsup_x1` and `isolo_x1`), building the GDS and LEF of every cell, running `ifacelint check` and `ifacelint pinaccess` on the example row, extracting their netlists and characterising them into Liberty at tt and ss and Verilog models. `make test` prints `signoff/pending`, does the same, places and routes the block aon_bridge and judges its levels and timing, then runs the originality check of cells with no device, pytest and the sign-off. `.ci/run` installs make, patch and git where they are missing, checks for the tools below and runs `make test`.

## Checking a row

`ifacelint check ROW` (or `python3 -m ifacelint check ROW`) abuts the cells of a row file in one klayout.db layout and gives one verdict per rule.

| Rule | Fails when |
|---|---|
| abutment | a met1 rail is broken along an edge of a row or carries the other supply, an nwell, nsdm, psdm, lvtn or hvtp shape leaves a gap or a neck across a junction, side by side or above and below, under the layer's spacing or width, or an implant piece there under its smallest area, areaid.standardc does not cover a boundary, or a VDDL bar ends at a junction between two low-side cells |
| grid | a vertex lies off the 0.005 um grid (read in the GDS's own database unit), a boundary is not whole sites at the origin, a cell is placed off the site grid, or an li1 pin edge is not at its fixed offset from its track, in whole nanometres |
| wells | an n-well is tied through n-tap, contacts and metal to no supply or to more than one (the kit's body pins VPB and VNB count as none), or two separate n-wells lie closer than 1.27 um |
| lef | the LEF cannot be read, its SIZE, ORIGIN, SITE, CLASS or SYMMETRY differ from the boundary and the rule file, a pin differs from the GDS pin shapes of its net, or li1, met1 or met2 lies under no pin and no obstruction |

The verdict of a rule is FAIL when a finding touches one of our cells, PASS when findings touch only kit cells (they are listed with `kit`), and ERROR when the rule could not run. The exit code is 0 only when every rule passes, 1 on a FAIL and 2 on an ERROR. A JSON report goes to `build/ifacelint/ROW.json` unless `--report` names another file.

A row file lists rows from the bottom up, 2.72 um apart, even rows N and odd rows FS unless an entry names its orientation (N, FN, S or FS). A number is a count of empty sites, which the row above a double-height cell needs. Our cells are read from `build/gds` and `lef/`, those named `sky130_fd_sc_hd__*` from the kit in place. `[[library]]` tables (name, own, gds, lef, prefix) and `tech_lef` replace these defaults.

```
$ cat tests/cases/ifacelint/example.toml
# Two double-height cells of ours beside a kit inverter, between taps. The
# upper row leaves the 26 sites of inv_lv_x1 and lsup_x1 empty.
[[row]]
cells = ["tap_dw", "sky130_fd_sc_hd__inv_1", "inv_lv_x1", "lsup_x1 FN", "tap_dw"]

[[row]]
cells = ["tap_dw", "sky130_fd_sc_hd__inv_1", 26, "tap_dw"]
$ ifacelint check tests/cases/ifacelint/example.toml
tests/cases/ifacelint/example.toml: 8 cells, 2 rows
abutment PASS: 0 on own cells, 0 on kit cells
grid PASS: 0 on own cells, 6 on kit cells
  kit grid: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), li1 at (0.820, 1.190): pin A left edge at 0.360 um is 215 nm from its place by the tracks (and 1 more instance)
  kit grid: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), li1 at (0.990, 1.190): pin A right edge at 0.530 um is 215 nm from its place by the tracks (and 1 more instance)
  kit grid: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), li1 at (1.280, 1.190): pin Y left edge at 0.820 um is 215 nm from its place by the tracks (and 1 more instance)
  kit grid: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), li1 at (1.450, 1.190): pin Y right edge at 0.990 um is 215 nm from its place by the tracks (and 1 more instance)
  kit grid: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), li1 at (1.280, 1.530): pin Y left edge at 0.820 um is 215 nm from its place by the tracks (and 1 more instance)
  kit grid: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), li1 at (1.450, 1.530): pin Y right edge at 0.990 um is 215 nm from its place by the tracks (and 1 more instance)
wells PASS: 0 on own cells, 0 on kit cells
lef PASS: 0 on own cells, 7 on kit cells
  kit lef: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), met1 at (1.150, 0.000): pin VGND differs from the GDS pin shapes over 0.6335 um2 (and 1 more instance)
  kit lef: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), pwell at (1.135, 0.550): pin VNB differs from the GDS pin shapes over 0.8484 um2 (and 1 more instance)
  kit lef: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), li1 at (0.945, 1.195): pin A differs from the GDS pin shapes over 0.0503 um2 (and 1 more instance)
  kit lef: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), macro at (1.150, 1.360): SYMMETRY X Y R90 where the rule file gives X Y (and 1 more instance)
  kit lef: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), li1 at (1.345, 1.360): pin Y differs from the GDS pin shapes over 0.6115 um2 (and 1 more instance)
  kit lef: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), nwell at (1.150, 2.107): pin VPB differs from the GDS pin shapes over 2.7959 um2 (and 1 more instance)
  kit lef: sky130_fd_sc_hd__inv_1 at (0.460, 0.000), met1 at (1.150, 2.720): pin VPWR differs from the GDS pin shapes over 0.6335 um2 (and 1 more instance)
IFACELINT PASS
```

A placed DEF can stand in for a row file, as in `ifacelint check tests/fixtures/block/3_place.def`. Each component keeps the DEF's location and orientation (N, FN, S or FS), and rows are counted from the lowest unithd ROW, above which the unithd rows must alternate N and FS. A reader of our own takes DIEAREA, ROW, COMPONENTS and NETS. A statement in them that does not parse, a section whose count differs from its entries, a cell outside the die and two cells that overlap are ERROR. Routed wires and special nets are not read. The libraries are the defaults above, and `--library FILE` (a TOML file of `[[library]]` tables) and `--tech-lef FILE` replace them. On the routed and filled aon_bridge, `tests/fixtures/block/6_final.def`, every rule passes with no finding on our cells. On `3_place.def`, before fill, abutment and wells fail on tap_dw, which is a listed miss in `tests/test_def.py`. Two tap_dw stacked across a VGND edge with empty sites beside them leave an nsdm piece of 0.175 um2, and tap_dw wells stand 0.08 to 1.0 um from kit wells across empty sites.

`ifacelint taps BLOCK.def` checks tap spacing after placement. A tap is a cell of LEF class CORE WELLTAP. Every other placed cell that holds diffusion needs a tap in each unithd row it spans, with the tap's nearer edge no further from the cell's centre than `[taps] distance` in the rule file (15 um, signoff's tap_distance_um for sky130) or `--distance`. Fill cells hold no diffusion and are not judged. The kit's decaps are CORE SPACER but hold MOS capacitors, so they are judged. The command gives the worst distance and every cell past the limit, worst first, and a row without a tap counts as worse than any distance. A cell past the limit fails whether it is ours or the kit's, since tap spacing belongs to the block. The exit codes follow `ifacelint check`, and the JSON report goes to `build/ifacelint/BLOCK.taps.json`.

```
$ ifacelint taps tests/fixtures/block/6_final.def
tests/fixtures/block/6_final.def: 189 cells, 40 taps, 24 cells judged
taps PASS: 0 cells past 15 um, worst 11.960 um at u_event_inv1 (inv_lv_x1) at (14.260, 5.440) in row 0
IFACELINT PASS
```

The LEF is read through OpenROAD's odb (`openroad -python`), behind a strict statement pass of our own that refuses what odb takes without a word (a pin without USE or DIRECTION, a layer that the tech LEF does not define, an unknown statement). signoff's faults check plants six faults in a copy of the project, each a patch in `tests/faults/`. Four rebuild only the cell they touch (`make views lef CELLS=...`), and `ifacelint check` must fail them. On `tests/cases/ifacelint/faults.toml` these are the VDDL island of inv_lv_x1 widened 0.6 um past the cell's edge (wells), and its pin A moved 0.005 um in x and in y (grid). On `tests/cases/ifacelint/stacked_fault.toml`, lsup_x1 flipped under inv_lv_x1, the lvtn of lsup_x1 is put back at 0.105 um from its lower edge (abutment). Two are for `ifacelint pinaccess` (below): pin A of the test cell pa_pair shrunk so that A and B share their only access point, which must be named as a core of both, and a conflict limit of 0, at which the dense row of 138 cells stops undecided with UNKNOWN.

## Pin access

`ifacelint pinaccess ROW` proves that every signal pin of a row gets an access point of its own, or names the pins that cannot all be served. It reads the same row files and LEF as `ifacelint check`.

An access point is an mcon whose centre lies on a met1 track and, across it, on an li1 track or at the centre of one of the pin's rectangles. The mcon must lie inside the pin's li1 (ct.4), and the met1 pad of the kit's L1M1_PR via (0.29 by 0.23 um, along the track) must keep m1.2 (0.14 um, corner to corner) from every met1 shape of another net: rails, obstructions and other pins. On a pin drawn in met1 (the kit's fa_1 A and B), the pad must lie inside the pin. Two access points of different pins conflict when their pads stand closer than m1.2. CP-SAT chooses one point per pin with no two in conflict, with one worker, seed 1 and a limit of 100,000 conflicts from the rule file's `[pinaccess]` section. UNKNOWN at the limit is ERROR.

On a placed DEF, a signal pin takes its net from NETS, and a pin of the same net neither conflicts with it nor blocks it with its metal. Pin access is judged on the DEF before routing, so its wires are never read.

Each pin's constraint is guarded by an assumption. An infeasible row gives a core, which is made minimal by dropping each pin in turn, recorded, released, and the row is solved again until the rest solves or 50 cores are found (ERROR). A core with a pin of one of our cells fails the row. A core of kit pins alone is listed with `kit` and does not fail, and it never hides one of ours. z3 solves the same model on the whole row and confirms each core unsatisfiable on its own, and a differing verdict is ERROR. The exit codes and the JSON report (`build/ifacelint/ROW.pinaccess.json`, with every pin's count of access points) follow `ifacelint check`.

```
$ ifacelint pinaccess tests/cases/ifacelint/example.toml
tests/cases/ifacelint/example.toml: 8 cells, 8 signal pins, 37 access points, 0 conflicting pairs
pinaccess PASS: 0 cores on own cells, 0 on kit cells; CP-SAT used 0 conflicts in 1 solve, z3 agreed in 1 check
IFACELINT PASS
```

With the pin_shrunk fault planted, the test cell pa_pair between two kit cells gives:

```
$ ifacelint pinaccess tests/cases/pinaccess/pair.toml
tests/cases/pinaccess/pair.toml: 3 cells, 7 signal pins, 30 access points, 3 conflicting pairs
pinaccess FAIL: 1 core on own cells, 0 on kit cells; CP-SAT used 0 conflicts in 4 solves, z3 agreed in 3 checks
  core 1 of 2 pins: pa_pair at (1.380, 0.000) pin A at (2.070, 1.190) with 1 access point; pa_pair at (1.380, 0.000) pin B at (2.070, 1.530) with 1 access point
IFACELINT FAIL
```

The rows of `tests/cases/pinaccess/` solve with no core: each of our cells alone, every pair in both orders and flips, each between kit cells and taps (`acceptance.toml`), and dense rows of 138 and 1,057 cells of ours and the kit's. Kit rows are judged in `reports/pinaccess_kit.md`, OpenROAD's `pin_access` counts are set beside ours in `reports/pinaccess_openroad.md`, and the two are timed on rows of 100 to 10,000 cells in `reports/pinaccess_speed.md`.

Findings on the kit's own cells in rows of inv_1, nand2_1, dfxtp_1, fa_1, mux2_1, tapvpwrvgnd_1 and lpflow_lsbuf_lh_isowell_tap_1 are classified in `reports/ifacelint_kit.md`.

## Levels

`ifacelint levels NETLIST --liberty LIB --levels LEVELS.toml` judges the supply level of every net of a block's gate-level netlist, such as ORFS's `1_synth.v` or `6_final.v`. yosys reads the netlist and flattens it, so that an `assign` joins two names of one net. The Liberty files are those of one corner, one `--liberty` for each library. Only their headers and the cells that the netlist uses are parsed, after a check that the braces of the whole file close its library.

A net's driver is at the voltage of its output pin's related_power_pin, found through the cell's pg_pin voltage_name in the voltage_map of the cell's own Liberty, or at the stated level of a block input. A receiver accepts its input_signal_level where it has one, else the voltage of its related_power_pin, and a block output accepts its stated level. Levels are equal within 0.5 mV. A 0.5 V net into a kit cell therefore fails, and so does a VPWR net into a VDDL input that is no isolation or level-shifter data pin. A net with receivers and no driver, an input left open and a constant on an input are findings too, since a constant has no supply and the block must use tie cells. Supply pins in a powered netlist are not signals, and cells with no signal pins (taps, fill, decaps) have nothing to judge.

The levels file holds one table, `[ports]`, which gives every port of the top module a supply that the voltage maps define. A bus takes one entry for all its bits or one for each bit.

```
[ports]
clk = "VPWR"
event_in = "VDDL"
"data[0]" = "VDDL"
"data[1]" = "VPWR"
```

| Verdict | When |
|---|---|
| FAIL | a finding touches one of our cells or a block port |
| PASS | no finding, or findings on kit cells alone, which are listed with `kit` |
| ERROR | yosys is missing or cannot read the netlist, a file is missing or garbled, the levels file leaves a port out, names a supply that no voltage_map defines or holds an unknown key, a cell is in no Liberty, a pin needs a related_power_pin that it lacks, a net has two drivers, or two Liberty files give one supply two voltages (corners were mixed) |

The exit codes follow `ifacelint check`, and the JSON report goes to `build/ifacelint/NETLIST.levels.json`. A kit buffer between inv_lv_x1 and lsup_x1 fails twice:

```
$ ifacelint levels tests/cases/levels/kit_between.v --liberty lib/dual_tt_025C_1v80_0v50.lib \
    --liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    --levels tests/cases/levels/kit_between.toml
tests/cases/levels/kit_between.v: 3 instances, 4 nets, 2 ports
levels FAIL: 2 on own cells, 0 on kit cells
  levels: net event_n driven by u_inv/Y at 0.500 V (VDDL of inv_lv_x1), received by u_buf/A at 1.800 V (VPWR of sky130_fd_sc_hd__buf_1)
  levels: net n_3 driven by u_buf/X at 1.800 V (VPWR of sky130_fd_sc_hd__buf_1), received by u_ls/A at 0.500 V (input_signal_level VDDL of lsup_x1)
IFACELINT FAIL
```

## The routed block

aon_bridge carries sensor events from the always-on domain into a VPWR counter and a command back. An event on `event_in` passes two inv_lv_x1 and is shifted up by lsup_x1, then synchronised by three sky130_fd_sc_hd flip-flops and counted on its rising edge. The command register drives isolo_x1, which clamps `cmd_out` low while `iso_sleep` is asserted. Every row cell of the library is used, tap_dw as the taps and the endcaps.

| Port | Direction | Level | Function |
|---|---|---|---|
| `clk` | input | VPWR | clock of the counter and the command register, 20 ns |
| `rst_n` | input | VPWR | asynchronous reset, active low, held until VDDL and VPWR have settled |
| `event_in` | input | VDDL | sensor event, asynchronous to `clk` |
| `iso_sleep` | input | VDDL | clamps `cmd_out` low while asserted |
| `cmd_load` | input | VPWR | loads `cmd_in` into the command register |
| `cmd_in` | input | VPWR | command bit |
| `count[3:0]` | output | VPWR | events counted |
| `cmd_out` | output | VDDL | command to the always-on domain |

`make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` on the sky130hd platform in place, with `block/config.mk`, into `build/block/`. Our committed LEF and tt Liberty and the GDS from `make views` come in through the flow's ADDITIONAL_* variables, and unithddbl through ADDITIONAL_SITES. The steps of our own are:

- `block/dont_touch.tcl` joins the supply pins and then marks our instances and every net on their pins dont_touch, before any repair step, so that no kit buffer or resize reaches a 0.5 V net. Our cells are also dont_use, and the ports are not buffered.
- `block/tapcell.tcl` places the low-side cells side by side on the first row pair, from the first site after the endcap, and fixes them. tapcell then puts tap_dw every 14 um and at both ends of every row, because a low-side cell's side well is narrower than nwell.1 without a neighbour. The first low-side cell thus stands on the first free site of its rows.
- `block/pdn.tcl` is the platform's grid with a global connection for VDDL. pdngen draws nothing on VDDL.
- `block/vddl.tcl` runs after detailed placement. It reads each low-side instance's VDDL pin through odb, draws one met2 wire per row pair from the first to the last low-side cell, and ties the wires through via2 and via3 to a met4 strap that runs to the VDDL pin at the bottom edge of the die. It stops the flow when the bars of one row pair do not line up, a VDDL pin is off the VDDL net or no met4 track is free.

`make blockcheck` judges the levels of the synthesised and the routed netlist with `ifacelint levels` against `block/levels.toml`, runs `ifacelint check` on the filled and routed DEF, and `ifacelint pinaccess` and `ifacelint taps` on the placed DEF before routing (`build/block/aon_bridge_placed.def`, written from the flow's `3_place.odb`). It also writes `build/block/aon_bridge.md`, which fails on a negative slack at tt or ss. Our cells must have no finding, and findings on kit cells are listed with `kit`. `signoff run` takes the block's DRC and LVS in its routed check. `reports/aon_bridge.md` holds the cells, area, VDDL wires, timing and flow time of one run, with the command and commit that made it.

Timing uses OpenSTA on the routed netlist and the flow's SPEF, at tt with the kit's tt_025C_1v80 and our tt Liberty, and at ss with the kit's ss_100C_1v60, its nearest slow corner, and our ss_025C_1v62_0v50. The temperatures differ at ss (100 C against 25 C). `event_in`, `iso_sleep` and `cmd_out` are asynchronous to `clk`, so `block/constraint.sdc` bounds the paths from and to them at 2 us instead of timing them against the clock.

A picture of the routed block is drawn from its GDS by KLayout:

```
klayout -zz -r block/picture.py
```

It writes `build/block/aon_bridge.png`, which is not committed.

## Tools

The machine provides Magic, Netgen, ngspice 45 with its shared library libngspice, KLayout, OpenROAD, Yosys and the sign-off command `signoff` (see `signoff help`). `ifacelint levels` reads netlists with Yosys. The characteriser drives libngspice through ctypes, one session per cell and corner. The SKY130 kit is read in place from `$PDK_ROOT/sky130A`.

`signoff run signoff/cells.toml` is the project's sign-off. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that all that failed stands on `signoff/pending`, and no release is cut while that list holds a row.

## Python packages

The package is installed in editable mode into the machine's Python 3.11. Its dependencies are klayout, gdstk, ortools, z3-solver, networkx, liberty-parser and pytest. All are served from PyPI under the names in the statement of work (liberty-parser is the PyPI name), so none stands in for another.

## Folders

| Folder | Contents |
|---|---|
| `template/` | rule file of the row template |
| `cellgen/` | gdstk layout generator, one module per cell |
| `cells/` | SPICE schematic of each cell, written apart from the layout |
| `ifacelint/` | the QA kit |
| `characterise/` | ngspice characteriser, Liberty and Verilog writers, and `cells.toml`, which gives each cell's pins, function and index points |
| `benches/` | ngspice benches for the specification rows |
| `block/` | the routed block aon_bridge: RTL, flow configuration, our flow steps, constraints, port levels and its report |
| `lef/`, `lib/`, `verilog/` | committed views |
| `signoff/` | signoff configuration and the pending list |
| `reports/` | short reports, each naming the command and commit that made it |
| `tests/` | pytest suite, with `cases/` for inputs we write (row files in `cases/ifacelint/` and `cases/pinaccess/`, netlists and levels files in `cases/levels/`, DEFs in `cases/def/` and `cases/vddl/`), `fixtures/` for files from elsewhere (outputs of one aon_bridge run in `fixtures/block/`) and `faults/` for planted-bug patches |
| `doc/` | design review table, datasheet and budgets |

GDS, extracted netlists, waveforms and routed results stay in `build/` and are never committed, apart from the few outputs of one aon_bridge run that the tests read from `tests/fixtures/block/`.

## Commands

| Command | Does |
|---|---|
| `make` | installs the Python packages once, builds GDS and LEF of every cell, extracts their netlists and characterises them into `build/lib` and `build/verilog` |
| `make test` | prints `signoff/pending`, then `make`, `make block`, `make blockcheck`, `python3 -m ifacelint original`, pytest and `signoff run signoff/cells.toml` |
| `make block` | places and routes aon_bridge with OpenROAD-flow-scripts into `build/block/` |
| `make blockcheck` | the level rule on the block's synthesised and routed netlists, `ifacelint check` on its routed DEF, pin access and tap spacing on its placed DEF, and its timing report in `build/block/aon_bridge.md` |
| `make views CELLS=...` | GDS and LEF of the named cells only, as used by the layout faults |
| `make check` | `ifacelint check` on the example row, `tests/cases/ifacelint/example.toml` |
| `make pinaccess` | `ifacelint pinaccess` on the example row, after `make testcells`, which builds the test cells of the pin access faults into `build/testcells` |
| `make lef` | copies the rebuilt LEF into `lef/` after a layout change |
| `make extract` | `signoff extract`, which writes `build/extracted/CELL.spice` |
| `make characterise` | `python3 -m characterise`: extraction, one ngspice session per cell and corner in parallel, then Liberty and Verilog |
| `make liberty` | copies the rebuilt Liberty and Verilog into `lib/` and `verilog/` after a change |
| `python3 -m characterise.shifter vddl_sweep --corner tt` | a command bench of lsup_x1 by hand (also `powerup`, and `--extracted` for the extracted netlists) |
| `python3 -m characterise.isolation --corner tt` | the iso_float bench of isolo_x1 by hand (`--extracted` for the extracted netlist, `--tenth` for a tenth of its step) |
| `python3 -m characterise.tap --corner tt` | the tap bench by hand, on the extracted tap_dw with its n-well junction |
| `ifacelint check ROW` | one verdict per rule on a row file, with a JSON report in `build/ifacelint/` |
| `ifacelint pinaccess ROW` | an access point for every signal pin of a row file, or the cores of pins that cannot all be served, with a JSON report in `build/ifacelint/` |
| `ifacelint levels NETLIST --liberty LIB --levels LEVELS.toml` | the supply level of every net of a block's netlist against the level that each receiver accepts, with a JSON report in `build/ifacelint/` |
| `ifacelint taps BLOCK.def` | a tap within the rule file's distance of every placed cell with diffusion, in each row it spans, with a JSON report in `build/ifacelint/` |
| `python3 -m ifacelint original signoff/cells.toml` | compares each cell with no device with the kit's cells of its size, as signoff's original check does not |
| `python3 -m characterise.lsup_study` | the circuit study of lsup_x1, `reports/lsup_x1_study.md` |
| `python3 -m characterise.lsup_compare` | lsup_x1 beside the kit's level shifters, `reports/lsup_x1.md`, after `make` |
| `python3 -m characterise.isolo_compare` | isolo_x1 beside the kit's lpflow_inputiso0p_1, `reports/isolo_x1.md`, after `make` |
| `python3 block/report.py` | the block note `reports/aon_bridge.md`, after `make block` |
| `klayout -zz -r block/picture.py` | a picture of the routed block, `build/block/aon_bridge.png` |

Each step's elapsed time is appended to `build/times.txt`.
