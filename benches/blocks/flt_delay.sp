* Glitch filter and reset output delay
vdd vdd 0 {vdd}
vss vss 0 0

* hold ready high and pull good low from 2 us to 8 us
vgood gsrc 0 pulse({vdd} 0 2u 1n 1n 6u 20u)
rgood gsrc good 1k
vready rsrc 0 {vdd}
rready rsrc ready 1k

x1 vdd vss good ready flt bod_filter
x2 vdd vss flt rst_n bod_output

* load reset with a buffer and wire
x3 rst_buf rst_n vdd vss sg13g2_buf_1
cwire rst_n 0 200f

.control
save v(vdd) v(good) v(rst_n)
tran 5n 14u
let run_end = time[length(time)-1]
echo "pulse $&run_end 14e-6" >> reached.txt
let half = v(vdd)[0] / 2
meas tran tgood_fall when v(good)=half fall=1
meas tran trst_fall when v(rst_n)=half fall=1
meas tran tgood_rise when v(good)=half rise=1
meas tran trst_rise when v(rst_n)=half rise=1
let tdel_fall = (trst_fall - tgood_fall) * 1e6
let tdel_rise = (trst_rise - tgood_rise) * 1e6
echo "tdel_fall_us = $&tdel_fall"
echo "tdel_rise_us = $&tdel_rise"
.endc
.end
