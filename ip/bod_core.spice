* Brown-out reference and comparator

.include bod_bandgap.spice
.include bod_comparator.spice

.subckt bod_core vdd vss tap good ready
Xref vdd vss vref ibias ready bod_bandgap

* filter vref like the tap
* The comparator's input pair couples the rail's bounce into whatever drives it, so vref reaches it
* through the tap's own 1.4 MOhm and 0.36 pF, and both inputs see the same bounce and kickback
XRF vref vref_cmp vss rhigh w=0.5u l=465u
XCF vref_cmp vss cap_cmim w=10.5u l=10.5u
XCWF vref_cmp vss cparasitic c=30f

Xcmp vdd vss tap vref_cmp ibias good bod_comparator
.ends bod_core
