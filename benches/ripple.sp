* Ripple rejection, 50 us ramp from 1.10 V to 0.95 V with and without 10 MHz ripple
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.param ripple_amplitude=0 bank_start=28u
.csparam quiet_from=28.3u
.csparam quiet_to=29.9u
.csparam stop_time=84u
.save v(ramp) v(vmon) v(rst_n) v(stop_flag) i(Vbank_sense)

* Ramp and ripple in series ahead of the board resistance
* Power-up to 1.10 V, with the bank and the ripple from 28 us, then the ramp at 30 us
Vramp ramp 0 PWL(0 0 10u 1.10 30u 1.10 80u 0.95 84u 0.95)
Vripple src ramp SIN(0 {ripple_amplitude} 10MEG 28u)

* Flag an assertion once the ramp runs, to stop the run there
Bstop stop_flag 0 V = u(time-30u)*u(0.3-v(rst_n))

* Clean ramp with the bank switching
* Stop each run soon after reset asserts, because only the trip level is measured. The raw points
* are written, because linearize would pad a stopped run with zeros.
.control
stop when v(stop_flag) > 0.5
tran 10n $&stop_time
let run_end = time[length(time)-1]
let run_stop = $&stop_time
if vecmax(v(stop_flag)) > 0.5
  let run_stop = run_end
end
echo "clean $&run_end $&run_stop" >> reached.txt
if run_end < run_stop*(1 - 1e-6)
  quit
end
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
stop when v(stop_flag) > 0.5
tran 10n $&stop_time
let run_end = time[length(time)-1]
let run_stop = $&stop_time
if vecmax(v(stop_flag)) > 0.5
  let run_stop = run_end
end
echo "rippled $&run_end $&run_stop" >> reached.txt
if run_end < run_stop*(1 - 1e-6)
  quit
end
let ramp = v(ramp)
let rail = v(vmon)
let rst = v(rst_n)
wrdata rippled.txt ramp rail rst

alterparam ripple_amplitude=0
alterparam bank_on=0
reset
stop when v(stop_flag) > 0.5
tran 10n $&stop_time
let run_end = time[length(time)-1]
let run_stop = $&stop_time
if vecmax(v(stop_flag)) > 0.5
  let run_stop = run_end
end
echo "quiet $&run_end $&run_stop" >> reached.txt
let ramp = v(ramp)
let rail = v(vmon)
let rst = v(rst_n)
wrdata quiet.txt ramp rail rst
.endc
.end
