* Brown-out reference and comparator

.include bod_bandgap.spice
.include bod_comparator.spice

.subckt bod_core vdd vss tap good ready
Xref vdd vss vref ibias ready bod_bandgap
Xcmp vdd vss tap vref ibias good bod_comparator
.ends bod_core
