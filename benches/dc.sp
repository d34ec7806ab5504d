* Threshold and hysteresis, quasi-static ramp of the rail
* Run by benches/run_bench.py, which includes the core and the other blocks, writes the rail's
* source and its csparam ramp_end, and includes the corner last
.include ip/bod_top.spice
.include benches/monitor.inc
.save v(vmon) v(rst_n) v(xdut.good) v(xdut.ready) v(xdut.xcore.vref) v(xdut.tap) v(xdut.xcore.xref.a)

* A slow transient ramp, not a DC sweep: the comparator's and the Schmitt trigger's latches fold at
* the thresholds, where a DC sweep had to solve the whole monitor afresh and could land the reference
* in another state. In time each latch flips from the state it held, as on the chip.
* The rail powers up from 0 V in 10 us, so the operating point is the unpowered circuit, and holds
* its top for 60 us while vref settles and ready rises. It then falls to 0.4 V and climbs back.
* A first run at 4 mV/us finds the thresholds and ready's levels; a second runs slowly only near
* each of them (design notes give the rates and the lag that each leaves).

.control
* Steps of at most 0.25 us. Steps of 0.1 us to 0.3 us gave the same levels within 0.1 mV, while with
* 1 us to 0.5 us a step could span a latch's whole regeneration and more runs stopped on
* 'timestep too small'.
tran 10n $&ramp_end 0 0.25u
let run_end = time[length(time)-1]
echo "ramp $&run_end $&ramp_end" >> reached.txt
rusage time
let rail = v(vmon)
let rst = v(rst_n)
let good = v(xdut.good)
let ready = v(xdut.ready)
let vref = v(xdut.xcore.vref)
let tap = v(xdut.tap)
let a = v(xdut.xcore.xref.a)
wrdata dc_sweep.txt rail rst good ready vref tap a
.endc
.end
