* Comparator trip points and hysteresis
.include ip/bod_comparator.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vinn inn 0 0.65
Vinp inp 0 pwl(0 0.60 20u 0.60 220u 0.70 420u 0.60)
Ibias vdd ibias 50n
Cload out 0 20f

Xdut vdd vss inp inn ibias out bod_comparator

.control
set num_threads=1
save v(inp) v(out) v(vdd) i(Vdd)

* sweep inp up and down at 0.5 mV/us
tran 50n 420u
let run_end = time[length(time)-1]
echo "sweep $&run_end 420e-6" >> reached.txt
let half = v(vdd)[0]/2
set halfv = $&half
meas tran tup find v(inp) when v(out)=$halfv rise=1
meas tran tdn find v(inp) when v(out)=$halfv fall=1
meas tran iavg avg i(Vdd) from=10u to=20u

* report trips relative to inn
let vtrip_up_mv = (tup - 0.65)*1000
let vtrip_dn_mv = (tdn - 0.65)*1000
let hyst_mv = vtrip_up_mv - vtrip_dn_mv
let idd_na = -iavg*1e9
echo "vtrip_up_mv = $&vtrip_up_mv"
echo "vtrip_dn_mv = $&vtrip_dn_mv"
echo "hyst_mv = $&hyst_mv"
echo "idd_na = $&idd_na"

* repeat at 0 C
option temp=0
tran 50n 420u
let run_end = time[length(time)-1]
echo "sweep_0c $&run_end 420e-6" >> reached.txt
meas tran tup0 find v(inp) when v(out)=$halfv rise=1
meas tran tdn0 find v(inp) when v(out)=$halfv fall=1
let hyst_0c_mv = (tup0 - tdn0)*1000
echo "hyst_0c_mv = $&hyst_0c_mv"

* repeat at 70 C
option temp=70
tran 50n 420u
let run_end = time[length(time)-1]
echo "sweep_70c $&run_end 420e-6" >> reached.txt
meas tran tup70 find v(inp) when v(out)=$halfv rise=1
meas tran tdn70 find v(inp) when v(out)=$halfv fall=1
let hyst_70c_mv = (tup70 - tdn70)*1000
echo "hyst_70c_mv = $&hyst_70c_mv"
.endc
.end
