* Dip immunity, 100 dips to 0.90 V at the package pins
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.csparam quiet_from=1u
.csparam quiet_to=4.5u
.save v(src) v(vmon) v(rst_n) i(Vbank_sense)

* Rail at 1.15 V, dips of 50 ns at half depth every 500 ns from 5 us
Vsrc src 0 PULSE(1.15 0.90 5u 10n 10n 40n 500n 100)

.control
tran 2n 56u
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
