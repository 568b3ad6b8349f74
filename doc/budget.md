# Budget

The CI budget is 60 minutes for the whole of `.ci/run`. Each step below was timed by the Makefile into `build/times.txt`, in two runs of `bash .ci/run` with `CI=true`, an empty HOME and no standard input, each on a fresh clone of commit 4440a3d with a copy of shared/ beside it. The first run had the whole machine (8 cores), the second ran under `taskset -c 0,1`.

## Steps

| Step | Command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install | `pip install -e .` (packages already in pip's reach) | 8 | 8 |
| build | `python3 -m cellgen` for tap_dw and inv_lv_x1 | 0 | 0 |
| characterise | `python3 -m characterise`, with `signoff extract` and inv_lv_x1 at tt and ss | 25 | 26 |
| pytest | 164 tests, ngspice runs included | 42 | 41 |
| signoff run | whole, `signoff/cells.toml` | 10 | 17 |
| total | `.ci/run` | 85 | 92 |

The install step was measured on a machine whose pip already held the packages. On a new machine the download of ortools, z3-solver and klayout comes on top, and has not been timed here.

## Characterisation

The characteriser runs one ngspice session per cell and corner, and runs the sessions side by side up to the number of cores it may use. inv_lv_x1 has two sessions, so the step takes as long as its slower one on 2 cores as on 8.

| Session | Transients | Time (s) |
|---|---|---|
| inv_lv_x1, tt | 101 | 15.6 |
| inv_lv_x1, ss | 104 | 21.5 |

These are two `python3 -m characterise.session` runs side by side at commit 4440a3d, with nothing else running. Each session spends about 7 s loading the kit's models. The rest comes to about 0.09 s a transient at tt and 0.14 s at ss, for 98 table points and two leakage states a corner. In CI the step also holds the extraction and the Liberty and Verilog writers.

The architecture's cell table holds eight cells with signal pins. The six with one input have two edge tables each and the two isolation cells four each (A and SLEEP), so 20 tables of 49 points make about 1,000 transients a corner. At the rates above that is about 90 s at tt and 140 s at ss, plus 16 model loads of 7 s, or about 6 minutes of one core. On 2 cores that is about 3 minutes, within the architecture's 20 minutes. lsup_x1 has not been simulated yet, and its transients may be slower, so we allow twice that until its sessions are timed.

## signoff run by check

signoff runs its checks side by side, so these times overlap and do not add up to the total.

| Check | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc | 7 | 7 |
| abutment | 9 | 9 |
| lvs | 2 | 2 |
| pex | 2 | 2 |
| lef | 2 | 2 |
| original | 1 | 1 |
| liberty | 1 | 1 |
| logic | 3 | 10 |
| arcs | 5 | 11 |
| spec (vtc and tap benches, tt and ss, 30 mismatch samples) | 5 | 16 |
| lock, rebuilt | 1 | 1 |

routed and goals did not run, because the block and lsup_x1 are not built yet. Their rows stand on `signoff/pending`.

## Estimates still open

| Item | Estimate | Basis |
|---|---|---|
| aon_bridge through the flow | 5 min | small ORFS blocks take 1 to 3 min |
| inv_lv_x1 sizing sweep | 34 s on 8 cores, 35 s on 2 | `python3 characterise/vtc_sizing.py --confirm ss`, 64 widths in one ngspice session and the two-method check at tt and ss, run when the size is chosen and not part of CI |
| comparison report | 28 s on 8 cores | `python3 -m characterise.compare --report reports/inv_lv_x1.md`, five ngspice sessions, run when the report is renewed and not part of CI |
