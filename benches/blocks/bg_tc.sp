* Bandgap temperature drift
.include ip/bod_bandgap.spice
Vdd vdd 0 {vdd}
Xbg vdd 0 vref ibias ready bod_bandgap

* load ibias with a comparator-like diode
Vib ibias ibn 0
XMB ibn ibn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
option gear reltol=1e-4

* find vref at each temperature
echo "bg_tc: 0 C"
set temp = 0
op
set v0 = "$&v(vref)"
echo "bg_tc: 27 C"
set temp = 27
op
set v27 = "$&v(vref)"
echo "bg_tc: 70 C"
set temp = 70
op
set v70 = "$&v(vref)"

* report the spread
let vref_0c_v = $v0
let vref_27c_v = $v27
let vref_70c_v = $v70
let vmax = max(max(vref_0c_v, vref_27c_v), vref_70c_v)
let vmin = min(min(vref_0c_v, vref_27c_v), vref_70c_v)
let spread_mv = (vmax - vmin)*1e3
echo "vref_0c_v = $&vref_0c_v"
echo "vref_27c_v = $&vref_27c_v"
echo "vref_70c_v = $&vref_70c_v"
echo "spread_mv = $&spread_mv"
.endc
.end
