* Brown-out bandgap reference

.include bod_npn_arrays.spice

.subckt bod_bandgap_amp vdd vss inp inn out nbias

* input pair, on taps of R2A and R2B at four fifths of nodes a and b
* W/L of 1/4 and the taps keep the tail near 0.15 V at ss and 0 C, so the output can pull the gate line
* down to about 0.25 V and the loop regulates down to a 0.83 V rail there; at nodes a and b themselves
* the tail sat near 0.3 V and regulation ended near 0.9 V
XM1 load inp tail vss sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 out inn tail vss sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load mirror
* Size each load for the whole tail at the mirror's gate voltage, to avoid a stuck state in which the pair leaves saturation at high current
* The loads then sit below the mirror's Vsg, so at a low rail the output side leaves saturation first and vref sags rather than rises;
* W 2.7 um follows the tail, because at W 2 um vref rose 5 mV near a 0.8 V rail at ss and 0 C
XM3 load load vdd vdd sg13_lv_pmos w=2.7u l=8u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XM4 out load vdd vdd sg13_lv_pmos w=2.7u l=8u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u

* tail, six times the bias diode, for the transconductance that the taps take away
XM5 tail nbias vss vss sg13_lv_nmos w=6u l=10u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends bod_bandgap_amp

.subckt bod_bandgap_core vdd vss gate a b vref ibias ready nbias at bt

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
* Two spare mirror units as gate capacitance, so the gate line keeps the capacitance that sets the loop's crossover
XMG1 vdd gate vdd vdd sg13_lv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG2 vdd gate vdd vdd sg13_lv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* amplifier tail bias
XMN2 nbias nbias vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compensate the loop
* The mirror gates, about 5 pF to the rail, set the dominant pole and hold the mirror current across rail steps
* Capacitance on node a adds phase lead, because the loop senses V(b) - V(a)
XCA a vss cap_cmim w=26u l=26u

* bipolar branches
* Eight single units against 32 instances of Nx=8, a ratio of 32: the kit draws one emitter area an
* instance whatever its Nx, so branch A's eight draws set most of the pair's mismatch
XQA a a vss vss bod_npn8
* R2A and R2B are tapped at four fifths for the amplifier; R2A also at 0.766 for the ready comparator
XR2A a at vss rhigh w=0.5u l=322u
XR2A2 at at2 vss rhigh w=0.5u l=55u
XR2A3 at2 vss vss rhigh w=0.5u l=1233u
XR1 b c vss rhigh w=0.5u l=292u
XQB c c vss vss bod_npn32x8
XR2B b bt vss rhigh w=0.5u l=322u
XR2B2 bt vss vss rhigh w=0.5u l=1287u

* output
* Tapped at four fifths for the ready comparator, as the amplifier's taps on R2A and R2B; R3 stays twice as wide as R1 and R2, because its mismatch reaches vref in full
XR3A vref vt vss rhigh w=1u l=447u
XR3B vt vss vss rhigh w=1u l=1789u
XCW2 vref vss cparasitic c=20f
XCW3 ibias vss cparasitic c=20f
* 0.22 pF against R3B's 2.3 MOhm filters the tap with the divider's 0.5 us, so ready sees the bank's bounce as the comparator does
XCT vt vss cap_cmim w=12u l=12u
XCW5 vt vss cparasitic c=10f

* start the core
* start rises while vref is low, with no bias, and falls once four copies of branch A's bipolar unit on node a
* outrun its pull-up, near 70 % of the core current; it has no latch
* long, so that near 3 nA at the settled vref leaves start low at every corner
XMPS start vref vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* four units, each a copy of one of branch A's eight; they saturate once start is low (design notes)
XQS1 sc a vss vss npn13G2 Nx=1 selft=0
XQS2 sc a vss vss npn13G2 Nx=1 selft=0
XQS3 sc a vss vss npn13G2 Nx=1 selft=0
XQS4 sc a vss vss npn13G2 Nx=1 selft=0
* cascode gated by vref, so start stays up until vref has risen, whatever node a does
XMNS start vref sc vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCW17 sc vss cparasitic c=5f
* one unit as a diode holds start near a VBE, so the kick's current below hardly moves with the rail
XQSC start start vss vss npn13G2 Nx=1 selft=0
XCW6 start vss cparasitic c=5f

* kick, bounded in current and in the source-gate voltage that it leaves on the gate line
* below 1 uA by hand, from start's VBE across the source resistor
XMS gate start kick vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRS kick vss vss rhigh w=0.5u l=60u
XCW7 kick vss cparasitic c=5f
* A short PMOS of 13 times a mirror unit's aspect ratio, switched in while start is high, returns the kick to the rail,
* so the gate line stops near the source-gate voltage of the mirror's nominal current however fast the rail climbs
XMRP gate gate rtop vdd sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch, wide and short so that it drops little
XMRS rtop startb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW14 rtop vss cparasitic c=5f
* invert start, with a strong NMOS, because start's high level is only a VBE
XMIB1 startb start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIB2 startb start vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCW15 startb vss cparasitic c=5f
* and back, so kickon swings the whole rail, small
XMIC1 kickon startb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIC2 kickon startb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCW16 kickon vss cparasitic c=5f
* Charge node a's capacitor while kicking, so that node a doesn't lag node b and the amplifier helps the kick
* instead of fighting it; a long follower, so its current is small and falls as node a rises
XMSA vdd kickon a vss sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Charge node c too, because branch B's current alone charges the 32 instances' 0.9 pF slower than node a
* rises, and a lagging node b makes the amplifier pull the gate line down at the release; weak, so that
* node b does not run ahead of node a instead
XMSC vdd kickon c vss sg13_lv_nmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ready comparator
* Compares the filtered tap of vref at four fifths with node a's tap at 0.766, so that its pair keeps headroom
* down to a 0.75 V rail at ss and 0 C. Units of W 1 um L 2 um run in weak inversion, where the width ratio sets
* an offset of n Ut ln(ratio), which grows with temperature, while the lower tap takes 0.034 of node a's VBE off,
* which shrinks with temperature. Both widen the trip as the regulated margin of vref over node a grows, from
* about 46 mV at ss and 0 C to 155 mV at ff and 70 C: on the dc bench ready rises with vref near 6 mV above
* node a at ss and 0 C and near 11 mV at ff and 70 C
* tail about 35 nA, half the bias diode's current
XMRT rt nbias vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* five units on the vref side against twelve on node a's
XMV1 rv vt rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV2 rv vt rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV3 rv vt rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV4 rv vt rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMV5 rv vt rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a sixth unit joins while ok is high, for hysteresis
XMV6 rv vt rh vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVS rh ok rt vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK1 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK3 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK4 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK5 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK6 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK7 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK8 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK9 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK10 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK11 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK12 ok at2 rt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wide loads in weak inversion, so their source-gate voltage stays near 0.4 V
XMLD rv rv vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLO ok rv vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCW8 ok vss cparasitic c=5f
XCW9 rv vss cparasitic c=5f
* Second stage: a PMOS against a copy of the tail's bias, because ok's low level is the pair's tail, about 0.3 V,
* which an inverter at a 0.6 V rail would read as high; okb is high while ok is low
XMO2 okb ok vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO1 okb nbias vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW10 okb vss cparasitic c=5f

* delay ready, about 17 nA into 74 fF and the gates for near 5 us
XMD1 delay gate vdd vdd sg13_lv_pmos w=0.5u l=55u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCD delay vss cap_cmim w=7u l=7u
XCW11 delay vss cparasitic c=5f
* Empty it through about 3 MOhm, about 0.27 us with the capacitor and gates, so a glitch of okb shorter than a
* dip leaves ready high; a resistor rather than a copy of the bias, so that the path works while the bias is low
XMD2 delay okb dsink vss sg13_lv_nmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD dsink vss vss rhigh w=0.5u l=925u
XCW12 dsink vss cparasitic c=5f
* Hold ready low while start is high: start rises without bias once vref has collapsed, so this holds ready low
* below the comparator's headroom as well as during start-up
XMD8 delay kickon vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Discharge the delay capacitor through a PMOS gated by the rail, so it empties even while the rail is down
XMD3 vss vdd delay delay sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* That PMOS leaves 0.25 V to 0.4 V, which the ready buffer reads as high at a returning 0.3 V to 0.5 V rail,
* where no biased device works yet. Node a keeps about 0.3 V on its capacitor for microseconds after the
* rail falls, so a PMOS from node a, gated by the rail, drives an NMOS that empties the delay capacitor while
* the rail is below node a
XMZ1 rg vdd a vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* small, it holds rg at ground while the rail is up
XMZ2 rg vdd vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMZ3 delay rg vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCW18 rg vss cparasitic c=5f

* buffer ready
* Weak NMOS in the first inverter raises its threshold above half the rail
XMD4 readyn delay vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD5 readyn delay vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD6 ready readyn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD7 ready readyn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW4 ready vss cparasitic c=10f
XCW13 readyn vss cparasitic c=5f

.ends bod_bandgap_core

.subckt bod_bandgap vdd vss vref ibias ready
Xamp vdd vss bt at gate nbias bod_bandgap_amp
Xcore vdd vss gate a b vref ibias ready nbias at bt bod_bandgap_core
.ends bod_bandgap
