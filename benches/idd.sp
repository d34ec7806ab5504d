* Monitor supply current, settled at the corner's rail
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.param bank_start=28u
.csparam quiet_from=28.3u
* Average over whole periods of the bank's clock, from 3 us after its start
.param idd_from={bank_start+13*bank_period} idd_to={bank_start+55*bank_period}
.csparam idd_from={idd_from}
.csparam idd_to={idd_to}
.csparam quiet_to={idd_to}
.save v(src) v(vmon) v(rst_n) i(Vmon_sense) i(Vbank_sense)

* Power-up to the corner's rail, with the bank from 28 us
Vsrc src 0 PWL(0 0 10u {vdd})

.control
tran 10n $&idd_to
let run_end = time[length(time)-1]
echo "idd $&run_end $&idd_to" >> reached.txt
meas tran idd_avg avg i(Vmon_sense) from=$&idd_from to=$&idd_to
meas tran rst_low min v(rst_n) from=$&idd_from to=$&idd_to
meas tran rail_low min v(vmon) from=$&idd_from to=$&idd_to
echo "idd_a $&idd_avg" > idd.txt
echo "rst_low_v $&rst_low" >> idd.txt
echo "rail_low_v $&rail_low" >> idd.txt
.endc
.include benches/bounce.ctl
.end
