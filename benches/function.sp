* Power-up, brown-out to 0.90 V, recovery and a short interruption
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/search.inc
.param toff=1u
.csparam quiet_from=24u
.csparam quiet_to=29.5u
.csparam stop_time={88u+toff}
.save v(src) v(vmon) v(rst_n) v(xdut.good) i(Vbank_sense)

* Up in 10 us, down to 0.90 V at 30 us, back at 37 us, down to 0 V at 58 us for toff, back up in 10 us
* Each event comes 20 us after the threshold crossing before it, the longest release allowed.
Vsrc src_pwl 0 PWL(0 0 10u {vdd} 30u {vdd} 31u 0.90 37u 0.90 38u {vdd} 58u {vdd} 58.1u 0
+ {58.1u+toff} 0 {68.1u+toff} {vdd} {88u+toff} {vdd})

.include benches/search.ctl
.control
tran 2n $&stop_time
let run_end = time[length(time)-1]
echo "sequence $&run_end $&stop_time" >> reached.txt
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
