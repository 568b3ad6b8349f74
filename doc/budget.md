# Budget

The CI budget is 60 minutes for the whole of `.ci/run`. Each step below was timed by the Makefile into `build/times.txt`, in two runs of `bash .ci/run` with `CI=true` and an empty HOME, each on a fresh clone of commit 385bdd6. The first run had the whole machine (8 cores), the second ran under `taskset -c 0,1`.

## Steps

| Step | Command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install | `pip install -e .` (packages already in pip's reach) | 7 | 8 |
| build | `python3 -m cellgen` for tap_dw and inv_lv_x1 | 1 | 1 |
| extract | `signoff extract` for both cells | 1 | 1 |
| pytest | 49 tests, ngspice runs included | 21 | 25 |
| signoff run | whole, `signoff/cells.toml` | 9 | 12 |
| total | `.ci/run` | 39 | 47 |

The install step was measured on a machine whose pip already held the packages. On a new machine the download of ortools, z3-solver and klayout comes on top, and has not been timed here.

## signoff run by check

signoff runs its checks side by side, so these times overlap and do not add up to the total.

| Check | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc | 6 | 8 |
| abutment | 8 | 10 |
| lvs | 2 | 2 |
| pex | 2 | 2 |
| lef | 2 | 2 |
| original | 2 | 2 |
| logic | 2 | 11 |
| spec (vtc and tap benches, tt and ss) | 2 | 11 |
| lock, rebuilt | 0 | 0 |

liberty, arcs, routed and goals did not run, because the Liberty views, the block and lsup_x1 are not built yet. Their rows stand on `signoff/pending`.

## Estimates still open

| Item | Estimate | Basis |
|---|---|---|
| characterisation, all cells, both corners | 20 min on 2 cores | the architecture's estimate, to be replaced when the characteriser runs in CI |
| aon_bridge through the flow | 5 min | small ORFS blocks take 1 to 3 min |
| inv_lv_x1 sizing sweep | 34 s on 8 cores, 35 s on 2 | `python3 characterise/vtc_sizing.py --confirm ss`, 64 widths in one ngspice session and the two-method check at tt and ss, run when the size is chosen and not part of CI |
