* Comparator delay at 20 mV overdrive
.include ip/bod_comparator.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vinn inn 0 0.65
Vsrc source 0 pwl(0 0.63 5u 0.63 5.001u 0.67 15u 0.67 15.001u 0.63 25u 0.63)
Rsrc source inp 1k
Ibias vdd ibias 50n

* load of one small gate and its wire
Cload out 0 20f
Xload load out vdd vss sg13g2_inv_1

Xdut vdd vss inp inn ibias out bod_comparator

.control
set num_threads=1
save v(out) v(vdd) i(Vdd)

* step inp across inn at the corner's supply
tran 10n 25u
let run_end = time[length(time)-1]
echo "step $&run_end 25e-6" >> reached.txt
let half = v(vdd)[0]/2
meas tran trise when v(out)=$&half rise=1
meas tran tfall when v(out)=$&half fall=1
meas tran ihigh avg i(Vdd) from=13u to=15u
meas tran ilow avg i(Vdd) from=23u to=25u
let tpd_rise_us = (trise - 5.001u)*1e6
let tpd_fall_us = (tfall - 15.001u)*1e6
let idd_high_na = -ihigh*1e9
let idd_low_na = -ilow*1e9
echo "tpd_rise_us = $&tpd_rise_us"
echo "tpd_fall_us = $&tpd_fall_us"
echo "idd_high_na = $&idd_high_na"
echo "idd_low_na = $&idd_low_na"

* repeat at the 0.85 V dip floor
alter Vdd dc=0.85
tran 10n 25u
let run_end = time[length(time)-1]
echo "step_085 $&run_end 25e-6" >> reached.txt
meas tran trise085 when v(out)=0.425 rise=1
meas tran tfall085 when v(out)=0.425 fall=1
let tpd_rise085_us = (trise085 - 5.001u)*1e6
let tpd_fall085_us = (tfall085 - 15.001u)*1e6
echo "tpd_rise085_us = $&tpd_rise085_us"
echo "tpd_fall085_us = $&tpd_fall085_us"
.endc
.end
