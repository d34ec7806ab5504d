* Brown-out reference and comparator

.include bod_bandgap.spice
.include bod_comparator.spice

.subckt bod_core vdd vss tap good ready
Xref vdd vss vref ibias ready bod_bandgap
* filter vref as the divider filters the tap, so that the bank's bounce reaches both inputs alike
* about 1.39 MOhm, the tap's Thevenin resistance (ten units above it against seventeen below)
XRF vref vref_f vss rhigh w=0.5u l=428u
* the tap's capacitor and wire load
XCF vref_f vss cap_cmim w=10.5u l=10.5u
XCWF vref_f vss cparasitic c=30f
Xcmp vdd vss tap vref_f ibias good bod_comparator
.ends bod_core
