* Dip immunity, 100 dips to 0.90 V at the package pins, then a real brown-out
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/search.inc
.param bank_start=28u
.csparam quiet_from=28.3u
.csparam quiet_to=31.9u
.csparam stop_time=88u
.save v(src) v(vmon) v(rst_n) v(xdut.good) i(Vbank_sense)

* Power-up to 1.15 V, dips of 50 ns at half depth every 500 ns from 32 us, then down to 0.95 V in 1 us
* The bank starts once reset is released, so the power-up costs few time steps.
Vbase base 0 PWL(0 0 10u 1.15 82u 1.15 83u 0.95 88u 0.95)
Vdips src_pwl base PULSE(0 -0.25 32u 10n 10n 40n 500n 100)

.include benches/search.ctl
.control
tran 10n $&stop_time
let run_end = time[length(time)-1]
echo "dips $&run_end $&stop_time" >> reached.txt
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
