* bod_filter
.include bod_output.spice
.subckt bod_filter vdd vss good ready out
XR1 good out vss rppd w=0.5u l=10u
xo vdd vss out ready bod_output
.ends
