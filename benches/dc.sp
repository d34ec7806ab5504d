* Threshold and hysteresis, DC sweep of the rail
.include ip/bod_top.spice
.include benches/monitor.inc
.include benches/rail.inc
.param sweep_top={vdd} sweep_bottom=0.4
.save v(vmon) v(rst_n) v(xdut.ready) v(xdut.xcore.vref) v(xdut.tap)

* Tie the swept rail straight to the monitor, with no supply path in DC
Vsrc src_pwl 0 0
Vtie src vmon 0

.include benches/dc_sweep.ctl
.end
