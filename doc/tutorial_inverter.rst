==========================================
``INV_TUTORIAL`` 1.8 V tutorial inverter
==========================================

``INV_TUTORIAL`` is the CMOS inverter drawn by hand in Introduction to Analog IC Design, sections 6.3 to 6.8,
regenerated from the WOKS primitives. It is the first regression of the primitives against Magic and netgen. It
is not a row cell, so it has no row frame, site or LEF. The generator is ``woks/cells/tutorial.py``, the schematic
``cdl/INV_TUTORIAL.cdl``, and the sign-off configuration ``signoff/tutorial_inverter.toml``, which includes the
specification's limits in ``signoff/tutorial_inverter.limits.toml``.


1 Design
========

The cell contains one thin-oxide device of each polarity, sized as in the tutorial.

=========  ===========================  ========  ========  ==========================
Device     Model                        W (um)    L (um)    Body
=========  ===========================  ========  ========  ==========================
XMN        ``sky130_fd_pr__nfet_01v8``  1.0       0.15      VSS, through the substrate
XMP        ``sky130_fd_pr__pfet_01v8``  3.5       0.15      VDD, through the nwell
=========  ===========================  ========  ========  ==========================

The p device is placed above the n device, and one poly gate runs vertically through both, which is the stacked
layout of decision point D05 in the tutorial. The poly between the two gate ends is widened into a pad that holds
the gate contact, with its npc, between the devices. A contacted substrate tap and a contacted well tap sit on the
left, each at the height of the device beside it. The well tap lies in the nwell of the p device.

The ports are labelled on li1 in the top cell, as in the tutorial. Magic extracts them and netgen matches them, so
no met1 pads are drawn.

=====  ==========  =========================================================
Port   Direction   li1 shape that carries the label
=====  ==========  =========================================================
IN     input       gate contact between the devices
OUT    output      strap joining the two drains, right of the gate contact
VDD    supply      well tap, joined to the p source
VSS    supply      substrate tap, joined to the n source
=====  ==========  =========================================================


2 Layout
========

Every dimension comes from ``woks/rules.toml`` through ``Fet``, ``Tap`` and ``ViaStack``. The positions that the
cell chooses itself are derived from rule values, and are listed below with the rule that sets each one. The
origin is the lower left corner of the n diffusion.

=============================  =====================  ====================================================
Item                           Position (um)          Set by
=============================  =====================  ====================================================
n diffusion                    x 0 to 0.72, y 0 to 1  W and the contact columns of ``Fet``
Gate contact                   y 1.255 to 1.425       centred in the poly between the gate ends
p diffusion                    y 1.68 to 5.18         gate contact li1 0.17 from the n contact li1 (li.3)
Taps                           x -0.52 to -0.27       0.27 left of the diffusions (diff/tap.3)
nwell                          x -0.70 to 0.90        0.18 round the p diffusion and the well tap
Cell extent                    1.60 x 5.49            8.784 um2
=============================  =====================  ====================================================

The p diffusion is placed at the least height that meets every bound below, rounded up so that the contact centre
stays on the 5 nm grid. Each bound is solved for a contact centred in the gap.

======================================================================  =========
Bound on the p diffusion bottom                                         y (um)
======================================================================  =========
Gate contact li1 to the n source and drain li1 (li.3, li.5)             1.68
Gate contact to p diffusion (licon.9)                                   1.64
nsdm of the n device to nsdm of the well tap (nsd.2, nsd.5a)            1.63
Poly pad that holds one contact (poly.8, licon.1, licon.8a)             1.59
Gate contact li1 to the p source and drain li1 (li.3, li.5)             1.56
Gate contact to n diffusion (licon.14)                                  1.55
n diffusion to nwell (diff/tap.9, diff/tap.8, diff/tap.10)              1.52
======================================================================  =========

The generator refuses rule values under which the drain strap cannot pass the gate contact, or the nwell of the
well tap no longer overlaps that of the p device.


3 Sign-off
==========

The figures below come from ``signoff run signoff/tutorial_inverter.toml``, which ended ``SIGNOFF PASS``. The bench
``benches/inverter.sp`` runs on the netlist that Magic extracts from the layout. It sweeps IN from 0 to VDD for the
threshold, and drives IN with a ramp of 100 ps into a load of 10 fF for the delay, measured from 50 % to 50 %. The
corner values are read from the run's ``spec/values.csv``.

======  =======  ======  =====  ===================  ===============  ==================
Corner  Process  VDD     T      Threshold / VDD      Threshold (V)    Delay, 10 fF (ps)
======  =======  ======  =====  ===================  ===============  ==================
tt18    tt       1.80    25     0.4992               0.899            51.19
ss18    ss       1.60    100    0.5251               0.840            65.63
ff18    ff       1.95    -40    0.4831               0.942            41.50
======  =======  ======  =====  ===================  ===============  ==================

The specification holds the threshold between 0.40 and 0.60 of VDD at every corner. The delay is a stretch row,
printed and not judged.

The other checks of the same run are read from its ``build/signoff/tutorial_inverter/report.json`` and from the
tool logs that the run leaves beside it.

==========  =========  ==================================================================================
Check       Result     Report
==========  =========  ==================================================================================
drc         pass       Magic in ``drc(full)`` printed "No errors found." and the KLayout deck wrote no marker; antennas not run
lvs         pass       netgen printed "Circuits match uniquely.", 2 devices and 4 ports, port order IN OUT VDD VSS
pex         pass       1.754 fF of wiring capacitance, no wire resistance (parasitics "c")
spec        pass       switching_threshold met at every corner, worst 0.5251 at ss18
lock        pass       both locked files unchanged, and the locked limits included
==========  =========  ==================================================================================

The project's own Magic runner gives the fix-ordered report of decision point D06 in the tutorial. The output of
``python -m woks.drc build/gds/INV_TUTORIAL.gds INV_TUTORIAL`` is given below. It lists no finding.

.. code-block:: text

   INV_TUTORIAL: TOTAL=0
   drc: PASS


4 Hand calculation of the threshold
===================================

``python -m woks.threshold`` runs one ngspice process on the kit's combined models at a corner. It measures the
drain current of each device at the inverter's W and L with its drain on its gate, at five gate voltages from 0.40
to 0.60 of VDD. At the switching point IN equals OUT, so both devices sit in exactly that bias. A square law
Id = beta / 2 (Vgs - Vt)^2 is fitted to each device, and the threshold follows from

   Vm = (Vtn + r (VDD - abs(Vtp))) / (1 + r),   r = sqrt(beta_p / beta_n).

Vt here is the intercept of the fit over that range, not the model's threshold voltage. The results are set
beside the thresholds of the sign-off run below.

======  ==========  =================  ==========  =================  ======  ===========  ==========  ==========
Corner  Vtn (V)     beta_n (uA/V2)     Vtp (V)     beta_p (uA/V2)     r       Vm hand (V)  Hand/VDD    Simulated
======  ==========  =================  ==========  =================  ======  ===========  ==========  ==========
tt18    0.649       1069               0.649       1077               1.004   0.900        0.5001      0.4992
ss18    0.600       588                0.546       743                1.124   0.840        0.5252      0.5251
ff18    0.659       1502               0.719       1506               1.001   0.945        0.4847      0.4831
======  ==========  =================  ==========  =================  ======  ===========  ==========  ==========

``make test`` runs ``python -m woks.threshold --report build/signoff/tutorial_inverter/report.json`` after the
sign-off run. It compares the hand value at tt18 with the figure ``spec.switching_threshold_tt18``, which a stretch
row of the configuration records because the specification's row reports only the worst corner. The command fails
when the two differ by more than 0.01 of VDD. The hand value lies within 0.002 of the simulation at all three
corners. A factor of 2 in beta_p / beta_n moves it by 0.024 at tt18, and swapping the widths (Wn 3.5 um, Wp 1.0 um)
gives 0.414 of VDD, 0.085 below the simulation. Both fall outside the tolerance, as ``tests/test_tutorial.py``
shows.
