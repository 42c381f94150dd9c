=====================================
WOKS DICE latch ``DLXDICE_1``
=====================================

DLXDICE_1 is a D latch, transparent while GATE is high, that stores its bit in a dual interlocked storage cell
(DICE). The four storage nodes X1 to X4 hold 1010 or 0101. Each node has its pull-up gated by the node before it and
its pull-down gated by the node after it, so a node that is struck alone is restored by its two neighbours. The cell
sits on the ``woks3v3`` row, 24 sites (11.52 um) wide and 46.89 um2 in area, and is drawn from the primitives by
``woks/cells/dice.py``. The schematic is ``cdl/DLXDICE_1.cdl``.


1 Pins
======

The pins are those of the PDK's plain latch.

=======  =========  ===============================================================
Pin      Direction  Function
=======  =========  ===============================================================
D        input      data, written while GATE = 1
GATE     input      enable, transparent while high
Q        output     stored value (Q = D while open)
VPWR     supply     3.3 V rail
VGND     supply     0 V rail
VPB      supply     nwell
VNB      supply     substrate
=======  =========  ===============================================================


2 Circuit
=========

Two inverters make DN = !D and DB = D. While GATE is high, n-channel pass devices on GATE write DB into X1 and X3
and DN into X2 and X4, so a write never depends on the interlock pulling a node over. The pass devices pass a 0
strongly and a 1 only to VDD - Vt, and the DICE completes the 1 through its own pull-ups once the neighbours have
been written 0. Q is an inverter on X2, skewed towards its pull-down, because a 1 written into X2 rises slowly: the
pass device carries it to VDD - Vt, and X2's own pull-up completes it only once X1 has fallen.

The device sizes are listed below. Every gate length is 0.5 um.

================================  ======================  =========  =========
Stage                             Device                  Wn (um)    Wp (um)
================================  ======================  =========  =========
data inverters (DN, DB)           g5v0d10v5, 2 fingers    2 x 0.75   2 x 2.1
pass devices (X1 to X4)           nfet_g5v0d10v5          0.75       none
storage (X1 to X4)                g5v0d10v5               0.75       0.8
output (Q)                        g5v0d10v5, 2 fingers    2 x 0.75   2 x 0.8
================================  ======================  =========  =========

The write path was chosen over transmission gates with one clock inverter per node. Pass devices on the GATE pin
leave no inner clock net, so no single inner net can enable the writes of two nodes, and a node group for the
separation rule holds only the storage drains of its node. The latch needs 24 devices, against 32 with four
p-channel pass devices and four clock inverters, and fits 24 sites. The price is a slow written 1, which the output
stage balances.


3 Layout
========

The n band holds one strip of 14 gates. The four storage columns lie four gates (2.84 um) apart in the order X1,
X3, X2, X4, with the data inverter DB between X1 and X3, the output inverter between X3 and X2 and the data inverter
DN between X2 and X4. The p band holds five strips on the same gate columns. Every gate column is one poly line
through both bands, contacted once in the 0.67 um gap between them, because a storage gate drives the pull-down of
one neighbour and the pull-up of the other. No column carries two gate nets.

The column order is given below. Each diffusion column is named by its net, and each gate by its net below it.

====  =====================================================================================
Row   Columns from the left
====  =====================================================================================
p     X3 VPWR, DB VPWR DB, X1 VPWR Q VPWR X4, DN VPWR DN, VPWR X2
gate  X2 GATE DN DN GATE X4 X2 X2 X3 GATE D D GATE X1
n     VGND X1 DB VGND DB X3 VGND Q VGND X2 DN VGND DN X4 VGND
====  =====================================================================================

The pull-ups are 0.8 um wide and sit at the top of the p band, so the p drain of X1 lies 2.035 um above the n drain
of X3, and the p drain of X4 above the n drain of X2. Those are the closest pairs. Each joins two nodes that hold the
same value, so only one drain of the pair is ever at the rail from which collected charge can move it. The least edge-to-edge distance between the drain
diffusions of any two nodes is given below, as ``python -m woks.checks.separation`` measures it from the GDS and
its labels.

======  ===============  ==================================================
Pair    Distance (um)    Closest drains
======  ===============  ==================================================
X1-X2   3.494            p of X1, n of X2
X1-X3   2.035            p of X1, n of X3
X1-X4   2.840            p of X1, p of X4
X2-X3   2.840            n of X2, n of X3
X2-X4   2.035            n of X2, p of X4
X3-X4   3.494            n of X3, p of X4
======  ===============  ==================================================

The specification asks at least 2.0 um (row ``dice_separation``). The drawn coordinates give the X1-X3 figure
directly as the bottom of the pull-up, 3.835 - 0.8 = 3.035 um, less the top of the n band, 1.0 um.

Signals are routed on met1 tracks, and each diffusion and gate column reaches its track in li1. The pins sit on
site centres: GATE at x = 1.20 um over tracks 7 to 9, Q at 5.52 um over tracks 7 to 9 and D at 8.88 um over tracks 8
and 9. X1 to X4, DB and DN are labelled on li1 in the top cell, so that the extracted netlist keeps their names.


4 Timing
========

The Liberty view has a combinational arc from D (positive unate, with GATE high) and a rising-edge arc from GATE
into Q, the setup and hold of D to the falling edge of GATE and the least high pulse of GATE. The run ``python -m
woks.characterize`` of ``make lib`` on the netlist that ``signoff extract`` writes gave the entries below at 0.2 ns
and 0.01 pF.

==============================  =================  =================
Figure                          tt                 ss
==============================  =================  =================
D to Q rise / fall (ps)         503.2 / 603.6      705.7 / 823.8
GATE to Q rise / fall (ps)      401.3 / 406.9      550.9 / 571.8
Q rise / fall transition (ps)   140.4 / 111.6      201.5 / 162.0
D capacitance (fF)              11.71              11.49
GATE capacitance (fF)           7.64               7.56
leakage, six states (pW)        47.6 to 118.5      647 to 1581
==============================  =================  =================

The constraints are found by the search of ``doc/characterisation.rst`` (section 9). A point passes only when Q and
X1 to X4 hold the new value 2 ns after the last input ramp has ended, for the setup only when the D to Q delay has
grown by no more than 10 % over its value with a long setup, and for the hold only when Q has stayed within 10 % of
VDD of its rail from the start of GATE's fall. The same run gave the entries below at 0.2 ns on GATE and on D, into
10 fF, with the PDK's plain 3.3 V latch beside them from its own Liberty at tt and the same slews.

==============================  =================  =================  =================
Figure                          tt                 ss                 PDK latch, tt
==============================  =================  =================  =================
setup, D rise / fall (ps)       466 / 554          610 / 692          93 / 278
hold, D rise / fall (ps)        -427 / -510        -561 / -639        -50 / -172
GATE high pulse (ps)            381                461                not given
==============================  =================  =================  =================

The setup is long and the hold deeply negative because D reaches the storage nodes only through the two data
inverters and a pass device, while GATE closes the pass devices directly. The window in which D must be steady,
setup plus hold, is 39 to 44 ps at tt. A late D edge can write one pair of nodes and see it pulled back by the other
pair (finding R10), so every node is judged and not Q alone. The tables run from 0.01 to 3 ns on both pins, the
pins' ``max_transition``, and the setup of a rising / falling D at a GATE slew of 3 ns is 2354 / 2371 ps at tt. A
sweep of D in 5 ps steps across the closing edge (``python -m woks.characterize.sweep`` in ``make test``), read by
the same pass rule, put the setup of a rising D at 465 ps and the hold of a falling D at -515 ps, against 466 and
-510 ps in the table. The row ``constraint_slews`` of ``signoff run`` tries the Liberty's figures on the cell at
slews up to 3 ns and between the entries (section 9 of ``doc/characterisation.rst``).

Into four INV_1 inputs, driven by an INV_1, the ``rise_fall`` bench of ``signoff run`` gave the delays below. The
ratio farthest from 1 over both arcs is D to Q, 0.915 at tt, within the specification's 0.8 to 1.25. With a plain
inverter on X2 the design review found a D to Q ratio of 0.74 (finding A6), which is why Q's pull-down is two
fingers wide.

=====================  ======================  ======================
Arc                    tt rise / fall (ps)     ss rise / fall (ps)
=====================  ======================  ======================
D to Q, GATE = 1       569.4 / 622.0 (0.915)   813.7 / 889.7 (0.915)
GATE to Q              445.3 / 418.4 (1.064)   636.0 / 618.0 (1.029)
=====================  ======================  ======================


5 Reference latch ``LATCH_REF``
===============================

LATCH_REF is the plain latch against which the critical charge of the upset study is found. It has the write path,
output stage and device sizes of DLXDICE_1 and one cross-coupled inverter pair (X1, X2) as its storage, drawn by the
same strip builder in 20 sites. Its ports are D, GATE, Q, VPWR and VGND. It holds a TAP at each end, so its wells
are tied inside, and its LEF is CLASS BLOCK. It is signed off like any cell with logic against its own Verilog latch
model, has no Liberty view and is not part of the release.


6 Single-node upsets
====================

The critical charge of LATCH_REF is 40.52 fC at tt and 33.74 fC at ss, on X1 holding 1. Struck on each of its six
inner nets at twice that charge, and on each storage node also at three times, for both stored values, DLXDICE_1
kept its bit in all 20 strikes at each corner, and every storage strike drove its node past VDD/2. The method, the
strike table, the margin study and the cost of hardening are in ``doc/seu.rst``.
