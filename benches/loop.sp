* Reference loop gain, broken at the amplifier's output
.include ip/bod_bandgap.spice
.include ip/bod_comparator.spice
.param inject_v=0 inject_i=0

Vsrc vdd 0 {vdd}

* Reference with the break between amplifier and mirror gates
Xamp vdd 0 bt at amp_out nbias bod_bandgap_amp
Vinject gate amp_out DC 0 AC {inject_v}
Iinject 0 amp_out DC 0 AC {inject_i}
Xcore vdd 0 gate a b vref ibias ready nbias at bt bod_bandgap_core

* Real loads on vref and ibias
Xdivider vdd 0 tap bod_divider
Xcomparator vdd 0 tap vref ibias good bod_comparator

.control
* Record the operating point, because a failed one falls back to a transient that can settle overdriven
op
let b_minus_a_mv = (v(b) - v(a))*1e3
let vref_op_v = v(vref)
echo "b_minus_a_mv $&b_minus_a_mv" > op.txt
echo "vref_op_v $&vref_op_v" >> op.txt

* Inject a voltage, then a current (Middlebrook's double injection)
alterparam inject_v=1
reset
ac dec 20 1 100meg
let voltage_ratio = -v(amp_out)/v(gate)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 1 100meg
let into_load = -i(Vinject)
let current_ratio = -(into_load - 1)/into_load
let tv = ac1.voltage_ratio
let loop_gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
wrdata loop.txt gain_db phase_deg
.endc
.end
