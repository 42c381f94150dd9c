=================================
WOKS single-node upset study
=================================

DLXDICE_1 is hardened if no single struck node can change the bit it stores. The study finds the critical charge
Qcrit of LATCH_REF, a plain cross-coupled latch with the write path, output stage and device sizes of DLXDICE_1, and
then strikes every inner net of DLXDICE_1 with multiples of it. The same bench strikes every inner net of the
flip-flop DFFDICE_1. The cells are simulated from the netlists that sign-off extracts from their layouts, at tt
(3.3 V, 25 C) and ss (3.0 V, 100 C). The bench is ``woks/seu.py``, run by ``signoff run`` as the command bench
``seu``.

Unless a table says otherwise, its figures come from ``signoff run signoff/woks.toml`` of 2026-12-20, the run of
``make test`` on the commit that added the bench. The margin study and the cost of hardening come from the two
steps of ``make seu-study``, ``signoff sim signoff/woks.toml seu -D seu_study=--margin`` and ``python3 -m
woks.hardening``, run on 2026-12-20 with the bench as added.


1 Method
========

1.1 Strike
----------

The strike is the double-exponential current I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)), with tr = 10 ps and
tf = 100 ps, from an ngspice EXP source. It is injected at the struck net through a 0 V source, whose current
ngspice integrates in the same run. A net at 1 is pulled towards VGND (charge collected by an n-channel drain) and a
net at 0 towards VPWR. The polarity of each strike is taken from the level of the net in an unstruck copy of the
cell, simulated first.

A source of constant zero carries breakpoints from the strike to 300 ps after it, 2.5 ps apart for the first 50 ps
and 10 ps apart after that, so the time step is short through the pulse and up to 50 ps elsewhere. With a plain
10 ps limit on the step and no such breakpoints, the integrated charge was 1.8 % above the charge asked for.

1.2 Sequence
------------

The latch is written open with GATE high, GATE falls at 1 ns, D moves to the opposite value at 2 ns, and the strike
starts at 4 ns. The cell is judged 5 ns after the strike. A run upsets the cell if any storage node or Q lies more
than 10 % of VDD from its level in the unstruck copy. A storage strike is undisturbed if the struck node never
passes VDD/2 between the strike and the judging time.

1.3 Critical charge
-------------------

Qcrit is searched on each storage node of LATCH_REF (X1, X2) for each stored value. The bracket runs from 2 fC to
500 fC, and both ends are simulated before any bisection: the lower end must hold and the upper end must upset, or
the bench stops and prints no Qcrit. Each round simulates the geometric middle of every open bracket in one deck,
until the upper end is within 1 % of the lower, in at most 20 rounds. The critical charge of a node is the upper
end, the least charge that was seen to upset it, and ``qcrit_fc`` is the least over the four searches.

1.4 Strikes on the DICE
-----------------------

Every net of DLXDICE_1 that is not a port (X1 to X4, DB and DN) is struck at 2 Qcrit, and each storage node also at
3 Qcrit, for both stored values, with GATE low and D at the opposite value. That makes 20 strikes at each corner,
all in one deck. ``dice_upsets`` counts the upsets at both charges, ``storage_strikes_undisturbed`` counts the
undisturbed storage strikes, and ``strike_over_qcrit`` is the least charge used over ``qcrit_fc``.

Nets are taken from the extracted netlist by name, and every struck net must carry a label. A storage node whose
label has been merged onto another net is reported in the log and counted as four undisturbed strikes, because no
strike can reach it, and the net that kept the other label is struck like any other. Any other missing net or port
stops the bench.

1.5 Second calculations
-----------------------

Qcrit is compared with the estimate C VDD + I tf of its own node and stored value. C is the capacitance of the
node in the extracted netlist, from the susceptance at 1 GHz of a copy held in the same state by DC sources. I is
the saturation current (|Vgs| = |Vds| = VDD) of the transistor that holds the node, at the same corner. The
ratio of Qcrit to the estimate must lie within 0.75 to 1.4 (row ``qcrit_estimate``), so that half or twice the
true charge fails. The largest difference between the integrated strike current and the charge asked for, over
every strike of the run, must be under 1 % (row ``strike_charge``).


2 Critical charge of LATCH_REF
==============================

The critical charge of each node and stored value is listed below. Each figure is the upper end of a bracket that
closed to 1 % in 10 rounds.

=========  ============  ============  ============
Node       Stored value  tt (fC)       ss (fC)
=========  ============  ============  ============
X1         0             58.47         45.88
X1         1             40.53         33.74
X2         0             53.93         44.90
X2         1             72.55         58.79
=========  ============  ============  ============

Qcrit is 40.52 fC at tt and 33.74 fC at ss, both on X1 holding 1, where X1 sits at 1 and is held by a 0.8 um
p-channel pull-up. The schematic trial of the plan gave 44.5 fC and 34.8 fC. The estimates of that node are
compared below.

=========  ========  =========  ===========  =========  ==========  =======
Corner     C (fF)    I (uA)     C VDD (fC)   I tf (fC)  Estimate    Ratio
=========  ========  =========  ===========  =========  ==========  =======
tt         5.496     128.65     18.14        12.86      31.00       1.307
ss         5.488     85.69      16.46        8.57       25.03       1.348
=========  ========  =========  ===========  =========  ==========  =======

Both ratios lie inside 0.75 to 1.4, near its upper end. The estimate leaves out the time for which the node must
stay past the switching point while the opposite node turns over, so it reads low on the node with the weakest
restoring device. The integrated charge differs from the charge asked for by 0.13 % at both corners.


3 Strikes on DLXDICE_1
======================

All 20 strikes at each corner leave the cell holding, and every storage strike drives its node past VDD/2. The table
gives the extreme voltage of the struck net between the strike and the judging time, with the value stored in the
cell (Q) beside each net. The strike charges are 81.05 fC and 121.57 fC at tt, 67.47 fC and 101.21 fC at ss.

=====  ======  =========  ===========  ===========  ===========  ===========
Net    Stored  Direction  tt 2 Qcrit   tt 3 Qcrit   ss 2 Qcrit   ss 3 Qcrit
=====  ======  =========  ===========  ===========  ===========  ===========
X1     0       up         3.265 V      4.557 V      3.346 V      4.136 V
X2     0       down       0.233 V      -0.825 V     0.179 V      -0.702 V
X3     0       up         3.417 V      4.561 V      3.493 V      4.152 V
X4     0       down       -0.824 V     -0.903 V     -0.718 V     -0.768 V
DB     0       down       2.035 V      none         1.570 V      none
DN     0       up         0.947 V      none         1.069 V      none
X1     1       down       -0.823 V     -0.873 V     -0.709 V     -0.765 V
X2     1       up         1.752 V      3.387 V      1.794 V      3.261 V
X3     1       down       -0.826 V     -0.904 V     -0.721 V     -0.771 V
X4     1       up         3.232 V      4.530 V      3.304 V      4.131 V
DB     1       up         1.506 V      none         1.976 V      none
DN     1       down       2.312 V      none         1.973 V      none
=====  ======  =========  ===========  ===========  ===========  ===========

The result is ``dice_upsets`` = 0, ``storage_strikes_undisturbed`` = 0 and ``strike_over_qcrit`` = 2.0 at both
corners. The closest storage strike is on X2 with 1 stored, where X2 sits at 0. At 2 Qcrit it passes VDD/2 by
0.10 V at tt and 0.29 V at ss, because X2 also carries the gate of the output inverter. The strikes on DB and DN
leave the cell holding even where DB passes VDD/2 (with 1 stored, at ss), because the pass devices stay off while
GATE is low.

The bench makes 13 ngspice runs at each corner: one unstruck run, one run of the bracket ends and the estimates, 10
bisection rounds and one run of the DICE strikes. Sign-off runs both corners at once. The bench took 27.8 s at tt
and 28.2 s at ss in the run named above, and 21.9 s and 23.0 s in a run of ``.ci/run`` held to two cores.


4 Strikes on DFFDICE_1
======================

Every net of DFFDICE_1 that is not a port (M1 to M4, S1 to S4, CKB1 to CKB4, B1 to B4, DB and DN) is struck at
2 Qcrit, for both stored values and in both clock phases. In the CLK-low copies CLK is high from 0.1 ns to 1 ns to
store the value in the slave, so the master follows D when it moves. In the CLK-high copies CLK rises at 1 ns and
stays high, so the master holds and the slave follows it. D moves to the opposite value at 2 ns, and each copy is
judged 5 ns after the strike against its unstruck copy, as in section 1.2. That makes 72 strikes at each corner, run
in 12 decks of six copies. A storage label missing from the netlist counts as four undisturbed strikes. The
specification names only the latch, so the rows ``dff_hold`` (``dff_upsets`` = 0) and ``dff_storage_strikes``
(``dff_storage_strikes_undisturbed`` = 0) are the project's own.

The results below come from the seu bench of ``signoff sim signoff/woks.toml seu``, run on 2026-12-20 with both
corners at once.

=================================  ===========  ===========
Figure                             tt           ss
=================================  ===========  ===========
dff_strikes                        72           72
dff_upsets                         0            0
dff_storage_strikes_undisturbed    8            5
=================================  ===========  ===========

No strike upsets the flip-flop, so ``dff_hold`` is met, and ``dff_storage_strikes`` is not. Every storage strike
that stays short of VDD/2 pulls up a node at 0 in the DICE that is transparent at the time. Such a node is held down
by its own pull-down and also through an n-channel pass device that is on, from DB or DN for a master node with CLK
low and from its buffer for a slave node with CLK high. The strikes that stay short of VDD/2 (1.65 V at tt, 1.5 V at
ss) at either corner are listed below with the extreme voltage of the struck node. At ss S1, S3 and S4 pass VDD/2,
which leaves five.

=====  ======  =====  ===========  ===========
Net    Stored  CLK    tt           ss
=====  ======  =====  ===========  ===========
M1     1       low    1.194 V      1.383 V
M2     0       low    1.141 V      1.312 V
M3     1       low    1.109 V      1.259 V
M4     0       low    1.129 V      1.292 V
S1     0       high   1.602 V      1.928 V
S2     1       high   1.139 V      1.252 V
S3     0       high   1.629 V      1.957 V
S4     1       high   1.494 V      1.756 V
=====  ======  =====  ===========  ===========

With the flip-flop the bench makes 25 ngspice runs at each corner. In a run of ``.ci/run`` held to two cores
(``taskset -c 0,1``), with both corners at once, it took 77.8 s at tt and 82.4 s at ss, of which the flip-flop's 12
decks took 52.5 s and 56.0 s. The figures of the table above were the same in that run.


5 Node-short fault
==================

The fault ``dice_nodes_shorted`` of ``signoff run`` adds a met1 strap between the X3 and X1 tracks of DLXDICE_1
through a patch to its generator, and rebuilds the layouts with ``make gds``. The extraction of sign-off keeps both
labels of the joined net, tied by a 1 ohm resistor, so the bench finds X1 and X3 and strikes both.

The shorted cell upsets in 9 of its 20 strikes at tt and at ss, 6 of them at 3 Qcrit, and X1 and X3 holding 0
struck at 2 Qcrit stay short of VDD/2, so ``dice_hold`` and ``storage_strikes`` both fail and the fault is caught.
The path for a label that is lost in the merge is exercised by a unit test on a netlist with X3 renamed to X1, in
which four strikes are counted as undisturbed and every figure is still printed.


6 Margin study
==============

For each inner net and stored value, the margin study strikes DLXDICE_1 at 100 Qcrit. A net that upsets there is
bisected between 2 Qcrit and 100 Qcrit to 1 %. The study is not gated.

In the margin run every net held its value at 100 Qcrit for both stored values, at tt (4052 fC) and at ss
(3374 fC), so no bisection was needed. The run took 36 s for both corners, the gated steps included. These strikes
drive the struck net as far as 13.3 V above VGND and 3.1 V below it at tt, which is far outside what the models are
fitted for, because neither junction breakdown nor the gate oxide is modelled. The result therefore says that the
circuit has no single-node path to an upset in these models, not that the cell survives 4 pC. A single current
source also cannot show charge collected on two nodes at once, which is what upsets a DICE in silicon, and the
separation of the node pairs (``doc/dlxdice.rst``) is the guard against that case.


7 Cost of hardening
===================

The cost is measured by the characteriser's own jobs at its 0.2 ns, 10 fF point, through ``python3 -m
woks.hardening`` in ``make seu-study``, and read from the Liberty tables that those jobs fill. The energy per write
is the internal energy of an opening of GATE that writes the other value (leakage and the charge of the load taken
off as in the Liberty), averaged over writing 1 and writing 0. The leakage is the
mean over the cell's states. The D to Q delays of DLXDICE_1 equal those of its Liberty, which the same jobs make.

=========================  ===================  ===================  ===========
Figure at tt               LATCH_REF            DLXDICE_1            Ratio
=========================  ===================  ===================  ===========
width (sites)              20 and two TAPs      24                   1.20
D to Q, rise / fall (ps)   447.0 / 479.5        503.2 / 603.6        1.13 / 1.26
energy per write (fJ)      216.9                419.5                1.93
leakage (pW)               55.4                 75.2                 1.36
=========================  ===================  ===================  ===========

At ss the ratios are 1.14 / 1.25 for D to Q, 1.95 for energy per write and 1.36 for leakage. LATCH_REF is 58.61 um2
in its LEF because it holds its own taps, and DLXDICE_1 is 46.89 um2 and relies on the row's TAP cells, so the
comparison of logic is by width. The DICE has twice the storage and pass devices of LATCH_REF, and a write costs
about twice the energy.
