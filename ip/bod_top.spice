* bod_top
.subckt bod_top vdd vss rst_n
x1 vdd vss tap bod_divider
x2 vdd vss tap tap rst_n bod_filter
.ends
