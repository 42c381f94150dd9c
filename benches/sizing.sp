* pull-up to pull-down width ratio of the g5v0d10v5 inverter
* ---------------------------------------------------------------------------------------------------------------
* sizing.sp                             inverter delays against p-channel width
* ---------------------------------------------------------------------------------------------------------------

* corner, rewritten for each run by woks/sizing.py (the deck as it stands runs tt)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param supply=3.3

.option seed=1
.param wn=0.75 wp=2.1 length=0.5

* Each diffusion runs 0.285 um past the gate to the end contact, as the row draws it and Magic extracts it.
.param diffusion=0.285

* inverter of the size under test
.subckt sized a y vdd
XN y a 0   0   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={length}
+ ad={diffusion*wn} as={diffusion*wn} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={length}
+ ad={diffusion*wp} as={diffusion*wp} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends sized

* supply and input: a 100 ps ramp up at 1 ns and down at 4 ns
VDD vdd 0 {supply}
VIN in  0 dc 0 pwl(0 0 1n 0 1.1n {supply} 4n {supply} 4.1n 0)

* driver, inverter under test, load of four
XDRIVER in a vdd sized
XDUT    a  y vdd sized
XLOAD1  y  z1 vdd sized
XLOAD2  y  z2 vdd sized
XLOAD3  y  z3 vdd sized
XLOAD4  y  z4 vdd sized

.control
op
let supply_value = v(vdd)
let half = supply_value / 2
echo "SUPPLY $&supply_value"
set half = $&half

* sweep
foreach width 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5 3.6
  alterparam wp = $width
  reset
  tran 1p 7n 0 10p
  meas tran tplh trig v(a) val=$half fall=1 targ v(y) val=$half rise=1
  meas tran tphl trig v(a) val=$half rise=1 targ v(y) val=$half fall=1
  echo "POINT $width $&tplh $&tphl"
end

echo "SIZING_DONE"
quit
.endc
.end
