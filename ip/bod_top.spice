* Brown-out detector and power-on reset
.subckt bod_top vdd vss rst_n
Xdivider vdd vss tap bod_divider
Xcore vdd vss tap good ready bod_core
Xfilter vdd vss good ready filtered bod_filter
Xoutput vdd vss filtered rst_n bod_output
.ends bod_top
