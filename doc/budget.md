# Budget

The CI budget is 60 minutes for the whole of `.ci/run`. Each step below was timed by the Makefile into `build/times.txt`, in two runs of `bash .ci/run` with `CI=true`, an empty HOME and no standard input, each on a fresh clone with a copy of shared/ beside it. The first run had the whole machine (8 cores) at commit 9b77809, the second ran under `taskset -c 0,1` at commit 2af5354, which differs from it only in `doc/`.

## Steps

| Step | Command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install | `pip install -e .` (packages already in pip's reach) | 6 | 7 |
| build | `python3 -m cellgen` for tap_dw, inv_lv_x1, lsup_x1 and isolo_x1 | 0 | 0 |
| characterise | `python3 -m characterise`, with `signoff extract`, inv_lv_x1, lsup_x1 and isolo_x1 at tt and ss | 89 | 184 |
| original | `python3 -m ifacelint original`, cells with no device against the kit | 0 | 1 |
| pytest | 391 tests, ngspice runs included | 54 | 57 |
| signoff run | whole, `signoff/cells.toml` | 31 | 65 |
| total | `.ci/run` | 180 | 314 |

The install step was measured on a machine whose pip already held the packages. On a new machine the download of ortools, z3-solver and klayout comes on top, and has not been timed here.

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

signoff runs its checks side by side, so these times overlap and do not add up to the total.

| Check | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc | 6 | 5 |
| abutment | 11 | 10 |
| lvs | 2 | 3 |
| pex | 2 | 3 |
| lef | 2 | 3 |
| original | 1 | 1 |
| liberty | 2 | 2 |
| logic | 5 | 12 |
| arcs | 7 | 15 |
| spec (vtc, tap, lsup, iso_float, vddl_sweep and powerup benches, tt and ss, 30 mismatch samples of vtc and lsup) | 30 | 63 |
| lock, rebuilt | 1 | 1 |

routed did not run, because the block is not built yet. Its row stands on `signoff/pending`, as does the area goal of lsup_x1, which goals checked and failed.

## Estimates still open

| Item | Estimate | Basis |
|---|---|---|
| aon_bridge through the flow | 5 min | small ORFS blocks take 1 to 3 min |
| inv_lv_x1 sizing sweep | 34 s on 8 cores, 35 s on 2 | `python3 characterise/vtc_sizing.py --confirm ss`, 64 widths in one ngspice session and the two-method check at tt and ss, run when the size is chosen and not part of CI |
| comparison report | 28 s on 8 cores | `python3 -m characterise.compare --report reports/inv_lv_x1.md`, five ngspice sessions, run when the report is renewed and not part of CI |
| lsup_x1 comparison report | 119 s on 4 workers | `python3 -m characterise.lsup_compare --jobs 4` at commit 703b537, with two kit bisections and the lsup bench, run when the report is renewed and not part of CI |
| isolo_x1 comparison report | 4 s | `python3 -m characterise.isolo_compare` at commit b77c283, both cells extracted and one bench each with at most 3 ngspice runs at a time, run when the report is renewed and not part of CI |
| lsup_x1 circuit study | 69 s on 4 workers | `python3 -m characterise.lsup_study --jobs 4` at commit eaae9a2, 36 sizing runs and every bench of three candidates at tt and ss, run when the study is renewed and not part of CI |
