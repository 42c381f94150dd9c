* DLXDICE_1 delays at a four-inverter load by plain .meas, at tt and 3.3 V
.include header.spice
.include INV_1.spice
.include DLXDICE_1.spice

* ports D GATE VGND VNB VPB VPWR Q
VDD  vdd 0 3.3

* D to Q with GATE at 1: D falls at 1 ns and rises at 6 ns
VIN  in  0 pwl(0 0 1n 0 1.1n 3.3 6n 3.3 6.1n 0)
XDRV in  0 0 vdd vdd d  INV_1
XDUT d vdd 0 0 vdd vdd q DLXDICE_1
XL1  q   0 0 vdd vdd q1 INV_1
XL2  q   0 0 vdd vdd q2 INV_1
XL3  q   0 0 vdd vdd q3 INV_1
XL4  q   0 0 vdd vdd q4 INV_1

* GATE to Q: open with D at 1 until 1 ns, D falls at 2 ns, GATE opens at 6 ns (Q falls) and closes at 11 ns,
* D rises at 12 ns, GATE opens at 16 ns (Q rises)
VGIN gin 0 pwl(0 0 1n 0 1.1n 3.3 6n 3.3 6.1n 0 11n 0 11.1n 3.3 16n 3.3 16.1n 0)
VD   gd  0 pwl(0 3.3 2n 3.3 2.1n 0 12n 0 12.1n 3.3)
XGDRV gin 0 0 vdd vdd g  INV_1
XGDUT gd  g 0 0 vdd vdd gq DLXDICE_1
XGL1 gq  0 0 vdd vdd gq1 INV_1
XGL2 gq  0 0 vdd vdd gq2 INV_1
XGL3 gq  0 0 vdd vdd gq3 INV_1
XGL4 gq  0 0 vdd vdd gq4 INV_1

.tran 10p 21n 0 10p
.meas tran d_tplh trig v(d) val=1.65 rise=1 targ v(q) val=1.65 rise=1
.meas tran d_tphl trig v(d) val=1.65 fall=1 targ v(q) val=1.65 fall=1
.meas tran g_tphl trig v(g) val=1.65 rise=1 targ v(gq) val=1.65 fall=1
.meas tran g_tplh trig v(g) val=1.65 rise=2 targ v(gq) val=1.65 rise=1
.meas tran gq_before_fall find v(gq) at=6n
.meas tran gq_before_rise find v(gq) at=16n
.end
