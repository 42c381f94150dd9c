* DFFDICE_1 clock to Q at a four-inverter load by plain .meas, at tt and 3.3 V
.include header.spice
.include INV_1.spice
.include DFFDICE_1.spice

* ports CLK D VGND VNB VPB VPWR Q
VDD  vdd 0 3.3

* The clock starts low with D at 1, rises at 1 ns to store it and falls at 3 ns. D falls at 4 ns, the clock rises
* at 8 ns (Q falls) and falls at 13 ns, D rises at 14 ns and the clock rises at 18 ns (Q rises).
VIN  in  0 pwl(0 3.3 1n 3.3 1.1n 0 3n 0 3.1n 3.3 8n 3.3 8.1n 0 13n 0 13.1n 3.3 18n 3.3 18.1n 0)
VD   d   0 pwl(0 3.3 4n 3.3 4.1n 0 14n 0 14.1n 3.3)
XDRV in  0 0 vdd vdd clk INV_1
XDUT clk d 0 0 vdd vdd q DFFDICE_1
XL1  q   0 0 vdd vdd q1 INV_1
XL2  q   0 0 vdd vdd q2 INV_1
XL3  q   0 0 vdd vdd q3 INV_1
XL4  q   0 0 vdd vdd q4 INV_1

.tran 10p 23n 0 10p
.meas tran tphl trig v(clk) val=1.65 td=7n rise=1 targ v(q) val=1.65 td=7n fall=1
.meas tran tplh trig v(clk) val=1.65 td=17n rise=1 targ v(q) val=1.65 td=17n rise=1
.meas tran q_before_fall find v(q) at=8n
.meas tran q_before_rise find v(q) at=18n
.end
