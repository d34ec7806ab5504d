* Reference start-up on a clean ramp of the rail, with the amplifier's offset forced
* The reference with its loads, the comparator and the divider. The rail ramps from 0 V to the corner's
* rail in tramp. amp_offset shifts the threshold voltage of the amplifier's input device on node b, through
* the kit's own instance parameter delvto of its PSP model, the parameter that the kit's mismatch draws.
* vref at the ramp's end is read against its value 20 us later, as the por bench reads it.
.include ip/bod_core.spice
.include ip/bod_divider.spice
.param tramp=10u amp_offset=0
.csparam ramp_time={tramp}
.csparam stop_time={tramp+20.4u}
.csparam amp_offset_v={amp_offset}

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Xdiv vdd 0 tap bod_divider
Xc vdd 0 tap good ready bod_core

.control
set num_threads=1
save v(xc.vref) v(ready) v(vdd)
alter @n.xc.xref.xamp.xm1.nsg13_lv_nmos[delvto]=$&amp_offset_v
let delvto_set_mv = @n.xc.xref.xamp.xm1.nsg13_lv_nmos[delvto]*1e3
echo "amp_offset_mv = $&delvto_set_mv"
tran 10n $&stop_time
let run_end = time[length(time)-1]
echo "ramp $&run_end $&stop_time" >> reached.txt
* Means over 0.32 us, the two bank periods over which the por bench averages
let t1 = ramp_time
let t2 = ramp_time + 0.32u
let t3 = ramp_time + 20u
let t4 = ramp_time + 20.32u
meas tran vref_end avg v(xc.vref) from=$&t1 to=$&t2
meas tran vref_settled avg v(xc.vref) from=$&t3 to=$&t4
meas tran vref_peak max v(xc.vref)
meas tran t_ready when v(ready)=0.5 rise=1
let vref_err_mv = abs(vref_end - vref_settled)*1e3
let vref_v = vref_settled
let vref_peak_v = vref_peak
let ready_rise_us = t_ready*1e6
echo "vref_v = $&vref_v"
echo "vref_peak_v = $&vref_peak_v"
echo "ready_rise_us = $&ready_rise_us"
echo "vref_err_mv = $&vref_err_mv"
.endc
.end
