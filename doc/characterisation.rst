========================================
WOKS timing and power characterisation
========================================

The Liberty files ``lib/woks__tt_025C_3v30.lib`` and ``lib/woks__ss_100C_3v00.lib`` and the ``specify`` delays of
the Verilog models come from the project's own ngspice runs on the netlists that ``signoff extract`` writes. Those
are the netlists that sign-off simulates again, with the same combined device models of the PDK. ``make lib`` runs
the characteriser (``python -m woks.characterize``) and ``make verilog`` the model writer (``python -m
woks.verilog``). The committed files are copies of ``build/lib`` and ``build/verilog``, and sign-off compares them
with each fresh build.


1 Corners
=========

The two library corners carry the names, voltages and temperatures of the specification's corners. The library name
follows the PDK's form.

======  =======  =======  =====  ==================================
Corner  Models   VDD (V)  T (C)  Library
======  =======  =======  =====  ==================================
tt      tt       3.30     25     ``woks__tt_025C_3v30``
ss      ss       3.00     100    ``woks__ss_100C_3v00``
======  =======  =======  =====  ==================================


2 Method
========

Each cell is placed in a testbench with separate VPWR and VPB sources at VDD and VGND and VNB at 0 V. The input of
the arc under test is driven by a straight ramp, the side inputs are held at a state that makes the arc sensitive,
and the output is loaded by a linear capacitor. Every input is ramped up and then down in one transient, so one
transient gives both output edges. Each edge has its own window, which lasts for the ramp plus eight time constants
of a pessimistic 15 kohm pull (divided by the drive) into the load and 10 fF of the cell's own. A window whose output
has not settled within 2 % of its rail fails the run.

Delays are taken between the 50 % points of input and output, and slews between the 20 % and 80 % points of the
output. The ramp's 20 % to 80 % time equals the table's input slew, so the ramp lasts 1/0.6 of it. ngspice runs with
a maximum step of 10 ps, every computed point is written with ``wrdata``, and crossings are interpolated linearly
between points.

Where an arc is sensitive in more than one side state (two per input of a majority gate), every state is simulated
and each table entry is the slowest state's delay, or the greatest slew or energy.

A latch has two arcs into Q. The data arc is measured like a combinational one, with the enable held high. The
enable arc is a rising edge, so each of its transients first opens the latch with D = 1 and closes it at the
table's slew, waits 1 ns, moves D with a sharp edge, waits 3 ns more and then opens the latch at the table's slew,
once with D = 0 and once with D = 1. A window fails unless Q sits at the opposite rail when the enable starts to
rise, so that the edge measured is the one that the enable makes.

A flip-flop has one arc into Q, a rising edge of its clock. Each transient first clocks in the other value, then
moves D at the table's slew and holds it for at least 4 ns before the measured clock edge, so that Q moves on that
edge. Only the rising clock edge is in the tables, as for the latch's enable.

All transients of one arc and side state run in one ngspice process with one thread, because loading the combined
models takes about 5.5 s. A job holds at most 49 transients, the jobs of both corners share one pool of workers
(one per core), and each job has its own run folder under ``build/char/CORNER/``.


3 Tables
========

Delay, slew and energy tables have seven input slews and seven loads. The loads below are those of drive 1, and a
cell of drive N has N times each load.

=====================  ====================================================
Index                  Values
=====================  ====================================================
input slew (ns)        0.01, 0.03, 0.08, 0.2, 0.5, 1.2, 3.0
load, drive 1 (pF)     0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15
=====================  ====================================================

The largest load is about thirty INV_1 inputs, and the largest slew about the edge that INV_1 gives into it at ss.
Each input pin carries the largest slew as its ``max_transition`` and each output the largest load as its
``max_capacitance``.


4 Capacitance, energy and leakage
=================================

The input capacitance is the charge delivered by the input source over one edge divided by VDD, taken at the fourth
slew and the fourth load (0.2 ns and 0.01 pF at drive 1). ``rise_capacitance`` and ``fall_capacitance`` come from
the two input edges, and ``capacitance`` is their mean.

The energy of an edge is drawn from VPWR and VPB over its window, less the leakage power of the state after the
edge times the window. On a rising output the load's C VDD^2, which the supply delivers to the load capacitor, is
also taken off, so ``rise_power`` and ``fall_power`` hold the cell's own energy and their sum is the energy per
cycle beyond the load. A falling output can draw less than the leakage, through the input's coupling into the
supplies, so small negative values are normal.

Leakage is found by an operating point in every input state, with all combinational cells of a corner in one
ngspice process. The operating point is taken with ``gmin`` at 1e-15 S. The default of 1e-12 S adds about 10 pW at
3.3 V to each state, more than the devices themselves leak at tt. ``cell_leakage_power`` is the mean over the states.

An operating point cannot tell which value a closed latch holds, so each latch and each flip-flop has a leakage job
of its own. A transient with Gear integration walks through the six states of D, GATE and the stored value of a
latch, writing each one through the open latch, or through the eight states of D, CLK and the stored value of a
flip-flop, writing each value with a clock edge 3 ns after D, and reads the supply current 5 ns into each state. The
enable pin's ``rise_capacitance`` comes from the openings and its ``fall_capacitance`` from the closings.


5 Verilog delays
================

Each Verilog model is written from ``woks/library.toml`` (function and pins) and the tt Liberty. Its ``specify``
block gives one ``(input => output) = (rise, fall)`` line per combinational arc and one ``(posedge GATE => (Q +: D))
= (rise, fall)`` line for a latch's enable or a flip-flop's clock. Both values are the ``cell_rise`` and
``cell_fall`` entries at the fourth slew and the fourth load of the cell's drive (0.2 ns and 0.01 pF at drive 1). A
latch model stores D in a ``reg`` while its enable is high, and a flip-flop model on the rising edge of its clock.
A sequential model also holds ``$setup`` and ``$hold`` checks of D for each data edge and ``$width`` checks of its
enable or clock, each the middle entry of its table (0.2 ns on both pins). Verilog's standard asks for a limit of
zero or more in ``$hold``, and a negative hold is still written as the Liberty gives it, so that the model carries
the cell's figure. Icarus, which does not run timing checks, accepts it with a warning. LATCH_REF has no Liberty
view, so its model has no ``specify`` block.


6 Results for INV_1
===================

The run ``python -m woks.characterize INV_1 TAP FILL1 FILL4`` (``make lib``) gave the figures below. The delays and
slews are the table entries at 0.2 ns and 0.01 pF.

==============================  ========  ========
Figure                          tt        ss
==============================  ========  ========
A capacitance (fF)              5.486     5.378
leakage, A = 0 (pW)             11.84     158.1
leakage, A = 1 (pW)             0.035     2.613
cell_rise (ps)                  145.2     176.3
cell_fall (ps)                  152.3     195.0
rise_transition (ps)            119.5     144.4
fall_transition (ps)            124.0     157.9
rise_power + fall_power (fJ)    42.4      33.1
==============================  ========  ========

TAP, FILL1 and FILL4 hold no device, so their Liberty cells carry area, supply pins, ``dont_use`` and
``dont_touch`` and a leakage of 0.

On two cores (``taskset -c 0,1``) the characterisation of INV_1 and the cells with no logic at both corners took
21 s, in four ngspice runs (one timing job of 49 transients and one leakage job for each corner).

MAJ3_1 is a mirror stage (XN = !(AB + BC + CA), two devices deep on every path) and an inverter, with every
n-channel device at 0.75 um and every p-channel device at 2.1 um (``cdl/MAJ3_1.cdl``). It is 11 sites wide
(5.28 um, 21.49 um2). Each table holds the slower of the two side states at every entry. The run ``python -m
woks.characterize INV_1 MAJ3_1 TAP FILL1 FILL4`` (``make lib``) gave the figures below at 0.2 ns and 0.01 pF.

==============================  ========  ========
Figure                          tt        ss
==============================  ========  ========
A, B, C capacitance (fF)        10.48, 11.21, 5.64   10.29, 10.99, 5.53
leakage, least to most (pW)     4.41 to 23.71        86.8 to 316.7
A to X rise / fall (ps)         342.7 / 355.5        491.2 / 481.4
B to X rise / fall (ps)         382.2 / 355.5        538.1 / 476.7
C to X rise / fall (ps)         338.3 / 334.3        471.2 / 448.2
==============================  ========  ========

A and B each drive four gates and C two, because C sits in the middle of both networks.

DLXDICE_1's figures are given in ``doc/dlxdice.rst``. Its three jobs at each corner (the data arc, the enable arc
and the latch leakage) bring the run to 22 ngspice processes for both corners, which took 96 s on eight cores.


7 Rise/fall ratio
=================

The bench ``rise_fall`` (``python -m woks.rise_fall``, run by ``signoff run signoff/woks.toml`` at tt and ss) drives
each arc's input from an extracted INV_1, fed by a 100 ps ramp, and loads its output with the inputs of four
extracted INV_1. For each output it prints the ratio of rise to fall delay farthest from 1, over every arc and
sensitive side state, as ``CELL_PIN_ratio``. The specification's bound is 0.8 to 1.25 at tt.

=======  =========  ===============  ===============  =====
Cell     Corner     rise delay (ps)  fall delay (ps)  ratio
=======  =========  ===============  ===============  =====
INV_1    tt         165.3            169.0            0.978
INV_1    ss         222.0            231.8            0.958
=======  =========  ===============  ===============  =====

MAJ3_1 has two sensitive side states per input, and its ``MAJ3_1_X_ratio`` is taken over all six. The same run gave
the figures below.

=====================  ======================  ======================
Arc and side state     tt rise / fall (ps)     ss rise / fall (ps)
=====================  ======================  ======================
A to X, B=0 C=1        391.2 / 396.3 (0.987)   559.5 / 552.9 (1.012)
A to X, B=1 C=0        400.4 / 400.4 (1.000)   574.4 / 559.8 (1.026)
B to X, A=0 C=1        354.9 / 393.1 (0.903)   503.3 / 549.5 (0.916)
B to X, A=1 C=0        445.4 / 399.3 (1.115)   635.3 / 560.8 (1.133)
C to X, A=0 B=1        342.2 / 352.2 (0.972)   483.4 / 490.7 (0.985)
C to X, A=1 B=0        381.2 / 361.7 (1.054)   541.6 / 508.2 (1.066)
=====================  ======================  ======================

The ratio farthest from 1 is B to X with A = 1 and C = 0, 1.115 at tt, within the specification's 0.8 to 1.25.

DLXDICE_1 is measured on both of its arcs. The data arc runs with GATE high. For the enable arc, D is set and the
latch written to the opposite value before each GATE edge, and the bench's transient runs to 21 ns in place of
11 ns. Its ``DLXDICE_1_Q_ratio`` is 0.915 at tt and ss, from D to Q (``doc/dlxdice.rst``).


8 Second calculations
=====================

Two kinds of figure that sign-off does not simulate again are compared with a second calculation by ``python -m
woks.crosscheck``, which ``make test`` runs at both corners after sign-off.

The energy of INV_1's arc at the sharpest slew and the largest load (0.15 pF) is compared with that load's C VDD^2.
A rising output must draw 1.0 to 1.1 times C VDD^2 (``rise_power`` plus C VDD^2) and a falling one less than 0.1 of
it. Double the energy, or the load taken off the wrong edge, falls outside.

==========  ==================================  =================================
Corner      rise: supply energy / C VDD^2       fall: own energy / C VDD^2
==========  ==================================  =================================
tt          1.034                               -0.005
ss          1.034                               -0.005
==========  ==================================  =================================

The rise/fall bench's delays and output slews are compared with the Liberty tables at the bench's input slew and a
load of four times INV_1's input capacitance, within 25 %. The bench's load differs from the table's capacitor. The
four INV_1 inputs take much of their charge late in the edge, as their own outputs switch, so at tt the output falls
13 % sooner than the table gives and both edges slew 16 to 17 % slower. A linear 21.95 fF capacitor in the same
deck gave delays and slews within 5 % of the table. Half or double a delay still falls far outside 25 %.

==========  ============  ==================  ===========  ==================
Corner      Edge          delay / table       Edge         slew / table
==========  ============  ==================  ===========  ==================
tt          rise          1.010               rise         1.170
tt          fall          0.871               fall         1.161
ss          rise          1.015               rise         1.182
ss          fall          0.880               fall         1.164
==========  ============  ==================  ===========  ==================

The table above is INV_1's. MAJ3_1's six arc states give 24 comparisons at each corner (``make test``). Their
delays lie at 0.82 to 1.03 of the table at tt (0.81 to 1.03 at ss) and their slews at 1.09 to 1.17 (1.09 to 1.17).
A table entry holds the slower of an input's two side states, so the faster state lies below it, B to X with A = 0
and C = 1 the most. DLXDICE_1's two arcs give 8 more, with delays at 1.00 to 1.02 of the table and slews at 1.13
to 1.18 at both corners, so that ``python -m woks.crosscheck`` makes 38 comparisons at each corner.

At this load INV_1's rise and fall delays differ by only 2 %, so this comparison cannot tell a swapped edge of the
bench. The bench's own test compares each of its delays with a plain ``.meas`` deck of the same circuit within
1 %, which does.


9 Constraints
=============

DLXDICE_1 and DFFDICE_1 carry the setup and hold of D to the edge that closes them (GATE falling, CLK rising) and
the least pulse widths of that pin (GATE high, CLK high and low). Setup and hold tables are 7 x 5, by the clock's
slew in rows (0.01, 0.1, 0.2, 0.4, 0.7, 1.2 and 3 ns) and the data's slew in columns (0.01, 0.2, 0.6, 1.2 and
3 ns), and the pulse widths have one row over the clock's slews. Both indices end at the 3 ns ``max_transition`` of
the pins, so a timer interpolates between entries at every slew that the Liberty allows and never extends a table,
and the characteriser stops on an index that ends short of a pin's ``max_transition``. The flip-flop's setup falls
from a sharp clock to a minimum near 0.7 ns and then rises, because its clock inverters switch ever earlier before
the clock's 50 % point as the edge slows, and the clock's index has entries on both sides of that minimum.

Each transient first stores the old value with sharp edges and then applies the edges under test at the table's
slews, with 10 fF on Q. A setup moves D into the new value that long before the 50 % point of the closing edge, a
hold takes it away that long after, and a pulse width is the time between the 50 % points of the clock pulse. A
pulse narrower than its ramp turns back before it reaches the other rail, and one of no width only touches VDD / 2.
A point passes only when Q and every storage node of the cell (X1 to X4, or M1 to M4 and S1 to S4) lie within 10 %
of VDD of the new value's rail 2 ns after the last input ramp has ended, and the delay into Q has grown by no more
than 10 % over its value at the long end of the bracket. The delay is CLK to Q for the flip-flop, D to Q for the
latch's setup and GATE to Q for its pulse. The latch's hold has no such delay, because Q took the new value long
before GATE fell, so Q must instead stay within 10 % of VDD of its rail from the start of the closing ramp on. A pair
of nodes that is written and then pulled back by the other pair fails the levels, whatever Q did in between
(finding R10). Each transient stops 25 ps after the judging moment, half a maximum step off the whole steps counted
from the last ramp's corner, and a stop time that ngspice writes twice with the same voltages is read once.

A timer reads a table along straight lines between entries, and where the constraint bends down between two
entries that line lies below it. So each table is searched once more halfway along every interval of the clock's
index, with 0.2 ns on the data, and of the data's index, with 0.2 ns on the clock. Where the least passing time
there lies above the mean of the two entries, the entries at both ends of that interval are raised by the
difference, rounded up to a whole picosecond, in every row or column. An entry beside two intervals takes the
greater of their differences, and an entry's clock and data allowances add. The Liberty's entries are the searched
values plus these allowances. Where the pass rule reads a delay, its 10 % push-out leaves the cell some time to
spare at the table's value, and an allowance measured in one column or row serves them all. The latch's hold is
read on levels alone and fails at the very time the cell flips, so its halfway points are searched in every row
and every column, each raising its own entries. The ``constraint_slews`` row below tries the Liberty between
entries.

Every entry is searched with ``woks.characterize.bisect`` on a grid of whole picoseconds, to 1 ps, and its result
is the passing end. The long end of the bracket (2 ns between the ramps, for example 2333 ps of setup at 0.2 ns)
is simulated first and gives the reference delay, and the short end is the same time on the other side of the
edge, or a pulse of no width. The entries are taken in rows, each row in the other direction to the last, so that
each one follows its neighbour. An entry's search starts from its neighbour's result, moved by the change that the
same step of slew made in the row or column beside it, or else by the last change along its own line scaled to the
slews. It tries 8 ps either side of that start and widens by doubling until one end passes and the other fails.
The first entry of the table in which the cell captures a 1 starts from both ends of the whole bracket, and the
first entry of the table that captures a 0 starts from it. A search that needs more than 40 transients for one
entry fails, and so does a long end that fails or a short end that passes. Because every step lies on the grid, an
entry's value does not depend on where its search started, only the number of transients does.

The next transient depends on the last, so each constraint of each cell runs in one ngspice session that loads the
models once and takes its transients through a pipe (``woks.characterize.session``). A session that prints an
error, stops, or answers nothing within 600 s fails the run. The seven constraint jobs of each corner (setup, hold
and the high pulse of both cells, and the low pulse of the flip-flop) share the pool with the other jobs and start
first, because they take longest. In a run of ``.ci/run`` held to two cores (``taskset -c 0,1``), ``python -m
woks.characterize`` of ``make lib`` made 4169 constraint transients at tt and 4167 at ss, bend searches included.
Its 40 ngspice processes ran 968 s (tt) and 969 s (ss) in all and ended in 994 s, over the 12 minutes that the
plan's time budget gives characterisation. The whole ``.ci/run`` took 1407 s.

The figures at 0.2 ns are given in ``doc/dlxdice.rst`` and ``doc/dffdice.rst``. ``signoff run`` simulates each
constraint again at one grid point, where the cell must work at the Liberty value and be disturbed 30 % short of it.
As a second simulation, ``python -m woks.characterize.sweep`` (in ``make test``) runs a sweep of D across the
closing edge in 5 ps steps, from 50 ps below the tt Liberty value to 50 ps above it, in one batch ngspice run per
cell, and reads every transient by the same pass rule. The sweep's boundary is the first value from which every
longer one passes, and it must lie within 10 ps of the table. It covers the setup of a rising D and the hold of a
falling D at 0.2 ns, so that a swapped rise and fall table or a wrong row fails.

==========  ========================  ===============  ===============
Cell        Entry                     Liberty (ps)     sweep (ps)
==========  ========================  ===============  ===============
DLXDICE_1   setup, D rising           466              465
DLXDICE_1   hold, D falling           -510             -515
DFFDICE_1   setup, D rising           564              565
DFFDICE_1   hold, D falling           -407             -410
==========  ========================  ===============  ===============

Each Liberty entry here includes its bend allowance, so it may lie a few picoseconds above the sweep's boundary.

The sign-off row ``constraint_slews`` (``python3 -m woks.constraint_slews``, a command bench of ``signoff run``)
reads the committed Liberty as a timer does, bilinear between entries and along the last two entries beyond an
index, and tries each figure on the extracted cell at tt and ss. Its pairs of clock and data slews are a clock of
1.6 and 3 ns with 0.2 ns on D, 3 ns on D with 0.2 ns on the clock, and eight pairs between the index entries on one
or both pins (0.3, 0.9, 2.1 and 1.6 ns on the clock, 0.1, 0.6, 2.1 and 1.6 ns on D, and 0.5 with 0.4 ns). At each
pair it tries the setup and hold of both values and each least pulse width of both values, a setup as D moved that
long before the closing edge, a hold as D taken away that long after it, and a pulse of that width. Q and every
storage node must hold the new value 6 ns after the last ramp has ended, at least 8 ns after the clock's 50 % point.
A slew past a pin's ``max_transition`` is listed and not tried. ``signoff sim signoff/woks.toml constraint_slews``
on the Liberty files of the run above tried 130 figures at each corner and all held. The same bench on the earlier
files, whose tables stopped at 1.2 ns, failed 31 of 108 at ss. The bench's own reading of a table agrees with
OpenSTA's ``report_checks`` and ``report_check_types -min_pulse_width`` to 0.1 ps, beyond and between entries
(``tests/test_constraint_slews.py``).
