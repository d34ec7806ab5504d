* Reset output on a rising rail
* ramp the rail from 0 to 1.2 V in 10 us
vdd vdd 0 pwl(0 0 10u 1.2 12u 1.2)
vss vss 0 0

* hold good and ready low
vgood gsrc 0 0
rgood gsrc good 1k
vready rsrc 0 0
rready rsrc ready 1k

x1 vdd vss good ready flt bod_filter
x2 vdd vss flt rst_n bod_output

* load reset with a buffer and wire
x3 rst_buf rst_n vdd vss sg13g2_buf_1
cwire rst_n 0 200f

.control
save v(vdd) v(rst_n)
tran 5n 12u
let run_end = time[length(time)-1]
echo "ramp $&run_end 12e-6" >> reached.txt
meas tran rst_peak max v(rst_n) from=3.333u to=8.833u
echo "rst_peak_v = $&rst_peak"
.endc
.end
