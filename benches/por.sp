* Power-on reset, ramp from 0 V to 1.2 V in tramp
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/rail.inc
.param tramp=10u
.param sweep_top={vdd} sweep_bottom=0.4
.csparam ramp_time={tramp}
.csparam quiet_from={tramp+16u}
.csparam quiet_to={tramp+21u}
.save v(src) v(vmon) v(rst_n) v(xdut.ready) v(xdut.xcore.vref) v(xdut.tap) i(Vbank_sense)

Vsrc src_pwl 0 DC 0 PWL(0 0 {tramp} 1.2)

.include benches/dc_sweep.ctl
.control
let stop = ramp_time + 21u
tran 2n $&stop
.endc
.include benches/bounce.ctl
.control
linearize v(src) v(vmon) v(rst_n)
let src = v(src)
let rail = v(vmon)
let rst = v(rst_n)
wrdata tran.txt src rail rst
rusage time
.endc
.end
