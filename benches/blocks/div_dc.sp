* Divider ratio, current and tap time constant

* supply steps from 90 % to full at 2 us
Vdd vdd 0 pwl(0 {0.9*vdd} 2u {0.9*vdd} 2.001u {vdd} 12u {vdd})
Vss vss 0 0

* comparator input, measured with its wire load
Ccmp tap 0 80f

Xdut vdd vss tap bod_divider

.control
set num_threads=1
save v(tap) v(vdd) i(Vdd)
tran 5n 12u
let run_end = time[length(time)-1]
echo "step $&run_end 12e-6" >> reached.txt

* read the settled ratio and current
meas tran vtap find v(tap) at=12u
meas tran vrail find v(vdd) at=12u
meas tran itot find i(Vdd) at=12u
meas tran vstart find v(tap) at=2u
let ratio = vtap/vrail
let idd_na = -itot*1e9
echo "ratio = $&ratio"
echo "idd_na = $&idd_na"

* time to 63 % of the tap step
let target = vstart + 0.632*(vtap - vstart)
meas tran t63 when v(tap)=$&target rise=1
let tau_us = (t63 - 2.001u)*1e6
echo "tau_us = $&tau_us"
.endc
.end
