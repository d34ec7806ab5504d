* bod_output
.subckt bod_output vdd vss in rst_n
XR1 in rst_n vss rppd w=0.5u l=10u
.ends
