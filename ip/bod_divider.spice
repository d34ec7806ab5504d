* bod_divider
.subckt bod_divider vdd vss tap
XR1 vdd tap vss rhigh w=0.5u l=100u
XR2 tap vss vss rhigh w=0.5u l=170u
.ends
