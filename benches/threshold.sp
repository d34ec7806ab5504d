* Falling threshold alone, read at the comparator's output on a slow ramp of the rail
* A cheap stand-in for the dc bench where only the falling threshold is needed (make mismatch)
.include ip/bod_top.spice
.include benches/monitor.inc
.save v(vmon) v(xdut.good)

* Power up to the corner's rail, hold while the reference settles, then fall through the
* specification's window at the dc bench's 0.2 mV/us
.param fall_top=1.08 fall_bottom=0.96
.param fall_t1={40u+(vdd-fall_top)/10k}
.param fall_t2={fall_t1+(fall_top-fall_bottom)/0.2k}
.csparam stop_time={fall_t2}
Vrail vmon 0 PWL(0 0 10u {vdd} 40u {vdd} {fall_t1} {fall_top} {fall_t2} {fall_bottom})

.control
tran 10n $&stop_time 0 0.25u
let run_end = time[length(time)-1]
echo "ramp $&run_end $&stop_time" >> reached.txt
let rail = v(vmon)
let good = v(xdut.good)
wrdata threshold.txt rail good
.endc
.end
