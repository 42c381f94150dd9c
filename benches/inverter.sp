* switching threshold and delay of the tutorial inverter
* ---------------------------------------------------------------------------------------------------------------
* inverter.sp                           INV_TUTORIAL threshold and delay into 10 fF
* ---------------------------------------------------------------------------------------------------------------

* supply and input: a 100 ps ramp up at 0.2 ns and down at 1.2 ns
VDD  vdd 0 {vdd}
VIN  in  0 dc 0 pwl(0 0 200p 0 300p {vdd} 1200p {vdd} 1300p 0)

* inverter and load
XDUT in out vdd 0 INV_TUTORIAL
CLOAD out 0 10f

.control
* supply from the operating point, kept in variables because every analysis starts a new plot
op
let supply = v(vdd)
let half = supply / 2
set supply = $&supply
set half = $&half

* transfer curve
dc VIN 0 $supply 0.5m
meas dc vm find v(in) when v(out)=v(in)
let vm_over_vdd = vm / $supply
print vm_over_vdd

* delays, 50 % to 50 %
tran 1p 2.2n
meas tran tphl trig v(in) val=$half rise=1 targ v(out) val=$half fall=1
meas tran tplh trig v(in) val=$half fall=1 targ v(out) val=$half rise=1
let tpd_ps = (tphl + tplh) / 2 * 1e12
print tpd_ps
.endc
.end
