* Brown-out bandgap reference

.include bod_npn_arrays.spice

.subckt bod_bandgap_amp vdd vss inp inn out nbias

* input pair
* W/L of 1/4 keeps the tail low, so the pair stays in saturation at a 0.85 V rail with node a near 0.6 V
XM1 load inp tail vss sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 out inn tail vss sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load mirror
* Size each load for the whole tail at the mirror's gate voltage, to avoid a stuck state in which the pair leaves saturation at high current
* The loads then sit below the mirror's Vsg, so at a low rail the output side leaves saturation first and vref sags rather than rises
XM3 load load vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 out load vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, 4.5 times the bias diode
XM5 tail nbias vss vss sg13_lv_nmos w=4.5u l=10u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

.ends bod_bandgap_amp

.subckt bod_bandgap_core vdd vss gate a b vref ibias ready nbias

* mirror, 70 nA per W 1 um L 20 um, Vsg near 0.53 V at 0.85 V, ss and 0 C
* Branches A and R take six half-current units each, because their ratio sets vref directly
* Branch B keeps three short units, because the drain charge of long units on node b costs phase margin
XMA1 a gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2 a gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3 a gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA4 a gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA5 a gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA6 a gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1 b gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 b gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3 b gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR1 vref gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 vref gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 vref gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 vref gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR5 vref gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR6 vref gate vdd vdd sg13_lv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ibias near 38 nA for the comparator
XMI1 ibias gate vdd vdd sg13_lv_pmos w=1u l=37u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 nbias gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW1 gate vss cparasitic c=50f

* amplifier tail bias
XMN2 nbias nbias vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compensate the loop
* The mirror gates, about 5 pF to the rail, set the dominant pole and hold the mirror current across rail steps
* Capacitance on node a adds phase lead, because the loop senses V(b) - V(a)
XCA a vss cap_cmim w=26u l=26u

* bipolar branches
XQA a a vss vss bod_npn4
XR2A a vss vss rhigh w=0.5u l=1533u
XR1 b c vss rhigh w=0.5u l=292u
XQB c c vss vss bod_npn128
XR2B b vss vss rhigh w=0.5u l=1533u

* output
* Twice the width of R1 and R2, because R3's mismatch reaches vref in full
XR3 vref vss vss rhigh w=1u l=2140u
XCW2 vref vss cparasitic c=20f
XCW3 ibias vss cparasitic c=20f

* start the core
* Pull start low only while vref is up and the bipolars conduct, so a dead or resistor-only core gets kicked
* The pull-up is gated by vref, so it is weak once the reference is up
XMPS start vref vdd vdd sg13_lv_pmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNS start vref conduct vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQS1 conduct a vss vss npn13G2 Nx=1 selft=0
XQS2 conduct a vss vss npn13G2 Nx=1 selft=0
XQS3 conduct a vss vss npn13G2 Nx=1 selft=0
XQS4 conduct a vss vss npn13G2 Nx=1 selft=0
* Keep the kick weak to limit the overshoot of the mirror current
XMS gate start vss vss sg13_lv_nmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* check the headroom for ready
* A replica branch of about 70 nA needs about 200 mV more rail than branch A, so it starves first as the rail falls
* The current is high enough to charge the resistor's own capacitance in about a microsecond
XMH rep_top gate vdd vdd sg13_lv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRH1 rep_top rep_mid vss rhigh w=0.5u l=1350u
* Add 40 mV of headroom while ready is low, for hysteresis on the rail
XRH2 rep_mid rep vss rhigh w=0.5u l=270u
XMHS rep_mid readyn rep vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQH1 rep rep vss vss npn13G2 Nx=1 selft=0
XQH2 rep rep vss vss npn13G2 Nx=1 selft=0
XQH3 rep rep vss vss npn13G2 Nx=1 selft=0
* Four units copy four thirds of the replica against a pull-up equal to it, so sense goes high once the replica loses a quarter
XQR1 sense rep vss vss npn13G2 Nx=1 selft=0
XQR2 sense rep vss vss npn13G2 Nx=1 selft=0
XQR3 sense rep vss vss npn13G2 Nx=1 selft=0
XQR4 sense rep vss vss npn13G2 Nx=1 selft=0
* Keep XMP1's gate area, because after a short interruption the gate line comes back from below ground and lifts sense through it, which empties ready's delay capacitor
XMP1 sense gate vdd vdd sg13_lv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* delay ready, about 17 nA into 74 fF and the gates for near 5 us
XMD1 delay gate vdd vdd sg13_lv_pmos w=0.5u l=55u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCD delay vss cap_cmim w=7u l=7u
XMD2 delay sense vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Hold ready low while start-up is active
XMD8 delay start vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Discharge the delay capacitor through a PMOS gated by the rail, so it empties even while the rail is down
XMD3 vss vdd delay delay sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer ready
* Weak NMOS in the first inverter raises its threshold above half the rail
XMD4 readyn delay vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD5 readyn delay vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD6 ready readyn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD7 ready readyn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW4 ready vss cparasitic c=10f

.ends bod_bandgap_core

.subckt bod_bandgap vdd vss vref ibias ready
Xamp vdd vss b a gate nbias bod_bandgap_amp
Xcore vdd vss gate a b vref ibias ready nbias bod_bandgap_core
.ends bod_bandgap
