* Monitor supply current, settled at the corner's rail
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.param rail_start={vdd}
.csparam quiet_from=0.4u
.csparam quiet_to=11u
.save v(src) v(vmon) v(rst_n) i(Vmon_sense) i(Vbank_sense)

Vsrc src 0 {vdd}

.control
tran 2n 11u
meas tran idd_avg avg i(Vmon_sense) from=1u to=11u
meas tran rst_low min v(rst_n) from=1u to=11u
meas tran rail_low min v(vmon) from=1u to=11u
echo "idd_a $&idd_avg" > idd.txt
echo "rst_low_v $&rst_low" >> idd.txt
echo "rail_low_v $&rail_low" >> idd.txt
.endc
.include benches/bounce.ctl
.end
