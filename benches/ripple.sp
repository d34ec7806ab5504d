* Ripple rejection, 50 us ramp from 1.10 V to 0.95 V with and without 10 MHz ripple
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.param ripple_amplitude=0
.csparam quiet_from=1u
.csparam quiet_to=2.8u
.save v(ramp) v(vmon) v(rst_n) i(Vbank_sense)

* Ramp and ripple in series ahead of the board resistance
Vramp ramp 0 PWL(0 1.10 3u 1.10 53u 0.95 56u 0.95)
Vripple src ramp SIN(0 {ripple_amplitude} 10MEG)

.control
* Stop each run soon after reset asserts, because only the trip level is measured
stop when v(rst_n) < 0.3
tran 2n 56u
.endc
.include benches/bounce.ctl
.control
* Write the raw points, because linearize would pad the stopped run with zeros up to 56 us
let ramp = v(ramp)
let rail = v(vmon)
let rst = v(rst_n)
wrdata clean.txt ramp rail rst

* Repeat with 100 mV peak to peak
delete all
alterparam ripple_amplitude=0.05
reset
stop when v(rst_n) < 0.3
tran 2n 56u
let ramp = v(ramp)
let rail = v(vmon)
let rst = v(rst_n)
wrdata rippled.txt ramp rail rst
.endc
.end
