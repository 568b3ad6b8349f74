# ifacelint on sky130_fd_sc_hd rows

We ran `python3 -m ifacelint check tests/cases/ifacelint/kit.toml` at commit 989361b. The row file holds inv_1, nand2_1, dfxtp_1, fa_1, mux2_1 and lpflow_lsbuf_lh_isowell_tap_1 between tapvpwrvgnd_1 cells, in an N row and a flipped FS row above it (19 placements). The kit's cells are not required to meet our template, so every finding below is listed and none fails the run.

## Findings

| Cell | grid | lef, pin marking | lef, pin layer | lef, substrate pin | lef, symmetry |
|---|---|---|---|---|---|
| inv_1 | 6 | 5 | | 1 | 1 |
| nand2_1 | 10 | 8 | | 1 | 1 |
| dfxtp_1 | 4 | 6 | | 1 | 1 |
| fa_1 | 24 | 6 | 6 | 1 | 1 |
| mux2_1 | 16 | 7 | | 1 | 1 |
| tapvpwrvgnd_1 | | 2 | 2 | | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | 12 | 9 | 7 | | 1 |
| total (142) | 72 | 43 | 15 | 5 | 7 |

abutment and wells found nothing in these rows. A grid or lef finding is given once for each cell with the count of its other instances.

## Classes

Each class is a real departure of the kit's cells from our template. `tests/test_kit_rows.py` runs the kit rows in CI and fails when a finding falls in none of these classes, so a new kind of finding has to be classified before CI passes again. For each pin finding of the lef rule it compares, at the finding's place, the LEF pin with the GDS pin shapes and with the drawn metal that they touch. Grid findings are classified by their rule, layer and measured offset, and symmetry findings by their text.

- **grid, pin edges.** The kit marks each signal pin with 0.17 um squares on li1 pin purpose (67/16) centred on its labels. Their edges lie 5 to 215 nm from the offsets that our template fixes about the li1 tracks (inv_1 pin A from x = 0.360 to 0.530 um, 215 nm off). Our pins are whole li1 strips on a track.
- **lef, pin marking.** The LEF pin holds every drawn shape of its net on that layer, and the GDS pin purpose holds only the squares at the labels. For each of these findings the LEF pin covers the GDS pin shapes and equals the drawn metal that they touch. Our template makes the GDS pin shapes equal to the LEF pin.
- **lef, pin layer.** The LEF pin lies on a layer where the GDS has no pin shape of its net, or the other way round. fa_1 brings A and B out on met1 in its LEF and marks them on li1 in its GDS, and it marks VPWR and VGND on li1, which its LEF does not hold. tapvpwrvgnd_1 and the level shifter give VPWR, VPB and LOWLVPWR nwell shapes and VGND pwell shapes in their LEF, with no pin shape on those layers in the GDS.
- **lef, substrate pin.** VNB is a pwell rectangle under the nfets in the LEF, while the GDS draws no pwell and marks VNB with one square on 122/16.
- **lef, symmetry.** Every kit cell declares SYMMETRY X Y R90. The rule file gives X Y.

## False alarm found and fixed

In a row of tap_dw beside lpflow_lsbuf_lh_isowell_tap_1 the wells rule reported the merged well tied to VPB and VPWR. The level shifter ties its outer VPWR-side wells through its own n-taps to a met1 strap labelled VPB, its body pin, and beside tap_dw that well merges with the tap's well on VPWR. VPB is the body of the VPWR-side pfets and sits at VPWR in a block, so the well has one potential. The rule file now lists the kit's body pins (VPB and VNB) under `nwell.body_pins`, and the wells rule counts them as no supply of their own. The level shifter alone then gives "n-well tied to no supply" for that well, as does any kit cell without a tap, and in a row with taps it gives nothing. A well tied to VDDL and VPWR still fails, as the well-widened fault shows.

## What was not run

The rows hold only the seven cells named above. Pairs of kit cells with each other in every orientation, and kit rows without taps, were not run. A kit row without any tap gives "n-well tied to no supply", which is a real property of such a row.
