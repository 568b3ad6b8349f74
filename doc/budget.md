# Budget

The CI budget is 60 minutes for the whole of `.ci/run`. Each step below was timed by the Makefile into `build/times.txt`, in two runs of `bash .ci/run` with `CI=true`, an empty HOME and no standard input, each on a fresh clone with a copy of shared/ beside it. The 8-core run had the whole machine and ran on commit 1231025. The 2-core run ran under `taskset -c 0,1` on commit 012c701, which differs from 1231025 only in the core count that `block/report.py` prints.

## Steps

| Step | Command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install | `pip install -e .` (packages already in pip's reach) | 8 | 10 |
| build | `python3 -m cellgen` for tap_dw, inv_lv_x1, lsup_x1 and isolo_x1 | 0 | 1 |
| check | `python3 -m ifacelint check` on the example row | 6 | 6 |
| testcells | the test cells of the pin access faults | 0 | 0 |
| pinaccess | `python3 -m ifacelint pinaccess` on the example row | 5 | 5 |
| characterise | `python3 -m characterise`, with `signoff extract`, inv_lv_x1, lsup_x1 and isolo_x1 at tt and ss | 203 | 327 |
| block | `make block`, aon_bridge through OpenROAD-flow-scripts with NUM_CORES from `nproc`, and the placed DEF | 81 | 81 |
| levels | `ifacelint levels` on the synthesised and on the routed netlist | 7 | 5 |
| block rules | `ifacelint check` on the routed DEF | 6 | 5 |
| block pin access | `ifacelint pinaccess` on the placed DEF | 6 | 4 |
| block taps | `ifacelint taps` on the placed DEF | 4 | 4 |
| block report | `python3 block/report.py`, OpenSTA at tt and ss and the database figures | 3 | 3 |
| original | `python3 -m ifacelint original`, cells with no device against the kit | 2 | 3 |
| pytest | 1,040 tests, ngspice runs, the ifacelint acceptance, stacked and pin access rows, the level rule on netlists and the VDDL script on small designs included | 263 | 230 |
| signoff run | whole, `signoff/cells.toml`, with its seven faults and the routed check | 58 | 130 |
| total | `.ci/run` | 653 | 814 |

The install step was measured on a machine whose pip already held the packages. On a new machine the download of ortools, z3-solver and klayout comes on top, and has not been timed here.

The flow of aon_bridge took 81 s in both runs, so on a netlist of 24 instances the extra cores did not shorten it. The flow's own table of stage times sums to 39 s on 8 cores and 44 s on 2, and the rest is the start of each stage and the writing of the placed DEF.

The characterisation step took 203 s on 8 cores here, against 141 s at commit d6cf207 with the same characteriser. The step is as long as its slowest session, isolo_x1 at ss, and the ngspice rate of the machine varies between runs.

pytest took longer on 8 cores than on 2 in these runs, with the same 1,040 tests. Its tests run one after the other, so the machine's speed on one thread sets its time, and that varied between the runs.

## Characterisation

The characteriser runs one ngspice session per cell and corner, and runs the sessions side by side up to the number of cores it may use. On 8 cores the step takes as long as its slowest session, isolo_x1 at ss. On 2 cores the six sessions share the cores.

| Session | Transients | Time (s) |
|---|---|---|
| inv_lv_x1, tt | 101 | 15.6 |
| inv_lv_x1, ss | 104 | 21.5 |
| lsup_x1, tt | 103 | 42.9 |
| lsup_x1, ss | 116 | 71.5 |
| isolo_x1, tt | 211 | 54.8 |
| isolo_x1, ss | 219 | 119.6 |

The inv_lv_x1 rows are two `python3 -m characterise.session` runs side by side at commit 4440a3d. The lsup_x1 rows are two such runs at commit 17c4a48 and the isolo_x1 rows two at commit 2af5354, each pinned to a core of its own by `taskset` while a 2-core CI run held cores 0 and 1. Each session spends about 7 s loading the kit's models. The rest comes to about 0.09 s a transient for inv_lv_x1 at tt and 0.14 s at ss, 0.35 s and 0.56 s for lsup_x1, whose sub-ns output edges after slow input ramps take small time steps, and 0.23 s and 0.51 s for isolo_x1. isolo_x1 has four tables against two, so it runs twice the transients.

The architecture's cell table holds eight cells with signal pins, 20 tables of 49 points, or about 1,000 transients a corner. We take the rates of lsup_x1 for lsup_x1 and lsup_x2 (4 tables), those of isolo_x1 for isolo_x1 and isohi_x1 (8 tables) and those of inv_lv_x1 for the other 8 tables. That is about 200 s for the up-shifters, 320 s for the isolation cells and 100 s for the rest, plus 16 model loads of 7 s, or about 12 minutes of one core. On 2 cores that is about 6 minutes, within the architecture's 20 minutes.

## signoff run by check

signoff runs its checks side by side, so these times overlap and do not add up to the total. The figures are those of the two runs above.

| Check | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc | 10 | 9 |
| abutment | 16 | 24 |
| lvs | 2 | 4 |
| pex | 2 | 4 |
| lef | 3 | 4 |
| original | 2 | 4 |
| liberty | 2 | 3 |
| logic | 5 | 18 |
| arcs | 10 | 28 |
| spec (vtc, tap, lsup, iso_float, vddl_sweep and powerup benches, tt and ss, 30 mismatch samples of vtc and lsup) | 42 | 91 |
| routed (DRC with KLayout and Magic, and LVS, of the routed aon_bridge) | 10 | 16 |
| faults (three layout faults of inv_lv_x1 and one of lsup_x1, each `make views lef CELLS=...` and `ifacelint check`, the two pin access faults, and the level fault, `make -C block clean_synth synth` and `make levels-synth`) | 15 | 37 |
| lock, rebuilt | 0, 2 | 0, 1 |

The spec and goals checks stay open on the rows of `signoff/pending`.

## ifacelint on a large row

The plan's goal is an `ifacelint check` of a 1,000-cell row that is faster than the kit's KLayout DRC deck on the same row. In `reports/ifacelint_speed.md` (commit 989361b, one run each) ifacelint took 5.1 s and the deck with its front-end rules 125.0 s, and ifacelint took 42.9 s on 10,000 cells. This benchmark does not run in CI.

`ifacelint pinaccess` took 5.8 s on 1,057 cells and 31.5 s on 10,063 cells, against 55.5 s and 217.4 s for OpenROAD's `pin_access` on the same rows, in `reports/pinaccess_speed.md` (commit a939c0c, one run each). This benchmark does not run in CI either.

## Estimates still open

| Item | Estimate | Basis |
|---|---|---|
| inv_lv_x1 sizing sweep | 34 s on 8 cores, 35 s on 2 | `python3 characterise/vtc_sizing.py --confirm ss`, 64 widths in one ngspice session and the two-method check at tt and ss, run when the size is chosen and not part of CI |
| comparison report | 28 s on 8 cores | `python3 -m characterise.compare --report reports/inv_lv_x1.md`, five ngspice sessions, run when the report is renewed and not part of CI |
| lsup_x1 comparison report | 119 s on 4 workers | `python3 -m characterise.lsup_compare --jobs 4` at commit 703b537, with two kit bisections and the lsup bench, run when the report is renewed and not part of CI |
| isolo_x1 comparison report | 4 s | `python3 -m characterise.isolo_compare` at commit b77c283, both cells extracted and one bench each with at most 3 ngspice runs at a time, run when the report is renewed and not part of CI |
| lsup_x1 circuit study | 69 s on 4 workers | `python3 -m characterise.lsup_study --jobs 4` at commit eaae9a2, 36 sizing runs and every bench of three candidates at tt and ss, run when the study is renewed and not part of CI |
| pin access speed benchmark | about 6 min | `python3 -m ifacelint.pinaccess_speed` at commit a939c0c, ifacelint and OpenROAD one after the other on rows of 138, 1,057 and 10,063 cells, run when the report is renewed and not part of CI |
| pin access comparison | about 3 min | `python3 -m ifacelint.pinaccess_compare` on six row files at commit a939c0c, one OpenROAD run each, run when the report is renewed and not part of CI |
| ifacelint speed benchmark | about 4 min | `python3 -m ifacelint.speed` at commit 989361b, three `ifacelint check` runs and the kit's deck on 1,000 cells, run when the report is renewed and not part of CI |
