* Monitor with its reset load

* Sense the monitor's own pin current
Vmon_sense vmon vdd_dut 0
Xdut vdd_dut 0 rst_n bod_top

* Reset load, one buffer and the wire
Xrst_load rst_buf rst_n vmon 0 sg13g2_buf_1
XCrst_wire rst_n 0 cparasitic c=200f

* Start the operating point from the run's first rail, with the reference up
* Without these the solver gives up on the whole circuit and falls back on a transient, which can
* leave the latches unsettled. search = 1 marks the threshold search, which starts at the corner's rail.
.param search=0
.param rail_op={search*vdd+(1-search)*rail_start}
.nodeset v(vmon)={rail_op}
.nodeset v(xdut.xcore.vref)={0.65*min(1,rail_op)}
.nodeset v(xdut.good)={rail_op}
.nodeset v(xdut.ready)={rail_op}
.nodeset v(rst_n)={rail_op}
