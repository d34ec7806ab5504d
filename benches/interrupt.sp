* Short power interruption, then a ramp back up in 10 us
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/rail.inc
.param toff=1u
.param sweep_top={vdd} sweep_bottom=0.4
.csparam off_time={toff}
.csparam quiet_from=0.5u
.csparam quiet_to=2.9u
.save v(src) v(vmon) v(rst_n) v(xdut.ready) v(xdut.xcore.vref) v(xdut.tap) i(Vbank_sense)

* Released at 1.2 V, down to 0 V in 100 ns at 3 us, off for toff, back in 10 us
Vsrc src_pwl 0 DC 0 PWL(0 1.2 3u 1.2 3.1u 0 {3.1u+toff} 0 {13.1u+toff} 1.2)

.include benches/dc_sweep.ctl
.control
let stop = off_time + 31u
tran 2n $&stop
.endc
.include benches/bounce.ctl
.control
linearize v(src) v(vmon) v(rst_n)
let src = v(src)
let rail = v(vmon)
let rst = v(rst_n)
wrdata tran.txt src rail rst
.endc
.end
