* Reference start-up after a ramp from 0 V in tramp
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.param tramp=10u
.csparam ramp_time={tramp}
.csparam quiet_from={tramp+5u}
.csparam quiet_to={tramp+10u}
.save v(src) v(vmon) v(xdut.xcore.vref) i(Vbank_sense)

Vsrc src 0 PWL(0 0 {tramp} {vdd})

.control
let stop = ramp_time + 10u
tran 2n $&stop
.endc
.include benches/bounce.ctl
.control
linearize v(src) v(xdut.xcore.vref)
let src = v(src)
let vref = v(xdut.xcore.vref)
wrdata tran.txt src vref
echo "ramp_time_s $&ramp_time" > ramp.txt
.endc
.end
