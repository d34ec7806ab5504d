* Dip immunity, 100 dips to 0.90 V at the package pins, then a real brown-out
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/search.inc
.param rail_start=1.15
.csparam quiet_from=0.4u
.csparam quiet_to=1.9u
.save v(src) v(vmon) v(rst_n) v(xdut.good) i(Vbank_sense)

* Rail at 1.15 V, dips of 50 ns at half depth every 500 ns from 2 us, then down to 0.95 V in 1 us
Vbase base 0 PWL(0 1.15 52u 1.15 53u 0.95 58u 0.95)
Vdips src_pwl base PULSE(0 -0.25 2u 10n 10n 40n 500n 100)

.include benches/search.ctl
.control
tran 2n 58u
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
