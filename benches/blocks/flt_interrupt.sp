* Reset output after a short power interruption
* collapse the rail in 100 ns, hold it at 0 V for 1 us, ramp it up in 10 us
vdd vdd 0 pwl(0 {vdd} 2u {vdd} 2.1u 0 3.1u 0 13.1u {vdd})
vss vss 0 0

* drop good and ready with the rail and keep them low
vgood gsrc 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
rgood gsrc good 1k
vready rsrc 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
rready rsrc ready 1k

x1 vdd vss good ready flt bod_filter
x2 vdd vss flt rst_n bod_output

* load reset with a buffer and wire
x3 rst_buf rst_n vdd vss sg13g2_buf_1
cwire rst_n 0 200f

.control
save v(vdd) v(rst_n) v(x1.filt)
tran 5n 14u
let run_end = time[length(time)-1]
echo "interruption $&run_end 14e-6" >> reached.txt

* judge the ramp from 0.4 V to 1.0 V
meas tran t_low when v(vdd)=0.4 rise=1 from=3.1u
meas tran t_high when v(vdd)=1.0 rise=1 from=3.1u
meas tran rst_peak max v(rst_n) from=t_low to=t_high
meas tran vfilt_left find v(x1.filt) at=3.1u
echo "rst_peak_v = $&rst_peak"
echo "vfilt_left_v = $&vfilt_left"
.endc
.end
