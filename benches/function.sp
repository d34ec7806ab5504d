* Power-up, brown-out to 0.90 V and recovery
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/rail.inc
.param sweep_top={vdd} sweep_bottom=0.4
.csparam quiet_from=30u
.csparam quiet_to=34.5u
.save v(src) v(vmon) v(rst_n) v(xdut.ready) v(xdut.xcore.vref) v(xdut.tap) i(Vbank_sense)

* Up in 10 us, hold, down to 0.90 V for 10 us, back up
Vsrc src_pwl 0 DC 0 PWL(0 0 10u {vdd} 35u {vdd} 36u 0.90 46u 0.90 47u {vdd} 75u {vdd})

.include benches/dc_sweep.ctl
.control
tran 2n 75u
rusage time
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
