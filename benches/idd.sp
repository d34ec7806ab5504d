* Monitor supply current, settled at the corner's rail
.include ip/bod_top.spice
.include benches/supply_path.inc
.include benches/inverter_bank.inc
.include benches/monitor.inc
.param bank_start=28u
.csparam quiet_from=28.3u
.csparam quiet_to=41u
.save v(src) v(vmon) v(rst_n) i(Vmon_sense) i(Vbank_sense)

* Power-up to the corner's rail, with the bank from 28 us
Vsrc src 0 PWL(0 0 10u {vdd})

.control
tran 10n 41u
meas tran idd_avg avg i(Vmon_sense) from=31u to=41u
meas tran rst_low min v(rst_n) from=31u to=41u
meas tran rail_low min v(vmon) from=31u to=41u
echo "idd_a $&idd_avg" > idd.txt
echo "rst_low_v $&rst_low" >> idd.txt
echo "rail_low_v $&rail_low" >> idd.txt
.endc
.include benches/bounce.ctl
.end
