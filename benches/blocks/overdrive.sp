* Reference started from its overdriven state
* The reference with its loads, the comparator and the divider, at the corner's rail. A transient starts
* from the state that the first cut could hold, with the mirror's gate line at ground and node b at the
* rail, and reads vref 20 us later against its settled value at 40 us. The run fails where the reference
* does not regulate at 40 us (node b more than 5 mV from node a), so a reference that stays overdriven
* can't pass by being steady.
.include ip/bod_core.spice
.include ip/bod_divider.spice

Vdd vdd 0 {vdd}
Xdiv vdd 0 tap bod_divider
Xc vdd 0 tap good ready bod_core

.ic v(xc.xref.gate)=0 v(xc.xref.b)={vdd}

.control
set num_threads=1
save v(xc.vref) v(xc.xref.a) v(xc.xref.b) v(xc.xref.gate) v(ready)

* .ic holds the two nodes for the initial point only
tran 10n 40u
let run_end = time[length(time)-1]
echo "overdrive $&run_end 40e-6" >> reached.txt
meas tran vref_20us find v(xc.vref) at=20u
meas tran vref_settled avg v(xc.vref) from=38u to=40u
meas tran b_start find v(xc.xref.b) at=0
meas tran gate_start find v(xc.xref.gate) at=0
meas tran vref_start find v(xc.vref) at=0
meas tran b_end find v(xc.xref.b) at=40u
meas tran a_end find v(xc.xref.a) at=40u
let b_minus_a_end_mv = (b_end - a_end)*1e3
let vref_err_mv = abs(vref_20us - vref_settled)*1e3
echo "b_start_v = $&b_start"
echo "gate_start_v = $&gate_start"
echo "vref_start_v = $&vref_start"
echo "b_minus_a_end_mv = $&b_minus_a_end_mv"
if abs(b_minus_a_end_mv) > 5
  echo "error: the reference does not regulate 40 us after the start"
end
echo "vref_err_mv = $&vref_err_mv"
.endc
.end
