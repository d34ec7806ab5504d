* Brown-out reaction, ramp from 1.15 V to 0.95 V in 1 us
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/search.inc
.param rail_start=1.15
.csparam quiet_from=0.4u
.csparam quiet_to=1.9u
.save v(src) v(vmon) v(rst_n) v(xdut.good) i(Vbank_sense)

Vsrc src_pwl 0 PWL(0 1.15 2u 1.15 3u 0.95 8.5u 0.95)

.include benches/search.ctl
.control
tran 2n 8.5u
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
