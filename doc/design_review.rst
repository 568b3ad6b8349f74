Design review
=============

The plan was broken against concrete cases before any design work and fixed where a case failed. Rows DR-1 to DR-10 are the findings of "Design review of the plan". Rows IR-1 to IR-3 are the cases of a second review, carried in issue 5, that hold for the plan as written. Rows FC-1 and FC-2 are the findings of the review of the first cells, carried in issue 8. Rows BP-1 and BP-2 are findings of a probe of the block flow, carried in issue 14. Rows BR-1 to BR-4 are findings of "Review of the pin access, block and drive-family plan", BR-2 and BR-4 carried in issue 15 and BR-1 and BR-3 in issue 16.

Each row gives the failing case, the fix, and the test or run that covers it. A row is covered once that test or run exists and passes in CI. Until then it is open, and the part it waits for is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 14 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - A VDDL island does not fit in a single-height cell. signoff's abutment check flips every other row and stacks each cell on itself and on the others, so islands at a VGND edge meet 0.62 um apart. An island raised far enough to keep 1.27 um is only 0.625 um tall, below the 0.84 um minimum n-well width.
     - high
     - Low-side cells are double height (site unithddbl) with the island about the middle VPWR rail, as in the kit's level shifters. The wells rule keeps 1.27 um between every two separate n-wells.
     - signoff drc and abutment on inv_lv_x1 in the CI run of issue 2, and on lsup_x1 and isolo_x1 in every CI run since they were added
     - covered
   * - DR-2
     - A 1.46 um island margin allowed only for the neighbour's well. The frame's own tap well reaches x = 0.485 at least, which leaves the island 0.81 to 0.98 um from it and breaks nwell.2a in every low-side cell.
     - medium
     - The rule file derives the margin as the frame well edge plus 1.27 um, at least 1.755 um. inv_lv_x1 grows to 10 sites.
     - signoff drc on inv_lv_x1 in the CI run of issue 2, and on lsup_x1 and isolo_x1 in every CI run since, and ``tests/test_island_margin.py``, in which inv_lv_x1 with its island 0.005 um inside the margin fails the wells rule at 1.265 um and passes at the margin
     - covered
   * - DR-3
     - With candidates only at track crossings, 7 of the 65 signal pins of 20 common sky130_fd_sc_hd cells have no access point (inv_1 A and Y, mux2_1 A0, dfxtp_1 D, dfrtp_1 RESET_B, fa_1 A and B). After routing, metal covers every access point, so the routed block could not pass.
     - medium
     - Candidates also sit at pin centres. On a block the model runs on the placed DEF before routing, a pin's own net does not block it, and findings on kit cells are listed apart from ours.
     - ``ifacelint pinaccess`` on the rows of 16 sky130_fd_sc_hd cells written by ``tests/cases/pinaccess/kit.py`` (inv_1, mux2_1, dfxtp_1, dfrtp_1 and fa_1 among them), which pass in ``tests/test_pinaccess_rows.py`` with every signal pin reached, fa_1 A and B and dfrtp_1 RESET_B on met1 included (``reports/pinaccess_kit.md``), and ``tests/test_pinaccess.py``, in which an off-track pin is reached at its centre and a met1 pin where the pad fits inside it. On the block, ``ifacelint pinaccess`` runs in ``make blockcheck`` on the placed DEF of aon_bridge before routing, with each pin's own net taken from the DEF, and solves with no core in every CI run.
     - covered
   * - DR-4
     - A grid rule that fails only a pin left without an access point passes a 0.17 um pin moved 0.005 um in y, or a wider pin moved in x, because an mcon still fits. The planted off-grid fault would pass.
     - medium
     - The rule file fixes each pin edge relative to its track, and the grid rule compares every edge in whole nanometres.
     - the ``[[fault]]`` entries pin_offgrid_x and pin_offgrid_y, which signoff's faults check finds caught by ``ifacelint check``, and ``tests/test_grid.py::test_pin_off_its_tracks`` in x and in y
     - covered
   * - DR-5
     - KLayout's LEF reader accepts ``USEE SIGNAL`` and a pin on an unknown layer without a message, and drops SITE, CLASS and SYMMETRY. A garbled LEF, or one that lost its symmetry, would pass.
     - medium
     - LEF is read through OpenROAD's odb, behind a strict statement pass of our own where odb is silent. SITE, CLASS and SYMMETRY are compared with the rule file.
     - the garbled cases of ``tests/test_lef.py`` (``USEE SIGNAL`` and other statements that odb refuses, and a layer the tech LEF lacks, a pin without USE or DIRECTION and lowercase keywords, which odb takes without an error), and ``tests/test_lef_rule.py::test_header_differs``, in which SYMMETRY X alone fails the lef rule
     - covered
   * - DR-6
     - Characterising 10 arcs on 5 by 5 tables at 2 corners takes 500 transients. At 8.7 s each, the study deck's time with its model load, that is 36 min on 2 cores, and the budget came to 71 min before any fault ran.
     - high
     - All points of one cell and corner run in one ngspice session, and each transient is sized from the delay of the point before. Every step is timed in CI on 2 cores.
     - the characterisation rows of ``doc/budget.md``, timed in CI on 8 and on 2 cores
     - covered for inv_lv_x1, lsup_x1 and isolo_x1 (215 s on 8 cores, 334 s on 2, in the CI runs of ``doc/budget.md``, on a machine about 1.2 to 1.4 times slower at ngspice than the one that took 89 s and 184 s). The whole library is an estimate until its cells exist.
   * - DR-7
     - A layout fault rebuilt through ``make`` characterises every cell again, which adds about 38 min per fault on 2 cores.
     - medium
     - ``make views CELLS=...`` rebuilds only the GDS and LEF of the named cells, and every layout fault uses it.
     - the ``[[fault]]`` builds, timed in CI
     - covered. The four layout faults rebuild only the cell they touch with ``make views lef CELLS=...``, inv_lv_x1 or lsup_x1, and signoff's faults check took 10 s on 8 cores and 13 s on 2 in the CI runs of ``doc/budget.md``.
   * - DR-8
     - The VDDL sweep counted an edge only inside the bench window. A plain mirror at ss falls in 1.2 us at 0.4 V and in 40 us at 0.2 V, so a 1 us window reports about 0.42 V and a 100 us window reports below 0.2 V. A fixed-count bisection whose upper end already fails returns that end as the answer.
     - medium
     - A shift means that both edges settle past 90% and 10% of VPWR within a stated 10 us window. Both ends of the range are simulated first, and a wrong range is an error. The window and the delays are printed with the result.
     - vddl_sweep bench (row lsup_x1_vddl_min), the bisection tests of ``tests/test_shifter.py`` (an upper end that fails and a lower end that shifts are errors), and its second simulation with twice the window at the VDDL found and the normal window one step below
     - covered
   * - DR-9
     - The kit's level shifters do not shift at VDDL = 0.5 V (lsbuf_lh_isowell_tap_1 stays at 0 V and lsbuf_lh_isowell_4 near 0.45 V). The delay measures of the comparison bench would fail and void the run.
     - low
     - The bench measures the swing first and prints "no shift". Delays are compared at the lowest VDDL at which the kit's cells shift, found by the same bisection as lsup_x1's.
     - ``reports/lsup_x1.md``, which prints "no shift" for both kit cells at VDDL = 0.5 V and compares all three at 0.8275 V, the lowest VDDL at which both kit cells shift
     - open. The report exists, written at commit 703b537, but it is renewed by hand and does not run in CI.
   * - DR-10
     - With VPWR on and VDDL off, a plain current-mirror shifter drives X to 1.8 V whatever A is, which would wake the I/O domain during power-up.
     - medium
     - lsup_x1 must hold X low with VDDL at 0 V.
     - powerup bench (operating points and VPWR ramps with VDDL at 0 V and A at 0 and 0.5 V) and specification row lsup_x1_vddl_off
     - covered. In the signoff run at commit e6e3fd6, X stays below 2.1e-4 of VPWR at tt and ss, because a detector on VDDL holds X low through the output NOR. X can still pulse high while VDDL rises with VPWR on, so the documents require the VPWR logic that X drives to be held in reset until both supplies have settled.
   * - IR-1
     - Low-side nets in aon_bridge are slow, so the flow's port buffering and repair can put a 1.8 V sky130_fd_sc_hd buffer on a 0.5 V net. The buffer never sees a valid high and the event is lost. LVS matches the routed netlist, DRC passes, and no ifacelint rule looks at signal levels, so the block signs off with a dead path.
     - high
     - Our instances and every net on their pins are set dont_touch before the first repair step, our cells are dont_use, and the ports are not buffered. ``ifacelint levels`` compares the supply of each driver with the level that each receiver accepts, so that a 0.5 V net reaches VPWR logic only through lsup_x1.
     - the ``[[fault]]`` level_buffer, which puts sky130_fd_sc_hd__buf_1 between inv_lv_x1 and lsup_x1 in the RTL and which signoff's faults check finds caught by ``make levels-synth`` on the synthesised netlist, ``make blockcheck``, in which the synthesised and the routed netlists of aon_bridge pass the rule in every CI run, and ``tests/test_levels.py``
     - covered
   * - IR-2
     - The powerup bench reads X only with VDDL already at 0 V. When VDDL falls while X is high, A falls with it and both pull-downs turn off. Nothing discharges X, which stays high on its charge, or for good behind a keeper.
     - medium
     - A transient starts with X high and ramps VDDL and A to 0 V, and X must fall within a stated time. The bench reports the worse of this result and the power-up result.
     - the VDDL-drop cases of the powerup bench, with A from a source and from an inv_lv_x1 on the falling VDDL, in specification row lsup_x1_vddl_off. A case that does not start with X high is an error.
     - covered. X is read 10 us after VDDL reaches 0 V.
   * - IR-3
     - On a placed block one CP-SAT model holds every pin. A kit pin with no legal candidate makes it infeasible, and the solver may return that pin alone as the core. Kit findings are excused, so a conflict between two of our pins is not named and the block passes. On a kit row only the first conflict is listed.
     - medium
     - After each infeasible result the core is recorded, the assumptions of its pins are released, and the model is solved again until the rest is feasible. The rule fails when any recorded core holds one of our pins.
     - ``tests/test_pinaccess.py::test_a_kit_core_never_hides_one_of_ours``, in which a kit-side test cell with a pin under met1 beside the test cell pa_pair, its pins A and B sharing their only access point, gives FAIL with the core of A and B and the kit core of the one pin, in both orders
     - covered
   * - FC-1
     - The tap bench read exactly 0 nA for tap_dw, because the extracted cell holds no device and no well diode. The row tap_dw_leak was met by a figure that measured nothing.
     - low
     - The tap bench is a command that adds the n-well to substrate junction of the tap's drawn well, as the kit's pd2nw diode sized from the well's area and perimeter in the GDS.
     - spec row tap_dw_leak through ``python3 -m characterise.tap``, and the hand calculation from the model's current densities in ``tests/test_tap.py``
     - covered. The bench reads 1.31e-8 nA at tt and ss in the signoff run at commit afef132, within 0.001% of the hand calculation.
   * - FC-2
     - signoff's original check does not compare cells with no device, so a renamed copy of a kit tap or fill cell would pass.
     - medium
     - ``python3 -m ifacelint original`` compares every cell whose schematic holds no device with each sky130_fd_sc_hd cell of the same size in diff, tap, poly, li1 and met1, in all eight orientations and at any offset. It runs in ``make test`` before pytest.
     - ``tests/test_original.py``, in which a kit tap copied, moved and turned in each orientation fails, a copy with one shape moved by 0.005 um passes, and a missing GDS, kit GDS or boundary gives ERROR
     - covered
   * - BP-1
     - lsup_x1 flipped under inv_lv_x1 breaks lvtn.2 across their shared VGND edge. The lvtn bands lie 0.105 and 0.085 um from the edge, 0.19 um apart. signoff's abutment check samples neighbours above and below and passed, and ifacelint judged only side-by-side junctions, so the routed check would have been the first to fail.
     - high
     - The template fixes each layer at a VGND edge: nsdm as a band across the whole width from 0.19 um outside to 0.19 um inside, psdm, lvtn and hvtp at least 0.19 um inside. The VDDL island starts at y = 1.76 um, so the nfets and their lvtn clear the keep-out at full width. The abutment rule judges junctions above and below as well as side by side.
     - the ``[[fault]]`` lvtn_near_edge, which puts the lvtn of lsup_x1 back at 0.105 um and which signoff's faults check finds caught by ``ifacelint check`` on ``tests/cases/ifacelint/stacked_fault.toml``, the stacked row ``tests/cases/ifacelint/stacked.toml`` in ``tests/test_rows.py``, and the stacked cases of ``tests/test_abutment.py``
     - covered
   * - BP-2
     - The Liberty's default_max_transition was 1.5 ns while the tables reach 1500 ns, so STA took the 113 to 164 ns outputs of inv_lv_x1 and isolo_x1 for slew violations, and the resizer tried to repair them with kit buffers.
     - medium
     - default_max_transition is the least of the cells' largest slew indexes.
     - ``tests/test_liberty_writer.py``, which compares it with the tables of both committed corners, and picks the least of two unequal table ends in both orders
     - covered
   * - BR-1
     - A low-side cell on the first or last site of a row fails nwell.1. Its side well is 0.675 um wide (x = -0.19 to 0.485 um) and relies on a neighbour. The platform's tapcell places no endcap.
     - high
     - tapcell places tap_dw as the endcap at both ends of every row, so every row starts and ends with a full-width well.
     - aon_bridge, whose first low-side cell stands on the first site after the endcap of its row pair, and signoff's routed check, whose KLayout and Magic DRC pass on the routed block in every CI run
     - covered
   * - BR-2
     - The pin-shrunk fault cannot be built on our cells. Two met1 pads conflict only when their centres are under about 0.5 um apart, while our pins stand at least 0.92 um apart inside a cell and 0.69 um from its edges. Shrinking a pin only removes access points, so the fault gives a core of one pin and never names both, and the mixed case of IR-3 cannot be built either.
     - high
     - The fault and the IR-3 case use the test cell pa_pair, written by ``tests/cases/pinaccess/testcells.py`` and counted as ours, with pins A and B on one li1 track. Our library cells are not redrawn for it.
     - the ``[[fault]]`` pin_shrunk, which shrinks A to one met1 track and which signoff's faults check finds caught by ``ifacelint pinaccess`` on ``tests/cases/pinaccess/pair.toml`` with the core of A and B, the unshrunk row solving in ``tests/test_pinaccess_rows.py``, and the IR-3 test
     - covered
   * - BR-3
     - The level rule never judged block output ports. A command bit taken straight from a dfxtp to a VDDL-level output passes, because the net has no receiving Liberty pin, while the always-on receiver outside sees 1.8 V and a floating input when VPWR is off.
     - medium
     - Every block port has a stated level in a levels file, and an output port is judged as a receiver at that level. A port without a stated level is ERROR.
     - ``tests/test_levels.py``, in which a dfxtp_1 driving a VDDL-level output port fails, levels of unequal drivers and receivers fail in both orders and a port without a level gives ERROR, and ``block/levels.toml``, which states the level of every port of aon_bridge
     - covered
   * - BR-4
     - The lock gained two switching-band rows, so ``signoff lock`` failed on main before any work item started, and the rows fail the spec check until their cells exist.
     - medium
     - The lock was copied again and the pending rows cells:spec:inv_lv_x2_switch_band and cells:spec:buf_lv_x1_switch_band were added at commit f6e7d33.
     - ``signoff lock``, which passes at the start of issue 15, and the lock comparison of ``signoff run`` in every clean-clone CI run since f6e7d33
     - covered. The two rows stay pending until inv_lv_x2 and buf_lv_x1 are drawn.
