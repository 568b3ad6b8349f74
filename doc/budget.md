# Budget

The CI budget is 60 minutes for the whole of `.ci/run`. Each step below was timed by the Makefile into `build/times.txt`, in two runs of `bash .ci/run` with `CI=true`, an empty HOME and no standard input, each on a fresh clone of commit e32acfc with a copy of shared/ beside it. The first run had the whole machine (8 cores), the second ran under `taskset -c 0,1`.

## Steps

| Step | Command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install | `pip install -e .` (packages already in pip's reach) | 10 | 11 |
| build | `python3 -m cellgen` for tap_dw, inv_lv_x1, lsup_x1 and isolo_x1 | 0 | 0 |
| check | `python3 -m ifacelint check` on the example row | 4 | 4 |
| characterise | `python3 -m characterise`, with `signoff extract`, inv_lv_x1, lsup_x1 and isolo_x1 at tt and ss | 215 | 334 |
| original | `python3 -m ifacelint original`, cells with no device against the kit | 1 | 1 |
| pytest | 747 tests, ngspice runs, 147 rows of the ifacelint acceptance and the stacked rows included | 167 | 156 |
| signoff run | whole, `signoff/cells.toml`, with its four faults | 55 | 128 |
| total | `.ci/run` | 453 | 634 |

The install step was measured on a machine whose pip already held the packages. On a new machine the download of ortools, z3-solver and klayout comes on top, and has not been timed here.

The characterisation step took 215 s on 8 cores against 89 s at commit 9b77809, with the same characteriser. After the redraw of issue 14, lsup_x1 runs 106 and 117 transients at tt and ss, against 103 and 116 before, and the other sessions as many as before. Run alone on a free core of this machine, the isolo_x1 session at ss took 164.5 s for its 219 transients and the lsup_x1 session at ss 86.3 s for 116, against 119.6 s and 71.5 s in the table below, so this machine runs ngspice about 1.2 to 1.4 times slower than the one of the earlier runs.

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

signoff runs its checks side by side, so these times overlap and do not add up to the total. The figures are those of the runs at commit e32acfc.

| Check | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc | 10 | 11 |
| abutment | 16 | 22 |
| lvs | 3 | 5 |
| pex | 3 | 5 |
| lef | 4 | 5 |
| original | 2 | 4 |
| liberty | 3 | 3 |
| logic | 5 | 16 |
| arcs | 12 | 26 |
| spec (vtc, tap, lsup, iso_float, vddl_sweep and powerup benches, tt and ss, 30 mismatch samples of vtc and lsup) | 44 | 114 |
| faults (three layout faults of inv_lv_x1 and one of lsup_x1, each `make views lef CELLS=...` and `ifacelint check`) | 10 | 13 |
| lock, rebuilt | 1, 2 | 0, 1 |

routed did not run, because the block is not built yet. Its row stands on `signoff/pending`, as does the area goal of lsup_x1, which goals checked and failed.

## ifacelint on a large row

The plan's goal is an `ifacelint check` of a 1,000-cell row that is faster than the kit's KLayout DRC deck on the same row. In `reports/ifacelint_speed.md` (commit 989361b, one run each) ifacelint took 5.1 s and the deck with its front-end rules 125.0 s, and ifacelint took 42.9 s on 10,000 cells. This benchmark does not run in CI.

## Estimates still open

| Item | Estimate | Basis |
|---|---|---|
| aon_bridge through the flow | 5 min | small ORFS blocks take 1 to 3 min |
| inv_lv_x1 sizing sweep | 34 s on 8 cores, 35 s on 2 | `python3 characterise/vtc_sizing.py --confirm ss`, 64 widths in one ngspice session and the two-method check at tt and ss, run when the size is chosen and not part of CI |
| comparison report | 28 s on 8 cores | `python3 -m characterise.compare --report reports/inv_lv_x1.md`, five ngspice sessions, run when the report is renewed and not part of CI |
| lsup_x1 comparison report | 119 s on 4 workers | `python3 -m characterise.lsup_compare --jobs 4` at commit 703b537, with two kit bisections and the lsup bench, run when the report is renewed and not part of CI |
| isolo_x1 comparison report | 4 s | `python3 -m characterise.isolo_compare` at commit b77c283, both cells extracted and one bench each with at most 3 ngspice runs at a time, run when the report is renewed and not part of CI |
| lsup_x1 circuit study | 69 s on 4 workers | `python3 -m characterise.lsup_study --jobs 4` at commit eaae9a2, 36 sizing runs and every bench of three candidates at tt and ss, run when the study is renewed and not part of CI |
| ifacelint speed benchmark | about 4 min | `python3 -m ifacelint.speed` at commit 989361b, three `ifacelint check` runs and the kit's deck on 1,000 cells, run when the report is renewed and not part of CI |
