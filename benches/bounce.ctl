* Bank bounce and current over the quiet window
.control
meas tran vmon_high max v(vmon) from=$&quiet_from to=$&quiet_to
meas tran vmon_low min v(vmon) from=$&quiet_from to=$&quiet_to
meas tran bank_peak max i(Vbank_sense) from=$&quiet_from to=$&quiet_to
echo "vmon_high $&vmon_high" > bounce.txt
echo "vmon_low $&vmon_low" >> bounce.txt
echo "bank_peak_a $&bank_peak" >> bounce.txt
.endc
