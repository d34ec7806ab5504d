* Glitch filter under a train of comparator glitches
vdd vdd 0 {vdd}
vss vss 0 0

* pull good low for 300 ns every 500 ns, 100 times
vgood gsrc 0 pulse({vdd} 0 2u 1n 1n 299n 500n 100)
rgood gsrc good 1k
vready rsrc 0 {vdd}
rready rsrc ready 1k

x1 vdd vss good ready flt bod_filter
x2 vdd vss flt rst_n bod_output

* load reset with a buffer and wire
x3 rst_buf rst_n vdd vss sg13g2_buf_1
cwire rst_n 0 200f

.control
save v(vdd) v(rst_n) v(x1.filt)
tran 5n 54u
let run_end = time[length(time)-1]
echo "train $&run_end 54e-6" >> reached.txt
linearize v(vdd) v(rst_n) v(x1.filt)

* count falling crossings of half the rail
let half = v(vdd)[0] / 2
let low = v(rst_n) lt half
let count = length(low)
let edges = low[1,count-1] - low[0,count-2]
let rising = edges gt 0
let glitches = mean(rising) * length(rising)
meas tran vfilt_min min v(x1.filt) from=2u to=54u
echo "glitches = $&glitches"
echo "vfilt_min_v = $&vfilt_min"
.endc
.end
