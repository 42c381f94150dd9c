===================
WOKS design review
===================

Before design work, reviewers who had no part in the plan worked concrete cases through it and reported the faults
they could show, and the plan was fixed. The table in
section 1 keeps each finding with the test or run that covers it in this repository. Section 2 holds cases of a
second reading of the plan, section 3 the faults found while the first cells were drawn, which changed the row
template, section 4 the review of that template, section 5 the faults found by the rule table study and section 6
the review of the amended plan and section 7 the faults found in the committed views. "Not yet built" means that the part which carries the fix has not been drawn or
written yet, and the item is on ``signoff/pending``.


1 Review of the plan
====================

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - n diffusion 0.15 from a cell edge beside a TAP p tap 0.15 from its edge gives 0.30 against diff/tap.15b (0.37); TAP between hvntm cells leaves a 0.48 gap; the p tap beside a neighbour's p diffusion breaks diff/tap.20
     - high
     - implants over the full width of every cell, TAP tap diffusion well inside its edges, hvntm kept 0.185 off the p tap, margins set for every layer pair at every junction (``doc/template.rst``)
     - ``signoff run`` abutment and drc; ``signoff run`` routed, whose block ``counter4_tmr`` holds TAP between INV_1, MAJ3_1, FILL1 and FILL4 in both flips and is clean in Magic's full rules and the KLayout deck
   * - R2
     - no step draws npc, and neither deck reports it outside the core
     - high
     - npc rows in the rule table; the poly via stack draws npc 0.1 um around each poly licon
     - ``woks.checks.npc`` on every cell in ``make test``, with tests at 0.095 and 0.100 um and with no npc
   * - R3
     - gaps of whole sites in a routed row break nwell.2a, hvi.2a, hvntm.2 and nwell.8
     - high
     - FILL1 and FILL4 drawn with the central cells; no clock tree in the early block
     - FILL1 and FILL4 in ``signoff run`` drc and abutment; ``signoff run`` routed on stage 1 of ``counter4_tmr``, every gap filled with FILL4 and FILL1
   * - R4
     - the tutorial DRC script stays in drc(fast); lone devices fail latch-up rules; Magic ignores drawn hvntm and npc; a Tcl error hangs Magic
     - high
     - the Magic batch runner ``woks.drc`` sets and checks drc(full), runs with stdin from /dev/null and the body in ``catch``, prints one TOTAL per cell and a closing line; every rule study copy sits in a frame of contacted taps; rows on layers that Magic rebuilds or ignores run through the KLayout deck or the own npc check and are listed as not checkable in Magic
     - ``make rules``, whose frames (thick and thin oxide) and nominal copies must report Magic TOTAL=0 in drc(full) (``doc/rule_study.rst``); ``tests/test_drc.py`` with a crashed run, a missing TOTAL, a garbled line and the wrong style; the routed block runs through sign-off's own Magic
   * - R5
     - ``[[rebuilt]]`` pairs files by name, and the plan's built and committed names differed
     - medium
     - built views carry the committed names; the site LEF is written from the template
     - ``signoff run`` rebuilt over ``lef/*.lef`` (site LEF included), ``lib/*.lib`` and ``verilog/*.v``, whose built files carry the committed names
   * - R6
     - 7 x 7 constraint tables need about 70 minutes
     - high
     - 3 x 3 constraint tables, warm-started bisection, 10 ps step
     - characterisation time on two cores in each closing note; 7 x 4 setup and hold tables and seven-point pulse widths of DLXDICE_1 and DFFDICE_1 (finding L1), searched on a 1 ps grid in ngspice sessions that load the models once, each entry started from its neighbour (``doc/characterisation.rst``, section 9); ``woks.characterize.bisect`` with tests of both bracket ends, the count limit, the warm start and the grid
   * - R7
     - a whole-Qcrit margin sweep fills the sign-off time
     - medium
     - gated bench keeps Qcrit and strikes at 2 Qcrit; margin study moves to the SEU document
     - ``seu`` bench of ``signoff run``, 25 ngspice runs a corner with the flip-flop's strikes in decks of six (``doc/seu.rst``); margin study by bisection in ``make seu-study``
   * - R8
     - a fault rebuilt through ``make`` characterises again; a generator fault without a build is never caught; a finger fault inside ``Fet`` reaches every device
     - high
     - ``make gds`` rebuilds layouts alone; generator faults name their cell's item; the finger fault is planted at one call of two or more fingers
     - ``signoff run`` faults: ``via_stack_no_cut`` and ``dice_interlock_cut`` build with ``make gds`` and fail ``lvs:INV_1`` and ``lvs:DLXDICE_1``; finger fault not yet planted (MAJ3_1 and the DICE strips are ``Fet`` calls whose fingers carry different gates)
   * - R9
     - one inverted clock drives the pass gates of a sensitive pair, so a strike on it writes both nodes
     - high
     - DLXDICE_1 writes through n-channel pass devices on GATE itself, so it has no inner clock net; every inner net is struck
     - ``lvs:DLXDICE_1`` against ``cdl/DLXDICE_1.cdl``, whose only gates on GATE are the four pass devices; ``seu`` bench of ``signoff run``, row ``dice_hold`` over all six inner nets with D at the opposite value, 0 upsets at tt and ss; the project's row ``dff_hold`` over all 18 inner nets of DFFDICE_1, its four clock inverter outputs among them, in both clock phases, 0 upsets in 72 strikes at tt and ss
   * - R10
     - setup taken from Q's arrival misses a DICE whose written pair is pulled back
     - medium
     - a constraint point passes only when Q and all four nodes hold the new value and Q's delay pushes out by at most 10 %
     - ``woks.characterize.constraints``, whose pass rule reads Q and every storage node 2 ns after the last input ramp ends and the delay into Q, with tests of a node written and pulled back, Q 9 % and 11 % late and a missing or garbled waveform file; ``signoff run`` arcs at one grid point of every constraint at tt and ss; a sweep of D in 5 ps steps (``python -m woks.characterize.sweep`` in ``make test``) within 10 ps of one setup and one hold entry of each cell
   * - R11
     - with the strike polarity swapped nothing upsets, and the bound passes as Qcrit
     - medium
     - bracket shown at both ends, each storage strike must cross VDD/2, Qcrit bounded to 10 to 200 fC and held against a hand estimate
     - rows ``qcrit``, ``storage_strikes`` and ``qcrit_estimate`` of the ``seu`` bench; ``tests/test_seu.py`` with the strike polarity patched the wrong way
   * - R12
     - the time budget summed to 60 minutes before characterisation and faults were counted
     - high
     - budget recomputed with a 6-minute margin
     - closing note of each landing, on two cores


2 Cases of the second reading
=============================

Three cases came from a second reading of the plan. None of them could be simulated yet, because the cells they
concern are not drawn. Each rule below is part of the description of the part it concerns, and each case is on
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - a particle across the p drain of X1 and the n drain of X2 flips both, and X3 and X4 regenerate the upset, yet only X1-X3 and X2-X4 are measured
     - high
     - all six pairs of DICE nodes are kept 2.0 um apart, n to p drains included, and no single clock net may control the writes of any two nodes
     - ``woks.checks.separation`` over all six pairs of each DICE, as the ``separation`` bench of ``signoff run`` over DLXDICE_1 and both DICEs of DFFDICE_1 with CKBi and Bi in the groups of their nodes (row ``dice_separation``, least 2.035 um for X1-X3 and X2-X4 in DLXDICE_1 and S1-S3 and S2-S4 in DFFDICE_1), with ``tests/test_separation.py``
   * - S2
     - one ratio per output hides a GATE-to-Q ratio outside 0.8 to 1.25 behind a D-to-Q ratio of 1.0
     - medium
     - the rise/fall bench measures every Liberty delay arc and side-input state of an output and prints the one farthest from 1 (r against 1/r)
     - ``rise_fall`` bench in ``signoff run`` and ``tests/test_rise_fall.py``, over INV_1, MAJ3_1, both arcs of DLXDICE_1 and the CLK to Q arc of DFFDICE_1 (1.061 at tt)
   * - S3
     - X1 shorted to X3 behaves as a latch of double capacitance, so strikes at 2 Qcrit may all recover and the short go unseen
     - high
     - the shorted pair of the fault is X1-X3, and storage nodes are also struck at 3 Qcrit, with upsets of both counted in dice_upsets
     - ``dice_nodes_shorted`` fault of ``signoff run``: 9 upsets at tt and at ss, 6 of them at 3 Qcrit, and 2 storage strikes at 2 Qcrit that leave X1 and X3 short of VDD/2


3 Faults found while drawing the first cells
============================================

The first signoff runs and a junction test row of INV_1, TAP, FILL1 and FILL4 found the faults below in the
template of the plan. Each was fixed in ``woks/template.toml`` and the cells. The test row was retired once the
routed block passed sign-off's routed check, which runs the same decks on a placed block. ``python -m
woks.arrangements`` (run by ``make test``) names where the block holds the arrangements the row was built for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - n diffusion 0.15 above VGND puts gate ends 0.02 from the rail line, 0.04 apart in rows that share VGND (poly.2)
     - high
     - n diffusion band from 0.235 (0.25 after V3); p diffusion at most 3.835
     - ``signoff run`` abutment
   * - T2
     - a TAP with psdm at VGND and nsdm at VPWR meets a logic cell diagonally across a rail with nsdm and psdm corner to corner (nsd.1, psd.1)
     - high
     - TAP keeps the row's implants at both rails, with a psdm bump round its p tap and an nsdm island round its n tap
     - ``signoff run`` abutment
   * - T3
     - hvntm strips narrower than 0.7 um in TAP fail at a row end, and a TAP without hvntm leaves FILL1 between two TAPs with hvntm 0.48 wide (hvntm.1); a notch that reaches VGND leaves hvntm corner to corner between TAPs of two rows (hvntm.2)
     - high
     - TAP of 5 sites with hvntm walls 0.7 wide and a floor 0.7 high round a notch that holds the p tap
     - ``signoff run`` drc and abutment
   * - T4
     - a TAP p tap less than 0.37 um above VGND lies too close to the n diffusion of the row below (diff/tap.15b), not only to its side neighbours
     - medium
     - p tap from y = 0.885
     - ``signoff run`` abutment
   * - T5
     - INV_1 at a row end has p diffusion 0.185 um inside the end of its nwell, against 0.33 (diff/tap.17); the pairwise abutment check never leaves a row end open
     - medium
     - nwell and hvi reach 0.19 um past both side edges of every cell
     - not run any more: the block flow puts TAP at both ends of every row (V1), so no logic or fill cell sits at a row end in the routed block; on the pending list


4 Review of the row template
============================

The row template of ``doc/template.rst`` changed the plan, so a reviewer who had no part in it was given the
requirements, the template and the generated cells, and asked to break it. The reviewer built arrangements of the
cells and ran them through Magic's full rules and the KLayout deck. The faults found are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - TAPs at a 25 um pitch from the left of a row leave the cells before the right row end 22.6 um from a tap contact, against the 15 um reach of LU.2 and LU.3 (Magic)
     - medium
     - the block flow must place a TAP at both ends of every row as well as along it, at the pitch of A1
     - ``block/flow.tcl``, which places TAP at the start and end of every row and every 62 sites along it; ``python -m woks.arrangements`` fails a row that does not start and end with TAP (``tests/test_arrangements.py``); ``signoff run`` routed
   * - V2
     - a via on the outer tracks of a 1.0 um pin gets 0.055 um of met1 at the pin end, against 0.085 (via.5a)
     - medium
     - pins end 0.16 um past their outer tracks, leaving 0.085 um (via.5a)
     - pin placement in ``woks/cells/placed.py``; ``tests/test_placed.py``
   * - V3
     - INV_1 cells of two rows that share VGND, meeting corner to corner, give Magic's regenerated HVNTM a notch 0.695 um wide against 0.70 (hvntm.2). The drawn hvntm is continuous and the KLayout deck is clean
     - medium
     - n diffusion from 0.25 um, so Magic's grown hvntm of the two rows lies 0.13 um apart and any gap left after its closing is 0.70 um or more. The same arrangement and three random blocks of seven rows were then clean in Magic
     - ``signoff run`` routed, whose block holds INV_1 and MAJ3_1 corner to corner across VGND (``python -m woks.arrangements``); the template refuses a band that brings the fault back (``tests/test_template.py``)
   * - V4
     - a latch column with two gates on different nets, both contacted in the 0.67 um gap, cannot meet poly.2 and licon.9 together
     - low
     - split gates in one column take contacts staggered sideways by at least the pad width plus 0.21 um; DLXDICE_1 and LATCH_REF need none, because every gate column carries one net through both bands (a storage gate drives the pull-down of one neighbour and the pull-up of the other)
     - the strip builder ``woks/cells/strips.py`` draws one poly column and one gap contact per gate column and cannot draw a split column; ``signoff run`` drc of DLXDICE_1 and LATCH_REF
   * - V5
     - with TAP every 63 sites, stage 3 of the block failed Magic's LU.2 at the middle of every segment that holds a DFFDICE_1. Magic grows each tap licon by 15 um from its centre, not from the edge of the tap diffusion, and the p tap licon's centre lies 1.20 um inside TAP, so the middle of a 58-site segment is 15.12 um away
     - high
     - TAP every 62 sites (29.76 um), so every segment is 57 sites with its middle 14.88 um from a licon centre, and no cell wider than 57 sites (W/2 + 1.20 <= 15 um)
     - ``max_sites = 57`` in ``woks/template.toml``; ``python -m woks.arrangements`` at 57 and 58 sites; stage 3 of the block routed by ``signoff run`` (routed drc in Magic and KLayout)

The reviewer also ran every site offset of INV_1 and TAP diagonally across both rails (144 cases), every
three-cell sequence of INV_1, TAP and FILL1 in every mirror, and three random blocks of seven rows through the
KLayout deck, with no finding there beyond V3.


5 Faults found by the rule study
================================

The rule table study (``make rules``, reported in ``doc/rule_study.rst``) found the fault below in the primitives.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``Fet`` accepted W down to the diffusion width of diff/tap.14 (0.29 um), and a thick-oxide FET of W 0.29 um raises diff/tap.2 in Magic, which asks 0.42 um of every transistor
     - medium
     - a ``fet_width`` row of 0.42 um (diff/tap.2), which ``Fet`` applies to both oxides; diff/tap.14 stays in the table for lclayout's diffusion
     - ``make rules`` row ``fet_width``; ``tests/test_primitives.py`` at 0.415 and 0.42 um


6 Review of the amended plan
============================

The plan was amended after the first cells were drawn, and a reviewer who had no part in it was given the
specification, the plan, the template document, this table and the rule table. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - TAP is 2.40 um wide, so a 25 um tap pitch leaves 22.6 um of row, and a flip-flop of 23.5 to 26.5 um cannot be placed between taps
     - high
     - no cell wider than 58 sites; the in-row tap pitch at least the widest cell plus 2.40 um and at most 30.6 um
     - the frame refuses a cell of more than 57 sites, the limit of case V5 (``tests/test_template.py`` at 57 and 58 sites, and every row cell built); ``block/flow.tcl`` at an in-row pitch of 62 sites (29.76 um); ``signoff run`` routed
   * - A2
     - the separation check measured storage drains only, so a clock-inverter drain 0.9 um from X3 passes while a strike across both flips the cell
     - high
     - node groups hold every drain of Xi and of CKB_i, kept 2.0 um from every other group; DLXDICE_1 has no CKB_i, so its groups are the storage drains
     - ``woks.checks.separation --clock``, with a test whose CKB_1 lies 1.0 um from X3 and must fail (``tests/test_separation.py``)
   * - A3
     - Qcrit held within a factor of 2 of C VDD + I tf cannot catch a factor of 2
     - medium
     - the ratio must lie within 0.75 to 1.4, and the injected charge is integrated in the same run
     - rows ``qcrit_estimate`` (1.307 at tt, 1.348 at ss) and ``strike_charge`` (0.13 %) of the ``seu`` bench; ``tests/test_seu.py`` at ratios 0.7499 and 1.4001
   * - A4
     - LATCH_REF with ``row = false`` is treated as a block with its wells tied inside, but drawn without taps
     - medium
     - LATCH_REF holds its own taps at both ends and has a CLASS BLOCK LEF
     - ``signoff run`` drc, lvs and lef of LATCH_REF
   * - A5
     - the planted X1-X3 short merges two labels, so a bench that strikes X3 by name crashes and the fault is not caught
     - medium
     - a storage node missing from the extracted netlist is reported and counted as undisturbed, and the merged net is struck
     - ``tests/test_seu.py`` on a netlist with X3 merged into X1; the ``dice_nodes_shorted`` fault of ``signoff run``, whose extraction keeps both labels joined by a 1 ohm resistor, caught by ``dice_hold`` (9 upsets at tt and ss)
   * - A6
     - Q taken from X2 through one inverter gives a D to Q ratio of 0.74
     - medium
     - Q's tap and output stage are chosen for both arcs: a skewed inverter on X2 (Wn 1.5 / Wp 1.6 um)
     - ``rise_fall`` bench of ``signoff run``, row ``DLXDICE_1_Q_ratio`` over D to Q and GATE to Q
   * - A7
     - the trialled flip-flop needs five diffusion strips, 62 sites against the 58-site limit
     - high
     - single-finger buffers from master to slave, 30 gates in three strips; the nets that cross the cell run on met2
     - DFFDICE_1 drawn at 54 sites in three n strips with 13 met2 routes (``woks/cells/dice.py``), with drc, lvs, lef and the routed block of ``signoff run``
   * - B1
     - ``tapcell`` rounds its in-row pitch down to whole TAP widths (28.80 um, 55-site segments) for any distance from 14.40 to 15.12 um, and 31.20 um puts the middle of a segment 15.285 um from a p tap
     - high
     - ``block/flow.tcl`` places TAP itself in every row at a fixed pitch; the pitch of 63 sites (30.24 um) proposed here failed LU.2 in Magic, so it is 62 sites (case V5)
     - ``python -m woks.arrangements`` on the routed DEF fails a segment longer than ``max_sites`` (``tests/test_arrangements.py`` at 58 and 59 sites against a limit of 58, at both ends of a row, and at 57 and 58 against the project's 57); stage 3 of the block routed by ``signoff run``
   * - B2
     - ``tapcell`` staggers its taps, leaving 25-site segments in the first, last and every other row, and a core sized from the average tap area undercounts the edge rows' taps, so a probe block of MAJ3_1 failed detailed placement (DPL-0036) at 66 % logic use
     - medium
     - a core 29.76k + 2.40 um wide with the flow's own taps, so every row starts and ends with TAP and every segment is 57 sites (case V5), and a core area that counts every tap
     - ``python -m woks.arrangements`` fails a row that does not start and end with TAP; stage 3 of the block routed by ``signoff run``


7 Faults found in the committed views
=====================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - constraint tables ending at 1.2 ns, below the 3 ns max_transition, are extended by the timer, and with a 3 ns clock the extended setup loses D
     - high
     - tables to 3 ns, read after the ramps end
     - row ``constraint_slews``
