* Brown-out reaction, ramp from 1.15 V to 0.95 V in 1 us
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/search.inc
.param bank_start=28u
.csparam quiet_from=28.3u
.csparam quiet_to=31.9u
.csparam stop_time=38.5u
.save v(src) v(vmon) v(rst_n) v(xdut.good) i(Vbank_sense)

* Power-up to 1.15 V, with the bank from 28 us, then the ramp at 32 us
Vsrc src_pwl 0 PWL(0 0 10u 1.15 32u 1.15 33u 0.95 38.5u 0.95)

.include benches/search.ctl
.control
tran 10n $&stop_time
let run_end = time[length(time)-1]
echo "brownout $&run_end $&stop_time" >> reached.txt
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
