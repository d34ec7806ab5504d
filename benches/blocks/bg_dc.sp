* Bandgap rail sweep
.include ip/bod_bandgap.spice
.param vtop=1.32 vbot=0.4 tdown=900u
Vdd vdd 0 pwl(0 0 10u {vtop} 40u {vtop} {40u+tdown} {vbot})
Xbg vdd 0 vref ibias ready bod_bandgap
Vset setpoint 0 {vdd}

* load ibias with a comparator-like diode
Vib ibias ibn 0
XMB ibn ibn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(setpoint) v(vdd) v(vref) v(xbg.gate) i(vdd) i(vib) v(ready) v(xbg.xcore.okb)

* settle, then ramp the rail down slowly
echo "bg_dc: ramping the rail down"
tran 0.5u 940u
let run_end = time[length(time)-1]
echo "ramp $&run_end 940e-6" >> reached.txt

* measure ready's delay after its comparator first sees vref above node a
meas tran t_sense when v(xbg.xcore.okb)=0.3 fall=1
meas tran t_ready when v(ready)=0.6 rise=1
let ready_delay_us = (t_ready - t_sense)*1e6
echo "ready_delay_us = $&ready_delay_us"

* measure at the corner's rail
let vset = v(setpoint)[0]
meas tran tvdd when v(vdd)=$&vset fall=1
meas tran vref_v find v(vref) when v(vdd)=$&vset fall=1
meas tran vref095 find v(vref) when v(vdd)=0.95 fall=1
meas tran vgate085 find v(xbg.gate) when v(vdd)=0.85 fall=1
meas tran t085 when v(vdd)=0.85 fall=1
meas tran idd find i(vdd) when v(vdd)=$&vset fall=1
meas tran vref_max max v(vref) from=tvdd to=t085
let sag095_mv = (vref095 - vref_v)*1e3
let rise_mv = (vref_max - vref_v)*1e3
* Clamp at zero, because the maximum over samples and the interpolated value can differ by microvolts
if rise_mv < 0
  let rise_mv = 0
end
let vsg085_v = 0.85 - vgate085
let idd_na = -idd*1e9
echo "vref_v = $&vref_v"
echo "sag095_mv = $&sag095_mv"
echo "rise_mv = $&rise_mv"
echo "vsg085_v = $&vsg085_v"
echo "idd_na = $&idd_na"
.endc
.end
