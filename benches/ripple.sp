* Ripple rejection, 50 us ramp from 1.10 V to 0.95 V with and without 10 MHz ripple
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.param ripple_amplitude=0
.param rail_start=1.10
.csparam quiet_from=0.2u
.csparam quiet_to=0.95u
.save v(ramp) v(vmon) v(rst_n) i(Vbank_sense)

* Ramp and ripple in series ahead of the board resistance
Vramp ramp 0 PWL(0 1.10 1u 1.10 51u 0.95 54u 0.95)
Vripple src ramp SIN(0 {ripple_amplitude} 10MEG)

* Clean ramp with the bank switching
* Stop each run soon after reset asserts, because only the trip level is measured. The raw points
* are written, because linearize would pad a stopped run with zeros.
.control
stop when v(rst_n) < 0.3
tran 2n 54u
let ramp = v(ramp)
let rail = v(vmon)
let rst = v(rst_n)
wrdata clean.txt ramp rail rst
.endc
.include benches/bounce.ctl

* Repeat with 100 mV peak to peak, then without ripple and with the bank stopped
.control
alterparam ripple_amplitude=0.05
reset
stop when v(rst_n) < 0.3
tran 2n 54u
let ramp = v(ramp)
let rail = v(vmon)
let rst = v(rst_n)
wrdata rippled.txt ramp rail rst

alterparam ripple_amplitude=0
alterparam bank_on=0
reset
stop when v(rst_n) < 0.3
tran 2n 54u
let ramp = v(ramp)
let rail = v(vmon)
let rst = v(rst_n)
wrdata quiet.txt ramp rail rst
.endc
.end
