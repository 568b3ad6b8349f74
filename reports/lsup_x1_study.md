# lsup_x1 circuit study

We compared three up-shifters from VDDL = 0.5 V to VPWR, each on the schematic at tt and ss, on the benches that sign off lsup_x1: the lsup deck (`benches/lsup.sp`) and the vddl_sweep and powerup benches of `characterise/shifter.py`. A is driven by an inv_lv_x1 on the same VDDL and X carries 10 fF. This report was written by `python3 -m characterise.lsup_study` at commit eaae9a2.

Every candidate has the same input inverter on VDDL (XMN0, XMP0), the same pull-downs (XMN1 on A, XMN2 on its inverse ab) and the same VDDL-off clamp on its output. The clamp is a detector whose node det is pulled to VPWR through the source follower XMN6 and XMP7 once VDDL has gone, and a NOR2 that holds X low while det is high. Each candidate was also run without the clamp (an inverter pair or the hybrid stage alone drives X) to show what the clamp buys.

## Candidates

- **mirror**: Plain current mirror. XMN1 pulls the diode XMP1, and XMP2 copies its current onto n2 against XMN2. The mirror carries current for as long as A is high.
- **wilson**: Wilson current mirror after "A Subthreshold to Above-Threshold Level Shifter Comprising a Wilson Current Mirror" (Lütkemeier and Rückert, IEEE TCAS-II, 2010). XMP3 sits between the diode XMP2 and n2 with its gate on n1, so the mirror turns itself off once n2 has switched.
- **hybrid**: The Wilson core with a hybrid output stage after "A Wide-Range Level Shifter Using a Modified Wilson Current Mirror Hybrid Buffer" (Luo, Huang and Chu, IEEE TCAS-I, 2014). The pull-up of X is driven from n1, which XMN1 pulls down directly, and the pull-down from n2 through an inverter.

The text of neither paper was at hand, only their titles and the plan's summary that both cut the mirror's current once the output has switched. The Wilson and hybrid candidates are therefore our own readings of those ideas, not the papers' circuits, and their sizes and figures are ours.

## Sizing

Each candidate was run at ss, the slow corner, over the input pull-down widths and mirror lengths below. The size whose slower edge is fastest, among those that reach 90% and 10% of VPWR, was kept. In the Wilson candidates XMP1 is twice the length of the other mirror devices.

| Candidate | XMN1 W | XMN2 W | mirror L | rise (ns) | fall (ns) | static, A high (nW) | static, A low (nW) | kept |
|---|---|---|---|---|---|---|---|---|
| mirror | 0.6 | 1 | 0.15 | 208 | 139 | 43.8 | 0.0466 | yes |
| mirror | 0.6 | 1 | 0.5 | 248 | 140 | 35.4 | 0.0442 |  |
| mirror | 0.6 | 2 | 0.15 | 257 | 174 | 43.8 | 0.0466 |  |
| mirror | 0.6 | 2 | 0.5 | 294 | 174 | 35.4 | 0.0442 |  |
| mirror | 1 | 1 | 0.15 | 214 | 141 | 91.1 | 0.0479 |  |
| mirror | 1 | 1 | 0.5 | 229 | 141 | 73.6 | 0.0448 |  |
| mirror | 1 | 2 | 0.15 | 262 | 175 | 91.1 | 0.0479 |  |
| mirror | 1 | 2 | 0.5 | 275 | 175 | 73.6 | 0.0448 |  |
| mirror | 2 | 1 | 0.15 | 266 | 145 | 289 | 0.0549 |  |
| mirror | 2 | 1 | 0.5 | 270 | 145 | 228 | 0.0474 |  |
| mirror | 2 | 2 | 0.15 | 317 | 179 | 289 | 0.0549 |  |
| mirror | 2 | 2 | 0.5 | 321 | 179 | 228 | 0.0474 |  |
| wilson | 0.6 | 1 | 0.15 | 225 | 219 | 0.0275 | 0.0547 | yes |
| wilson | 0.6 | 1 | 0.5 | 381 | 163 | 0.622 | 0.0444 |  |
| wilson | 0.6 | 2 | 0.15 | 256 | 192 | 0.0344 | 0.0547 |  |
| wilson | 0.6 | 2 | 0.5 | 528 | 164 | 1.31 | 0.0444 |  |
| wilson | 1 | 1 | 0.15 | 237 | 237 | 0.0275 | 0.0649 |  |
| wilson | 1 | 1 | 0.5 | 403 | 163 | 0.622 | 0.0453 |  |
| wilson | 1 | 2 | 0.15 | 277 | 197 | 0.0344 | 0.0649 |  |
| wilson | 1 | 2 | 0.5 | 575 | 164 | 1.31 | 0.0453 |  |
| wilson | 2 | 1 | 0.15 | 311 | 278 | 0.0275 | 0.101 |  |
| wilson | 2 | 1 | 0.5 | 517 | 163 | 0.622 | 0.0484 |  |
| wilson | 2 | 2 | 0.15 | 373 | 209 | 0.0344 | 0.101 |  |
| wilson | 2 | 2 | 0.5 | 675 | 166 | 1.31 | 0.0484 |  |
| hybrid | 0.6 | 1 | 0.15 | 259 | 272 | 0.0275 | 3.69 | yes |
| hybrid | 0.6 | 1 | 0.5 | 411 | 173 | 0.622 | 782 |  |
| hybrid | 0.6 | 2 | 0.15 | 279 | 207 | 0.0344 | 3.69 |  |
| hybrid | 0.6 | 2 | 0.5 | 528 | 165 | 1.31 | 782 |  |
| hybrid | 1 | 1 | 0.15 | 249 | 288 | 0.0275 | 8.71 |  |
| hybrid | 1 | 1 | 0.5 | 396 | 172 | 0.622 | 1656 |  |
| hybrid | 1 | 2 | 0.15 | 277 | 211 | 0.0344 | 8.71 |  |
| hybrid | 1 | 2 | 0.5 | 548 | 165 | 1.31 | 1656 |  |
| hybrid | 2 | 1 | 0.15 | 308 | 327 | 0.0275 | 32.4 |  |
| hybrid | 2 | 1 | 0.5 | 495 | 169 | 0.622 | 4111 |  |
| hybrid | 2 | 2 | 0.15 | 366 | 221 | 0.0344 | 32.4 |  |
| hybrid | 2 | 2 | 0.5 | 659 | 167 | 1.31 | 4111 |  |

## Results

| Figure | mirror tt | mirror ss | wilson tt | wilson ss | hybrid tt | hybrid ss |
|---|---|---|---|---|---|---|
| X with A high, of VPWR | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| X with A low, of VPWR | 0.000000246 | 0.0000000250 | 0.000000245 | 0.0000000242 | 0.00103 | 0.00111 |
| delay, A rising (ns) | 54.1 | 208 | 56.3 | 225 | 64.1 | 259 |
| delay, A falling (ns) | 50.1 | 139 | 90.0 | 219 | 122 | 272 |
| static power, A high (nW) | 285 | 43.8 | 0.371 | 0.0275 | 0.371 | 0.0275 |
| static power, A low (nW) | 0.728 | 0.0466 | 0.901 | 0.0547 | 57.4 | 3.69 |
| lowest VDDL (V) | 0.303 | 0.306 | 0.303 | 0.344 | 0.322 | 0.361 |
| delay at the lowest VDDL, A rising (ns) | 1138 | 7526 | 934 | 2672 | 852 | 2408 |
| delay at the lowest VDDL, A falling (ns) | 1477 | 2595 | 9097 | 9177 | 8805 | 9070 |
| lowest VDDL without the clamp (V) | 0.199 | 0.306 | 0.303 | 0.344 | 0.320 | 0.361 |
| X with VDDL off, worst case, of VPWR | 0.000190 | 0.0000808 | 0.000190 | 0.0000808 | 0.000214 | 0.0000937 |
| worst VDDL-off case | x_drop_driven_frac | x_drop_driven_frac | x_drop_driven_frac | x_drop_driven_frac | x_drop_frac | x_drop_frac |
| X with VDDL off without the clamp, of VPWR | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| worst case without the clamp | x_drop_driven_frac | x_drop_driven_frac | x_drop_driven_frac | x_drop_driven_frac | x_drop_driven_frac | x_drop_driven_frac |
| area estimate (sites) | 16 | 16 | 16 | 16 | 16 | 16 |

The Wilson candidate is lsup_x1 as drawn, 16 sites wide in `lef/lsup_x1.lef`. The others are estimated from it, each device's length plus a 0.46 um contact pitch being added or taken away and shared between two device bands.

## Choice

lsup_x1 is the Wilson candidate, with the VDDL-off clamp.

- The plain mirror draws 285 nW with A high at tt, against the 10 nW of the specification, because the mirror carries the input device's current for as long as A is high.
- The Wilson mirror turns itself off once n2 has switched. It draws 0.371 and 0.901 nW at tt, A high and low.
- The hybrid stage gains nothing on the rising edge (64.1 ns against 56.3 ns at tt), and with A low it draws 57.4 nW at tt. With the mirror off, n1 rests well below VPWR, and the pull-up that it drives conducts.
- Without the clamp every candidate leaves X at VPWR after VDDL has gone, so the clamp is part of every candidate.

On the schematic the Wilson candidate meets the 100 ns delay rows at tt (56.3 and 90.0 ns) but not at ss (225 and 219 ns), and neither does any other candidate. At ss the driver inv_lv_x1 pulls A up through its 0.42 um pfet in subthreshold, and the pull-downs need A near VDDL. A wider XMN1 loads A more and only slows it further, as the sizing table shows. The extracted cell is slower again, with the wiring of the layout on n1 and n2, and its sign-off figures are in `doc/cells.md`.

The clamp's detector holds X low below about 0.3 V at tt. That sets the lowest VDDL of the plain mirror (0.303 V with the clamp against 0.199 V without it). The Wilson core stops at about the same VDDL on its own (0.303 V without the clamp), where its falling edge no longer settles within the window.

## Devices of mirror

| Device | Drain | Gate | Source | Bulk | Model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0 | ab | A | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMP0 | ab | A | VDDL | VDDL | pfet_01v8 | 0.84 | 0.15 |
| XMN1 | n1 | A | VGND | VGND | nfet_01v8_lvt | 0.6 | 0.15 |
| XMN2 | n2 | ab | VGND | VGND | nfet_01v8_lvt | 1 | 0.15 |
| XMP1 | n1 | n1 | VPWR | VPWR | pfet_01v8 | 0.42 | 0.15 |
| XMP2 | n2 | n1 | VPWR | VPWR | pfet_01v8 | 0.42 | 0.15 |
| XMN3 | ob | n2 | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMP4 | ob | n2 | VPWR | VPWR | pfet_01v8 | 0.42 | 0.15 |
| XMN6 | VPWR | VPWR | src | VGND | nfet_01v8 | 0.42 | 1 |
| XMP7 | det | VDDL | src | VPWR | pfet_01v8 | 0.42 | 2 |
| XMN7 | det | VDDL | VGND | VGND | nfet_01v8_lvt | 1 | 0.15 |
| XMN4 | X | ob | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMN5 | X | det | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMP5 | mid | det | VPWR | VPWR | pfet_01v8 | 0.84 | 0.15 |
| XMP6 | X | ob | mid | VPWR | pfet_01v8 | 0.84 | 0.15 |

## Devices of wilson

| Device | Drain | Gate | Source | Bulk | Model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0 | ab | A | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMP0 | ab | A | VDDL | VDDL | pfet_01v8 | 0.84 | 0.15 |
| XMN1 | n1 | A | VGND | VGND | nfet_01v8_lvt | 0.6 | 0.15 |
| XMN2 | n2 | ab | VGND | VGND | nfet_01v8_lvt | 1 | 0.15 |
| XMP1 | n1 | n3 | VPWR | VPWR | pfet_01v8 | 0.42 | 0.3 |
| XMP2 | n3 | n3 | VPWR | VPWR | pfet_01v8 | 0.42 | 0.15 |
| XMP3 | n2 | n1 | n3 | VPWR | pfet_01v8 | 0.42 | 0.15 |
| XMN3 | ob | n2 | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMP4 | ob | n2 | VPWR | VPWR | pfet_01v8 | 0.42 | 0.15 |
| XMN6 | VPWR | VPWR | src | VGND | nfet_01v8 | 0.42 | 1 |
| XMP7 | det | VDDL | src | VPWR | pfet_01v8 | 0.42 | 2 |
| XMN7 | det | VDDL | VGND | VGND | nfet_01v8_lvt | 1 | 0.15 |
| XMN4 | X | ob | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMN5 | X | det | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMP5 | mid | det | VPWR | VPWR | pfet_01v8 | 0.84 | 0.15 |
| XMP6 | X | ob | mid | VPWR | pfet_01v8 | 0.84 | 0.15 |

## Devices of hybrid

| Device | Drain | Gate | Source | Bulk | Model | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| XMN0 | ab | A | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMP0 | ab | A | VDDL | VDDL | pfet_01v8 | 0.84 | 0.15 |
| XMN1 | n1 | A | VGND | VGND | nfet_01v8_lvt | 0.6 | 0.15 |
| XMN2 | n2 | ab | VGND | VGND | nfet_01v8_lvt | 1 | 0.15 |
| XMP1 | n1 | n3 | VPWR | VPWR | pfet_01v8 | 0.42 | 0.3 |
| XMP2 | n3 | n3 | VPWR | VPWR | pfet_01v8 | 0.42 | 0.15 |
| XMP3 | n2 | n1 | n3 | VPWR | pfet_01v8 | 0.42 | 0.15 |
| XMN3 | ob | n2 | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMP4 | ob | n2 | VPWR | VPWR | pfet_01v8 | 0.42 | 0.15 |
| XMN6 | VPWR | VPWR | src | VGND | nfet_01v8 | 0.42 | 1 |
| XMP7 | det | VDDL | src | VPWR | pfet_01v8 | 0.42 | 2 |
| XMN7 | det | VDDL | VGND | VGND | nfet_01v8_lvt | 1 | 0.15 |
| XMN4 | X | ob | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMN5 | X | det | VGND | VGND | nfet_01v8_lvt | 0.42 | 0.15 |
| XMP5 | mid | det | VPWR | VPWR | pfet_01v8 | 0.84 | 0.15 |
| XMP6 | X | n1 | mid | VPWR | pfet_01v8 | 0.84 | 0.15 |
