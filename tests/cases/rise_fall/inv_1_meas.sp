* INV_1 delays at a four-inverter load by plain .meas, at tt and 3.3 V
.include header.spice
.include INV_1.spice

* ports A VGND VNB VPB VPWR Y
VDD  vdd 0 3.3
VIN  in  0 pwl(0 0 1n 0 1.1n 3.3 6n 3.3 6.1n 0)
XDRV in  0 0 vdd vdd a  INV_1
XDUT a   0 0 vdd vdd y  INV_1
XL1  y   0 0 vdd vdd y1 INV_1
XL2  y   0 0 vdd vdd y2 INV_1
XL3  y   0 0 vdd vdd y3 INV_1
XL4  y   0 0 vdd vdd y4 INV_1

.tran 10p 11n 0 10p
.meas tran tplh trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
.meas tran tphl trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
.meas tran slew_a_fall trig v(a) val=2.64 fall=1 targ v(a) val=0.66 fall=1
.meas tran slew_a_rise trig v(a) val=0.66 rise=1 targ v(a) val=2.64 rise=1
.meas tran slew_y_rise trig v(y) val=0.66 rise=1 targ v(y) val=2.64 rise=1
.meas tran slew_y_fall trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1
.end
