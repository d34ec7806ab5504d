* Threshold and hysteresis, DC sweep of the rail
.include ip/bod_top.spice
.include benches/monitor.inc
.save v(vmon) v(rst_n) v(xdut.ready) v(xdut.xcore.vref) v(xdut.tap)

* Rail sweep from the corner's rail down to 0.4 V and back
* One continuous sweep, so that each point starts from the last. The operating point at the top
* holds the reference in its normal state through the nodeset. The sweep index steps by one, and
* the rail steps 0.5 mV between 0.95 V and 1.13 V, where the thresholds lie, 2 mV below that, where
* ready switches, and 5 mV above it.
.param sweep_top={vdd} sweep_bottom=0.4
.param sweep_high={(sweep_top-1.13)/5m}
.param sweep_fine={(1.13-0.95)/0.5m}
.param sweep_low={(0.95-sweep_bottom)/2m}
.param sweep_s1={sweep_high}
.param sweep_s2={sweep_s1+sweep_fine}
.param sweep_s3={sweep_s2+sweep_low}
.param sweep_s4={sweep_s3+sweep_low}
.param sweep_s5={sweep_s4+sweep_fine}
.param sweep_s6={sweep_s5+sweep_high}
.csparam sweep_end={sweep_s6}
* Scale the rail by a source, so that ngspice's source stepping ramps it from 0 V where a trip point
* needs a fresh solution
Vsweep sweep 0 0
Venable enable 0 1
Bsrc vmon 0 V = v(enable)*pwl(v(sweep), 0, {sweep_top}, {sweep_s1}, 1.13,
+ {sweep_s2}, 0.95, {sweep_s3}, {sweep_bottom}, {sweep_s4}, 0.95, {sweep_s5}, 1.13, {sweep_s6}, {sweep_top})

* Start at the top with the reference up and reset released
.nodeset v(xdut.xcore.vref)=0.65
.nodeset v(xdut.good)={vdd}
.nodeset v(xdut.ready)={vdd}
.nodeset v(rst_n)={vdd}

.control
option itl2=200
dc Vsweep 0 $&sweep_end 1
let rail = v(vmon)
let rst = v(rst_n)
let ready = v(xdut.ready)
let vref = v(xdut.xcore.vref)
let tap = v(xdut.tap)
wrdata dc_sweep.txt rail rst ready vref tap
.endc
.end
