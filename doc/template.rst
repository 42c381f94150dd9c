=====================================
WOKS row template ``woks3v3``
=====================================

The WOKS cells sit on a row 4.07 um high, which is 11 met1 pitches of 0.37 um, with a site 0.48 um wide. Every
device is a thick-oxide ``sky130_fd_pr__nfet_g5v0d10v5`` or ``sky130_fd_pr__pfet_g5v0d10v5`` at L = 0.5 um. The
numbers below are read by the generators from ``woks/template.toml``, and every layout rule behind them comes from
``woks/rules.toml``. The generators refuse a template whose bands break the rules they were derived from.


1 Row and site
==============

The row is described by the values below.

=========================  ==============================================================
Item                       Value
=========================  ==============================================================
Row height                 4.07 um, 11 met1 pitches of 0.37 um
Site                       ``woks3v3``, 0.48 x 4.07 um, CLASS CORE, SYMMETRY Y
Cell width                 a whole number of sites
Power pins                 VPWR, VGND (met1 rails), VPB (nwell), VNB (substrate)
Boundary                   layer 235/4 over the cell outline
=========================  ==============================================================

Rows are flipped in turn, so that neighbouring rows share a VGND or a VPWR rail. Every cell is drawn so that it
abuts itself and every other cell on both sides and across both rails.


2 Rails and tracks
==================

Both rails are drawn in every cell over its full width. The rail mcons sit on the same lattice in every cell, so
the contacts of two rows that share a rail coincide.

=========================  ==============================================================
Item                       Value
=========================  ==============================================================
met1 rail                  0.48 um wide, centred on y = 0 (VGND) and y = 4.07 (VPWR)
li1 rail                   0.17 um wide, centred on the same lines
Rail mcons                 0.17 um, at x = 0.24 + 0.48 k on each rail
li1 tracks                 vertical, pitch 0.48, offset 0.24
met1 tracks                horizontal, pitch 0.37, offset 0.185
met2 tracks                vertical, pitch 0.48, offset 0.24
met3, met4, met5 pitch     0.74, 0.96, 3.33
Signal pins                met1, 0.26 um wide, centred on x = 0.24 + 0.48 k, up to three met1 tracks long
Pin ends                   0.16 um past the outer tracks, room for a via with via.5a's 0.085 um
=========================  ==============================================================


3 Device bands and margins
==========================

Each margin below was set against every layer pair that meets at a junction, in the row, across a shared rail,
beside TAP and at a row end. The table gives the band edges of a logic cell and the rule each one holds.

==========================  ========  ==================================================================
Edge                        y (um)    Reason
==========================  ========  ==================================================================
n diffusion bottom          0.25      Magic's rebuilt hvntm of two rows keeps 0.13 um apart across VGND (hvntm.2)
n diffusion top             1.00      0.34 below nwell (diff/tap.9)
nwell bottom                1.34      HV nwells of two rows 2.68 apart across VGND (nwell.8)
p diffusion bottom          1.67      0.33 inside nwell (diff/tap.17)
p diffusion top, at most    3.835     gate ends 0.105 from the VPWR line (poly.2)
Non-rail li1, at least      0.255     0.17 clear of the li1 rail (li.3)
Non-rail met1, at least     0.38      0.14 clear of the met1 rail (met1.2)
==========================  ========  ==================================================================

Gate ends must keep 0.105 um from a rail line (poly.2), which alone would let the n diffusion start at 0.235 um.
Magic does not read the drawn hvntm. It grows the n diffusion by 0.185 um, closes gaps under 0.69 um and then
checks hvntm.2. With the n diffusion 0.235 um from VGND, the two rows' grown hvntm lay 0.10 um apart, and where
INV_1 cells of the two rows met corner to corner Magic left a notch 0.695 um wide. At 0.25 um the rows lie
0.13 um apart, and any gap that the closing leaves is at least 0.70 um across.

Diffusion keeps at least 0.15 um (half of diff/tap.15a) from the side edges of a logic cell. The poly contact of a
gate that runs through both devices fits the 0.67 um gap between the bands, 0.19 um above the n diffusion
(licon.14) and 0.235 um below the p diffusion (licon.9).

The layers that cover whole cells are listed below. Each one spans the full cell width, so abutted cells merge.
nwell and hvi also reach 0.19 um past both side edges. A cell at a row end then still has nwell 0.33 um beyond its p
diffusion (diff/tap.17), and hvi covers all of that nwell (nwell.9).

==========  =================================  ===============================================================
Layer       y (um)                             Note
==========  =================================  ===============================================================
nwell       1.34 to 4.26                       past the VPWR line, so the wells of two flipped rows merge
hvi         -0.24 to 4.31                      over the whole outline and both rails
nsdm        0 to 1.34                          the n half, in every logic, fill and tap cell
psdm        1.34 to 4.07                       the p half, in every logic, fill and tap cell
hvntm       0 to 1.185                         0.185 past the n diffusion (hvntm.3), touching the VGND line
npc         0.1 around every poly licon        drawn by the poly via stack (licon.15)
==========  =================================  ===============================================================

Every cell keeps nsdm at the VGND line and psdm at the VPWR line, the TAP included. A tap cell with the opposite
implant at a rail line puts nsdm and psdm corner to corner across the rail wherever it sits diagonally to a logic
cell, which breaks nsd.1 and psd.1 in the abutment check.


4 Tap cell
==========

TAP ties the nwell to VPWR and the substrate to VGND. Logic cells hold no taps. TAP is 5 sites (2.40 um) wide. The
block flow places one at both ends of every row and along it, because LU.2 and LU.3 allow 15 um from any diffusion to
a tap. Magic measures that reach from the centre of a tap licon, and the p tap licon's centre lies 1.20 um inside
TAP, so a cell between two TAPs is covered while W/2 + 1.20 <= 15 um. No cell is therefore wider than 57 sites
(27.36 um, ``max_sites`` in ``woks/template.toml``, which the frame refuses to exceed). The block flow places TAP
itself at the start of every row, every 62 sites (29.76 um) along it and at the row end, in a core 29.76k + 2.40 um
wide, so every segment between two TAPs holds exactly 57 sites and its middle lies 14.88 um from a licon centre. A
pitch of 63 sites put the middle of each segment 15.12 um from the licon centres, and Magic reported LU.2 on the
n diffusion of DFFDICE_1 there in the routed block. ``python -m woks.arrangements`` checks on the routed DEF that
every row starts and ends with TAP and that no segment is longer than ``max_sites``.
Its figures are given below.

=================================  =============================================================
Item                               Value
=================================  =============================================================
p tap                              0.885 to 1.515 (x), 0.885 to 1.135 (y)
n tap                              0.885 to 1.515 (x), 2.00 to 3.40 (y)
hvntm                              a floor 0.70 high over the full width, and side strips 0.70 wide up to 1.185
psdm around the p tap              a bump of the psdm half, 0.125 past the tap, down to y = 0.76
nsdm around the n tap              an island 0.125 past the tap, 0.535 inside the psdm half
=================================  =============================================================

The width follows from hvntm. The p tap must stay 0.185 um from hvntm (hvntm.6a), yet hvntm has a width and spacing
of 0.7 um (hvntm.1, hvntm.2) and every other cell carries it up to 1.185 um. The tap therefore sits in a notch of
hvntm with walls 0.7 um wide on both sides and a floor 0.7 um high below. The walls keep a TAP at a row end, two
TAPs side by side and a FILL1 between two TAPs clean. The floor covers the VGND line, so that TAPs in two rows that
share VGND can sit at any offset. A notch that reached the VGND line left hvntm corner to corner between such TAPs.

The p tap lies at least 1.035 um from the p diffusion of a neighbour (diff/tap.20 asks 0.76) and at least 1.035 um
from its n diffusion (diff/tap.15b asks 0.37).


5 Cells
=======

The cells drawn so far are listed below. Areas are the ``CELL.area_um2`` figures of ``signoff run
signoff/woks.toml``.

=========  =====  ============  ================================================================
Cell       Sites  Area (um2)    Content
=========  =====  ============  ================================================================
INV_1      3      5.86          nfet W 0.75, pfet W 2.10, L 0.50, one gate through both devices
MAJ3_1     11     21.49         mirror stage and inverter, one six-gate strip in each band
DLXDICE_1  24     46.89         DICE latch, a 14-gate n strip under five p strips
TAP        5      9.77          p and n taps, no devices
FILL1      1      1.95          rails, wells, implants and hvntm only
FILL4      4      7.81          rails, wells, implants and hvntm only
=========  =====  ============  ================================================================

INV_1 has a pull-up to pull-down width ratio of 2.8 (Wp = 2.1 um for Wn = 0.75 um). The sizing study in
``doc/sizing.rst`` (``python -m woks.sizing``) balanced rise and fall delay at a ratio of 2.79 at tt, which rounds to
this ratio, so INV_1 kept its widths. MAJ3_1, DLXDICE_1, TAP, FILL1 and FILL4 are drawn from the primitives.
DLXDICE_1 is described in ``doc/dlxdice.rst``. Its plain reference latch LATCH_REF is not a row cell: it holds a TAP
at each end and has a CLASS BLOCK LEF.


6 Combinational cells from lclayout
===================================

INV_1 is placed and routed by lclayout 0.0.18 with the project's technology file ``woks/lclayout_tech.py``, which
takes its values from the rule table and the template. lclayout's metal1, via1 and metal2 stand for li1, mcon and
met1. Its result is kept in ``cells/placements/INV_1.json``, which ``make placements`` writes again into
``build/placements`` for sign-off to compare. The cell is then completed from that file by ``woks/cells/placed.py``.
The completion step adds the frame of section 2 and 3 and npc round the poly contact, and it makes two changes to
lclayout's result:

* lclayout puts one licon on each source and drain. Each one is replaced by a column of as many licons as fit in
  the diffusion under it, as long as the li1 over the column keeps 0.17 um from the other nets.
* lclayout leaves each pin as a small met1 pad on its via. Each pin is drawn again on the nearest pin track, up to
  three met1 tracks long and clear of the other pins.

The technology file works round three limits of lclayout 0.0.18 with klayout 0.30. The file has no ``__file__``
when lclayout loads it, diffusion has to be a routing layer for lclayout to find source and drain terminals, and
notch filling is kept to poly, li1 and met1 because klayout refuses lclayout's call on the other layers. li1 is
routed at 0.21 um spacing, because lclayout compares the spacing of two contact pads only on one layer and put
a gate pad 0.14 um from a drain pad.

lclayout's result is repeatable only with a fixed hash seed and a fixed transistor placement. The runner sets
``PYTHONHASHSEED`` to 0, and it keeps lclayout's own placement file beside the routed result
(``cells/placements/INV_1.place.json``) and reads it back on every later run. In 10 runs of
``python -m woks.cells.lclayout INV_1`` without that file, made while six busy loops held the other cores, one
came out mirrored with Y on the right. In 14 runs with the file under the same load, all results were equal.
