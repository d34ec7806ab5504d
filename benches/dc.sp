* Threshold and hysteresis, DC sweep of the rail
.include ip/bod_top.spice
.include benches/monitor.inc
.csparam sweep_top={vdd}
.csparam sweep_bottom=0.4
.save v(vmon) v(rst_n) v(xdut.ready) v(xdut.xcore.vref) v(xdut.tap)

Vsrc vmon 0 {vdd}

.include benches/sweep.ctl
.end
