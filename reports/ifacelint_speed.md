# ifacelint speed

We timed `python3 -m ifacelint check` on rows of 100, 1,000 and 10,000 abutted cells, and the kit's KLayout DRC deck on the row of 1,000, one after the other on the same machine in one run. The rows are generated with the fixed seed 20261220 and stand in pairs of about 100 cells a row. The lower row of a pair mixes sky130_fd_sc_hd cells (inv_1, nand2_1, mux2_1, dfxtp_1, fa_1 and fill_1 to fill_8) with our double-height inv_lv_x1, isolo_x1 and lsup_x1, and the upper row leaves their width empty. The kit's tapvpwrvgnd_1 is left out, because a kit tap between two of our cells leaves nsdm and psdm pieces under their area, a miss that signoff/pending lists as plan:kit_tap_strips. Both rows of a pair take tap_dw in the same columns, which start each row and lie 30 sites (13.8 um) apart. A pair ends in a last column with fill cells after it where its count calls for them. The row files are in `build/speed/`.

This note was written by `python3 -m ifacelint.speed` at commit 989361b, on a clean tree. The machine has 8 processors by `nproc`, which /proc/cpuinfo names Intel(R) Xeon(R) Processor @ 2.00GHz. The one-minute load average was 0.55 before the first run and 1.05 after the last.

| Cells | Rows | Widest row (um) | Own cells | Own double-height cells |
|---|---|---|---|---|
| 100 | 2 | 110.86 | 27 | 9 |
| 1,000 | 10 | 221.26 | 219 | 61 |
| 10,000 | 100 | 236.90 | 2,178 | 606 |

## Results

| Cells | Tool | Elapsed (s) | Peak (MB) | CPU (%) |
|---|---|---|---|---|
| 100 | `ifacelint check` | 3.65 | 135 | 99 |
| 1,000 | `ifacelint check` | 5.06 | 137 | 99 |
| 10,000 | `ifacelint check` | 42.86 | 213 | 99 |
| 1,000 | sky130A.lydrc with FEOL | 125.04 | 428 | 101 |

At 1,000 cells the deck took 24.7 times as long as ifacelint. Peak is the largest resident set in units of 10^6 bytes, and CPU is the time on all cores over the elapsed time.

| ifacelint from (cells) | to (cells) | Time factor | Exponent |
|---|---|---|---|
| 100 | 1,000 | 1.39 | 0.14 |
| 1,000 | 10,000 | 8.47 | 0.93 |

The exponent is the slope of log time over log cells, so 1 would be linear growth. Each ifacelint time is the whole command, with the start of Python and the reads of the kit's GDS and of every LEF, so that fixed part weighs most in the smallest row.

## ifacelint verdicts

We expected PASS from every rule with no finding on our own cells. Kit findings are counted in each line and listed in the JSON report beside each row file.

```
build/speed/row_100.toml: 100 cells, 2 rows
abutment PASS: 0 on own cells, 0 on kit cells
grid PASS: 0 on own cells, 60 on kit cells
wells PASS: 0 on own cells, 0 on kit cells
lef PASS: 0 on own cells, 64 on kit cells
IFACELINT PASS
build/speed/row_1000.toml: 1000 cells, 10 rows
abutment PASS: 0 on own cells, 0 on kit cells
grid PASS: 0 on own cells, 60 on kit cells
wells PASS: 0 on own cells, 0 on kit cells
lef PASS: 0 on own cells, 64 on kit cells
IFACELINT PASS
build/speed/row_10000.toml: 10000 cells, 100 rows
abutment PASS: 0 on own cells, 0 on kit cells
grid PASS: 0 on own cells, 60 on kit cells
wells PASS: 0 on own cells, 0 on kit cells
lef PASS: 0 on own cells, 64 on kit cells
IFACELINT PASS
```

Every row gave what we expected.

## DRC deck

The deck is `$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A.lydrc`. It reads the layout named by `$input` through `source` and writes its markers as a report database to the file named by `$report`. Line 46 of its text sets FEOL to false and no command-line variable reaches it, so we ran a copy, `build/speed/sky130A.lydrc`, that differs on that line alone. BEOL is true and OFFGRID true as shipped, and the log shows the FEOL, BEOL and OFFGRID-ANGLES sections run. The deck runs in deep mode, on the hierarchy, and sets `threads(4)`. It got 101% of a core over its run. Its input is the layout that `ifacelint.row` builds, `Row.layout` with the top cell `ROW` and one instance of each cell's copy per placement, written to `build/speed/row_1000.gds`. We ran

```
klayout -b -r build/speed/sky130A.lydrc -rd input=build/speed/row_1000.gds -rd report=build/speed/row_1000_drc.lyrdb
```

with each path given whole, since KLayout takes a relative report path from `build/speed/` and still exits with 0 where it cannot write the report.

It gave no marker.

## What was measured

Each command ran once under `/usr/bin/time -v`, with no repeat and no warm-up, so the state of the file cache and any other load on the machine are in the figures. We did not run the deck on the rows of 100 and 10,000 cells or with FEOL off, and we did not set its threads or those of ifacelint. The deck checks every rule of the kit over the whole layout, while ifacelint checks the four rules of our template, so the ratio compares two different jobs on one layout and is no measure of either tool's engine.
