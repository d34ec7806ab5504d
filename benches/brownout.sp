* Brown-out reaction, ramp from 1.15 V to 0.95 V in 1 us
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/rail.inc
.param sweep_top={vdd} sweep_bottom=0.4
.csparam quiet_from=1u
.csparam quiet_to=4.5u
.save v(src) v(vmon) v(rst_n) v(xdut.ready) v(xdut.xcore.vref) v(xdut.tap) i(Vbank_sense)

Vsrc src_pwl 0 DC 0 PWL(0 1.15 5u 1.15 6u 0.95 16u 0.95)

.include benches/dc_sweep.ctl
.control
tran 2n 16u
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
