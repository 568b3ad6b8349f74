# Budget

The CI budget is 60 minutes for the whole of `.ci/run`. Each step below was timed by the Makefile into `build/times.txt`, in two runs of `bash .ci/run` with `CI=true`, an empty HOME and no standard input, each on a fresh clone with a copy of shared/ beside it. The first run had the whole machine (8 cores) at commit e6e3fd6, the second ran under `taskset -c 0,1` at commit 17c4a48, which differs from it only in `doc/`.

## Steps

| Step | Command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install | `pip install -e .` (packages already in pip's reach) | 7 | 7 |
| build | `python3 -m cellgen` for tap_dw, inv_lv_x1 and lsup_x1 | 0 | 1 |
| characterise | `python3 -m characterise`, with `signoff extract`, inv_lv_x1 and lsup_x1 at tt and ss | 70 | 87 |
| pytest | 239 tests, ngspice runs included | 52 | 49 |
| signoff run | whole, `signoff/cells.toml` | 34 | 63 |
| total | `.ci/run` | 163 | 208 |

The install step was measured on a machine whose pip already held the packages. On a new machine the download of ortools, z3-solver and klayout comes on top, and has not been timed here.

## Characterisation

The characteriser runs one ngspice session per cell and corner, and runs the sessions side by side up to the number of cores it may use. On 8 cores the step takes as long as its slowest session, lsup_x1 at ss. On 2 cores the four sessions share the cores.

| Session | Transients | Time (s) |
|---|---|---|
| inv_lv_x1, tt | 101 | 15.6 |
| inv_lv_x1, ss | 104 | 21.5 |
| lsup_x1, tt | 103 | 42.9 |
| lsup_x1, ss | 116 | 71.5 |

The inv_lv_x1 rows are two `python3 -m characterise.session` runs side by side at commit 4440a3d. The lsup_x1 rows are two such runs at commit 17c4a48, each pinned to a core of its own by `taskset` while the 2-core CI run held cores 0 and 1. Each session spends about 7 s loading the kit's models. The rest comes to about 0.09 s a transient for inv_lv_x1 at tt and 0.14 s at ss, and 0.35 s and 0.56 s for lsup_x1, whose extracted netlist holds 16 devices and whose sub-ns output edges after slow input ramps take small time steps.

The architecture's cell table holds eight cells with signal pins, 20 tables of 49 points, or about 1,000 transients a corner. Taking the rates of lsup_x1 for lsup_x1 and lsup_x2 (4 tables) and those of inv_lv_x1 for the other 16 tables, that is about 180 s for the two up-shifters and 180 s for the rest, plus 16 model loads of 7 s, or about 8 minutes of one core. On 2 cores that is about 4 minutes, within the architecture's 20 minutes.

## signoff run by check

signoff runs its checks side by side, so these times overlap and do not add up to the total.

| Check | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc | 6 | 6 |
| abutment | 11 | 12 |
| lvs | 2 | 3 |
| pex | 2 | 3 |
| lef | 2 | 3 |
| original | 1 | 2 |
| liberty | 2 | 2 |
| logic | 3 | 10 |
| arcs | 5 | 15 |
| spec (vtc, tap, lsup, vddl_sweep and powerup benches, tt and ss, 30 mismatch samples of vtc and lsup) | 32 | 61 |
| lock, rebuilt | 1 | 0 |

routed did not run, because the block is not built yet. Its row stands on `signoff/pending`, as does the area goal of lsup_x1, which goals checked and failed.

## Estimates still open

| Item | Estimate | Basis |
|---|---|---|
| aon_bridge through the flow | 5 min | small ORFS blocks take 1 to 3 min |
| inv_lv_x1 sizing sweep | 34 s on 8 cores, 35 s on 2 | `python3 characterise/vtc_sizing.py --confirm ss`, 64 widths in one ngspice session and the two-method check at tt and ss, run when the size is chosen and not part of CI |
| comparison report | 28 s on 8 cores | `python3 -m characterise.compare --report reports/inv_lv_x1.md`, five ngspice sessions, run when the report is renewed and not part of CI |
| lsup_x1 comparison report | 119 s on 4 workers | `python3 -m characterise.lsup_compare --jobs 4` at commit 703b537, with two kit bisections and the lsup bench, run when the report is renewed and not part of CI |
| lsup_x1 circuit study | 69 s on 4 workers | `python3 -m characterise.lsup_study --jobs 4` at commit eaae9a2, 36 sizing runs and every bench of three candidates at tt and ss, run when the study is renewed and not part of CI |
