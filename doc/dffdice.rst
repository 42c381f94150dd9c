=========================================
WOKS DICE flip-flop ``DFFDICE_1``
=========================================

DFFDICE_1 is a D flip-flop that captures D on the rising edge of CLK. Its master and its slave are each a dual
interlocked storage cell (DICE) of four nodes, M1 to M4 and S1 to S4, holding 1010 or 0101, so a node that is struck
alone is restored by its two neighbours in either clock phase. The cell sits on the ``woks3v3`` row, 54 sites
(25.92 um) wide and 105.49 um2 in area, and is drawn from the primitives by ``woks/cells/dice.py``. The schematic is
``cdl/DFFDICE_1.cdl``.


1 Pins
======

The pins and their order are those of the PDK's plain flip-flop.

=======  =========  ===============================================================
Pin      Direction  Function
=======  =========  ===============================================================
CLK      input      clock, D is captured on the rising edge
D        input      data
Q        output     stored value
VPWR     supply     3.3 V rail
VGND     supply     0 V rail
VPB      supply     nwell
VNB      supply     substrate
=======  =========  ===============================================================


2 Circuit
=========

Two inverters make DN = !D and DB = D. While CLK is low, four clock inverters drive CKB1 to CKB4 high, and each
CKBi opens the n-channel pass device of its own master node, which writes DB into M1 and M3 and DN into M2 and M4.
While CLK is high, n-channel pass devices on CLK write each slave node from its own single-finger buffer of a master
node: S1 from the buffer of M2 (B1 = !M2 = M1), and so on round the ring, so Si takes the value of Mi. Q is a skewed
inverter on S2, as in DLXDICE_1.

This is the write path that was tried on schematics before the cell was drawn. It meets the rule that no inner net
may enable the writes of two nodes of one DICE: each CKBi enables one master node, the slave is enabled by the CLK
pin, and each buffer output writes one slave node. A single-polarity path on CLK alone (p-channel master, n-channel
slave) has both halves open while CLK crosses between Vt and VDD - Vt, so data can race through on either edge. Here
the master closes one inverter delay after the slave opens. The two sets of pass devices overlap on the falling
edge, and the ``capture`` bench of section 4 checks that the slave keeps its value through that edge.

The device sizes are listed below. Every gate length is 0.5 um.

================================  ======================  =========  =========
Stage                             Device                  Wn (um)    Wp (um)
================================  ======================  =========  =========
data inverters (DN, DB)           g5v0d10v5, 2 fingers    2 x 0.75   2 x 2.1
clock inverters (CKB1 to CKB4)    g5v0d10v5               0.75       0.8
master pass devices               nfet_g5v0d10v5          0.75       none
storage (M1 to M4, S1 to S4)      g5v0d10v5               0.75       0.8
buffers (B1 to B4)                g5v0d10v5               0.75       0.8
slave pass devices                nfet_g5v0d10v5          0.75       none
output (Q)                        g5v0d10v5, 2 fingers    2 x 0.75   2 x 0.8
================================  ======================  =========  =========

The clock inverters and the buffers have pull-ups of 0.8 um rather than the 2.1 um of the schematic trial. A pull-up
of 0.8 um sits at the top of the p band, 2.035 um above the n band, so it may lie over an n drain of any other node
group, and the separation rule is met in 54 sites. The weaker pull-ups only slow CKBi's rise, which opens the master,
and the buffers' rise, which the slave's own pull-ups complete. The data inverters keep 2.1 um, because a schematic
trial with 0.8 um failed to write a 0 into the flop at tt and ss.


3 Layout
========

The n band holds three strips of 12, 13 and 5 gates, 0.5 um apart. Each strip ends in the drain of a clock
inverter, because CKBi has one n-channel terminal. Every gate column is one poly line through both bands, contacted
once between them. A storage gate drives the pull-down of one neighbour and the pull-up of the other, and each slave
node lies beside its own buffer and pass device. The p band holds eleven strips, and the pull-ups of one DICE share
strips with the drains of the other. The column order is given below, with each diffusion column named by its net
and each gate by its net below it.

======  ============================================================================================
Strip   Columns from the left
======  ============================================================================================
1 n     CKB1 VGND M1 DB VGND DB M3 VGND Q VGND B4 S4 VGND
1 gate  CLK M2 CKB1 DN DN CKB3 M4 S2 S2 M1 CLK S1
2 n     CKB3 VGND S3 B3 VGND M4 DN VGND DN M2 VGND B1 S1 VGND
2 gate  CLK S4 CLK M4 M1 CKB4 D D CKB2 M3 M2 CLK S2
3 n     CKB2 VGND S2 B2 VGND CKB4
3 gate  CLK S3 CLK M3 CLK
======  ============================================================================================

Signals are routed on met1 tracks, and the nets that cross the cell run on met2 over the same tracks: CLK, D, DN and
parts of the rings of both DICEs, 13 met2 routes in all, each reached through an mcon, a met1 pad and a via at every
terminal. The LEF names the met2 as an obstruction. The routes are listed in ``woks/cells/dice.py``, and the strip
builder refuses any that breaks its li1 or metal spacing. The pins sit on site centres: Q at x = 3.12 um over tracks
7 and 8, CLK at 3.60 um over tracks 8 and 9, and D at 24.72 um over tracks 1 and 2. No met2 of the cell lies within
0.45 um of a pin between its tracks and one edge of the cell, so the block's router can leave every pin on met2
without a via to met3. An earlier pin placement under the cell's met2 left the routed block with met2 spacing errors
that the detailed router did not clear. Every net that the upset study strikes (M1 to M4, S1 to S4, CKB1 to CKB4, B1
to B4, DB and DN) is labelled on li1 in the top cell.

The node groups for the separation rule are the drains of Mi and CKBi in the master, and of Si and Bi in the slave.
The least edge-to-edge distance between any two groups of one DICE is given below, as the ``separation`` bench of
``signoff sim signoff/woks.toml separation`` measured it from the GDS.

======  ===============  ==================================================
Pair    Distance (um)    Closest drains
======  ===============  ==================================================
M1-M2   4.400            p of M1, p of M2
M1-M3   2.055            p of M1, p of CKB3
M1-M4   2.404            p of M1, n of M4
M2-M3   2.060            p of M2, p of CKB3
M2-M4   2.055            p of CKB2, p of M4
M3-M4   3.620            n of CKB3, n of M4
S1-S2   2.404            n of B1, p of B2
S1-S3   2.035            n of S1, p of S3
S1-S4   2.055            p of S1, p of B4
S2-S3   2.055            p of B2, p of S3
S2-S4   2.035            n of S2, p of S4
S3-S4   2.404            n of B3, p of B4
======  ===============  ==================================================

The closest pairs, S1-S3 and S2-S4, are a pull-up at the top of the p band over the n drain of a node that holds the
same value, as in DLXDICE_1. The strips are 0.5 um apart because the p drains of M2 and CKB3 face each other across
the first break.


4 Timing
========

The Liberty view has the rising-edge arcs from CLK to Q, the setup and hold of D to the rising edge of CLK, and the
least high and low pulses of CLK. The run ``python -m woks.characterize`` of ``make lib`` on the netlist that
``signoff extract`` writes gave the entries below at a 0.2 ns clock slew into 0.01 pF.

==============================  =================  =================
Figure                          tt                 ss
==============================  =================  =================
CLK to Q rise / fall (ps)       457.9 / 464.6      638.1 / 656.1
Q rise / fall transition (ps)   157.6 / 123.9      227.1 / 180.7
CLK capacitance (fF)            29.30              28.97
D capacitance (fF)              13.28              13.07
leakage, eight states (pW)      95.4 to 213.4      1300 to 2856
==============================  =================  =================

The constraints are found by the search of ``doc/characterisation.rst`` (section 9). A point passes only when Q and
all eight storage nodes hold the new value 2 ns after the last input ramp has ended and the CLK to Q delay has grown
by no more than 10 % over its value with a long setup, hold or pulse. The same run gave the entries below at 0.2 ns
on CLK and on D, into 10 fF, with the PDK's plain 3.3 V flip-flop beside them from its own Liberty at tt and the
same slews.

==============================  =================  =================  =================
Figure                          tt                 ss                 PDK flip-flop, tt
==============================  =================  =================  =================
setup, D rise / fall (ps)       564 / 715          833 / 1014         118 / 172
hold, D rise / fall (ps)        -253 / -407        -297 / -468        -63 / -59
CLK high / low pulse (ps)       409 / 593          529 / 875          not given
==============================  =================  =================  =================

D reaches the master through two data inverters and a pass device, while the master closes one clock inverter
after CLK rises, so the setup is long and the hold negative. The least low pulse is the time the master needs to be
written, and the least high pulse the time the slave needs. The tables run from 0.01 to 3 ns on both pins, the
pins' ``max_transition``. The setup is least near a 0.7 ns clock and grows with slower clocks, because the clock
inverters switch ever earlier before the 50 % point of CLK: with a 3 ns clock and 0.2 ns on D, the same run gave a
setup of a rising / falling D of 897 / 1044 ps at tt and 962 / 1149 ps at ss, and a least low pulse of 1592 and
1656 ps. A sweep of D in 5 ps steps across the rising edge (``python -m woks.characterize.sweep`` in ``make
test``), read by the same pass rule, put the setup of a rising D at 565 ps and the hold of a falling D at -410 ps,
against 564 and -407 ps in the table. The row ``constraint_slews`` of ``signoff run`` tries the Liberty's figures on
the cell at slews up to 3 ns and between the entries (section 9 of ``doc/characterisation.rst``).

The ``capture`` bench of ``signoff run`` clocks the extracted cell with straight ramps of 0.1, 0.5 and 1.5 ns, with
D moving in the high phase, and checks Q and all eight storage nodes after every rising edge and through the low
phase. The flop captured all 18 values at each corner (row ``capture``). Its CLK to Q delays into 10 fF are given
below, taking the larger of the two transitions of each direction.

================  =======================  =======================
Clock slew (ns)   tt rise / fall (ps)      ss rise / fall (ps)
================  =======================  =======================
0.1               419.8 / 427.7            600.7 / 620.0
0.5               593.8 / 594.3            771.9 / 787.4
1.5               1014.7 / 1017.0          1253.4 / 1268.1
================  =======================  =======================

At 0.5 ns these delays, from a deck of their own, lie within 0.02 ps of the Liberty entries at the same slew and
load (593.8 / 594.3 ps at tt, 771.9 / 787.4 ps at ss). Into four INV_1 inputs, driven by an INV_1, the ``rise_fall``
bench of ``signoff run`` gave a CLK to Q delay of 614.7 / 579.2 ps at tt, a ratio of 1.061 against the
specification's 0.8 to 1.25 (row ``DFFDICE_1_Q_ratio``).

The kit's plain 3.3 V flip-flop covers 48.84 um2 and, by its own Liberty at tt, has a CLK to Q delay of 588 / 705 ps
(rise / fall) at a 0.2 ns clock slew into 10 fF. DFFDICE_1 takes 2.16 times that area and is 130 / 240 ps faster.
