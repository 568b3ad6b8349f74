# ifacelint

ifacelint is a Python QA kit for standard-cell libraries, which checks the template rules of a row and exact pin access beyond the kit's own DRC and LVS decks. We prove it on our own dual-supply SKY130 library, with always-on cells on VDDL = 0.5 V that abut sky130_fd_sc_hd cells on VPWR = 1.8 V.

## Set-up

Two commands set up a fresh machine and run the work, from the project's root:

```
make
make test
```

`make` installs the Python packages and runs the main job on the embedded default library (`tap_dw`, `inv_lv_x1`, `lsup_x1` and `isolo_x1`), building the GDS and LEF of every cell, extracting their netlists and characterising them into Liberty at tt and ss and Verilog models. `make test` does the same, then runs the originality check of cells with no device, pytest and the sign-off, and prints `signoff/pending`. `.ci/run` installs make, patch and git where they are missing, checks for the tools below and runs `make test`.

## Tools

The machine provides Magic, Netgen, ngspice 45 with its shared library libngspice, KLayout, OpenROAD and the sign-off command `signoff` (see `signoff help`). The characteriser drives libngspice through ctypes, one session per cell and corner. The SKY130 kit is read in place from `$PDK_ROOT/sky130A`.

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
| `lef/`, `lib/`, `verilog/` | committed views |
| `signoff/` | signoff configuration and the pending list |
| `reports/` | short reports, each naming the command and commit that made it |
| `tests/` | pytest suite, with `cases/` for inputs we write, `fixtures/` for files from elsewhere and `faults/` for planted-bug patches |
| `doc/` | design review table, datasheet and budgets |

GDS, extracted netlists, waveforms and routed results stay in `build/` and are never committed.

## Commands

| Command | Does |
|---|---|
| `make` | installs the Python packages once, builds GDS and LEF of every cell, extracts their netlists and characterises them into `build/lib` and `build/verilog` |
| `make test` | `make`, then `python3 -m ifacelint original`, pytest and `signoff run signoff/cells.toml`, and prints `signoff/pending` |
| `make views CELLS=...` | GDS and LEF of the named cells only, as used by the layout faults |
| `make lef` | copies the rebuilt LEF into `lef/` after a layout change |
| `make extract` | `signoff extract`, which writes `build/extracted/CELL.spice` |
| `make characterise` | `python3 -m characterise`: extraction, one ngspice session per cell and corner in parallel, then Liberty and Verilog |
| `make liberty` | copies the rebuilt Liberty and Verilog into `lib/` and `verilog/` after a change |
| `python3 -m characterise.shifter vddl_sweep --corner tt` | a command bench of lsup_x1 by hand (also `powerup`, and `--extracted` for the extracted netlists) |
| `python3 -m characterise.isolation --corner tt` | the iso_float bench of isolo_x1 by hand (`--extracted` for the extracted netlist, `--tenth` for a tenth of its step) |
| `python3 -m characterise.tap --corner tt` | the tap bench by hand, on the extracted tap_dw with its n-well junction |
| `python3 -m ifacelint original signoff/cells.toml` | compares each cell with no device with the kit's cells of its size, as signoff's original check does not |
| `python3 -m characterise.lsup_study` | the circuit study of lsup_x1, `reports/lsup_x1_study.md` |
| `python3 -m characterise.lsup_compare` | lsup_x1 beside the kit's level shifters, `reports/lsup_x1.md`, after `make` |
| `python3 -m characterise.isolo_compare` | isolo_x1 beside the kit's lpflow_inputiso0p_1, `reports/isolo_x1.md`, after `make` |

Each step's elapsed time is appended to `build/times.txt`.
