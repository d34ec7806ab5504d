* Power-on reset and reference start-up, ramp from 0 V to 1.2 V in tramp
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.include benches/search.inc
.param tramp=10u
* Offset forced on the reference amplifier's input device on node b, through the kit's own instance
* parameter delvto of its PSP model; 0 but in the offset rows
.param amp_offset=0
.csparam amp_offset_v={amp_offset}
.csparam ramp_time={tramp}
.csparam quiet_from={tramp+16u}
.csparam quiet_to={tramp+20u}
.csparam stop_time={tramp+20u+2*bank_period+10n}
.save v(src) v(vmon) v(rst_n) v(xdut.good) v(xdut.xcore.vref) i(Vbank_sense)

Vsrc src_pwl 0 PWL(0 0 {tramp} 1.2)

.include benches/search.ctl
.control
* After the search, whose reset restores every instance parameter
alter @n.xdut.xcore.xref.xamp.xm1.nsg13_lv_nmos[delvto]=$&amp_offset_v
let delvto_set_mv = @n.xdut.xcore.xref.xamp.xm1.nsg13_lv_nmos[delvto]*1e3
echo "forced amplifier offset: $&delvto_set_mv mV"
tran 2n $&stop_time
let run_end = time[length(time)-1]
echo "ramp $&run_end $&stop_time" >> reached.txt
rusage time
.endc
.include benches/bounce.ctl
.control
linearize v(src) v(vmon) v(rst_n) v(xdut.xcore.vref)
let src = v(src)
let rail = v(vmon)
let rst = v(rst_n)
let vref = v(xdut.xcore.vref)
wrdata tran.txt src rail rst vref
echo "ramp_time_s $&ramp_time" > ramp.txt
echo "bank_period_s $&bank_period" >> ramp.txt
.endc
.end
