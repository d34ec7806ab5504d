* Brown-out bandgap reference

.include bod_npn_arrays.spice

.subckt bod_bandgap_amp vdd vss inp inn out nbias

* input pair
* Keep the gate area of 32 um2 but use a sixteenth of the aspect ratio, so the tail sits about 100 mV lower
* With the tail near 0.31 V the pair's drains ran out of room below 0.9 V at ss_cold, and the diode side's triode offset lifted vref by 20 mV
XM1 load inp tail vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 out inn tail vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load mirror
* Size each load for the whole tail at the mirror's gate voltage, to avoid a stuck state in which the pair leaves saturation at high current
XM3 load load vdd vdd sg13_lv_pmos w=1.75u l=5u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XM4 out load vdd vdd sg13_lv_pmos w=1.75u l=5u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* tail, seven times the bias diode
XM5 tail nbias vss vss sg13_lv_nmos w=7u l=10u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

.ends bod_bandgap_amp

.subckt bod_bandgap_core vdd vss gate a b vref ibias ready nbias

* mirror, 50 nA units, Vsg near 0.5 V at 0.85 V, ss and 0 C
XMA1 a gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2 a gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3 a gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1 b gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 b gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3 b gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR1 vref gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 vref gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 vref gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1 ibias gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 nbias gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW1 gate vss cparasitic c=50f

* compensate the loop
* Tie the capacitor to the rail, so the gate line follows rail steps and the mirror current holds
XCC gate vdd cap_cmim w=55u l=55u

* amplifier tail bias
XMN2 nbias nbias vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bipolar branches
XQA a a vss vss bod_npn16
XR2A a vss vss rhigh w=0.5u l=2817u
XR1 b c vss rhigh w=0.5u l=292u
XQB c c vss vss bod_npn128
XR2B b vss vss rhigh w=0.5u l=2817u

* output
XR3 vref vss vss rhigh w=0.5u l=1758u
XCW2 vref vss cparasitic c=20f
XCW3 ibias vss cparasitic c=20f

* start the core
* While run is low the kick pulls the gate line, and the replica XMDK, switched in by XMDS, holds the
* mirror's source-gate voltage near nominal, so the kick can't overdrive the core. The amplifier's tail
* is held off meanwhile. Run rises once branch A's bipolars conduct and then latches, and vref below an
* NMOS threshold forces run low again at any rail.

* 4 um square, about 24 fF, so start follows a fast ramp
XCS start vdd cap_cmim w=4u l=4u
* switch, small, it turns the pull-up off after release
XMPW seed run vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak copy of the mirror, so branch A's copies override it well below nominal current
XMPS start gate seed vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* release on copies of branch A's unit, so the threshold is a fixed fraction of its current
XQS1 start a vss vss npn13G2 Nx=1 selft=0
XQS2 start a vss vss npn13G2 Nx=1 selft=0
XQS3 start a vss vss npn13G2 Nx=1 selft=0
* The fourth copy joins after release as positive feedback; all four then saturate, as before, so vref keeps its value
XQS4 boost a vss vss npn13G2 Nx=1 selft=0
* switch, small
XMSB start run boost vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dead detector
* long, so the detector's static current stays in the tens of nanoamperes
XMVP dx vss vdd vdd sg13_lv_pmos w=0.15u l=150u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.15 um2 of gate on vref, too little to couple the rail into it
XMVN dx vref vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* strong enough to override XMRP
XMFR run dx vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* run, skewed low so that a partly lifted start still counts as start
XMRN run start vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP run start vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* kick bias
* A VBE on kg keeps the kick current nearly independent of the rail
* weak, it only feeds the diode
XMKG kg run vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* small, it empties kg at release
XMKN kg run vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* one unit
XQKG kg kg vss vss npn13G2 Nx=1 selft=0
* small, it only has to sink the 50 nA of the tail's bias diode
XMNB nbias kg vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* kick, near 1.5 uA from the VBE across 120 kOhm, long L for low leakage from the gate line at ff_hot
XMS gate kg kick vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRS kick vss vss rhigh w=0.5u l=45u

* replica of the mirror
* switch, wide and short so that it drops little at the kick current
XMDS top run vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sized to carry the kick current near the nominal source-gate voltage
XMDK gate gate top vdd sg13_lv_pmos w=30u l=5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
* Tie top to the gate line after release, not to vss, so the replica adds no capacitance to ground on the gate line
XMDT top run gate vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* two mirror units into the 128-unit array during the kick, so node c charges about as fast as node a
XMPC c gate top vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense the loss of regulation
* A mirror unit from vref to sense turns on as the vref branch's mirror leaves saturation
* Its well sits on the rail, because a well on vref couples a rail ramp into vref
XMSR sense gate vref vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A thirtieth of XM2 from the gate line turns on as the amplifier's output nears its floor
XMSF floor a gate vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Wide enough to leave XMSF 0.15 V of drain room at nanoamperes
XMF1 floor floor vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMF2 sense floor vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Pull sense down with 2.5 nA from nbias, so the threshold follows the core current
XMSD sense nbias vss vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Add half as much while ready is high, for 40 to 65 mV of hysteresis on the rail
XMSH sense nbias hold vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* switch, small
XMSE hold ready vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flag a collapsed vref
* Below a rail of about 0.5 V both sensors lose their signal while the gate line still charges the delay
* About 8 nA from the gate line, half of XMD1 into a fifth of its capacitance
XMSP collapse gate vdd vdd sg13_lv_pmos w=0.5u l=60u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Long, so it lets collapse rise once vref is below about 0.25 V
XMSC collapse vref vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* delay ready, about 17 nA into 74 fF and the gates for near 5 us
XMD1 delay gate vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCD delay vss cap_cmim w=7u l=7u
XMD2 delay sense vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Discharge while vref has collapsed, long L for low leakage
XMD9 delay collapse vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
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
