* Monitor with its reset load

* Sense the monitor's own pin current
Vmon_sense vmon vdd_dut 0
Xdut vdd_dut 0 rst_n bod_top

* Reset load, one buffer and the wire
Xrst_load rst_buf rst_n vmon 0 sg13g2_buf_1
XCrst_wire rst_n 0 cparasitic c=200f
