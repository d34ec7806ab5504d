* Brown-out glitch filter

.subckt bod_filter vdd vss good ready out

* gate good with ready
XMN1 nand good mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic, minimum L leaks least in this kit
XMN2 mid ready vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMN1
XMP1 nand good vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L cuts PMOS leakage
XMP2 nand ready vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMP1

* drive the filter resistor
XMN3 drive nand vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on-resistance well below 400 kOhm at 0.85 V
XMP3 drive nand vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMN3, so both edges see the same RC

* smooth through the resistor into the capacitor
XR1 drive r1 vss rppd w=0.5u l=190u $ four segments of 100 kOhm, RC near 0.8 us
XR2 r1 r2 vss rppd w=0.5u l=190u
XR3 r2 r3 vss rppd w=0.5u l=190u
XR4 r3 filt vss rppd w=0.5u l=190u
XC1 filt vss cap_cmim w=36.5u l=36.5u $ 2 pF
XCW1 filt vss cparasitic c=30f

* invert ready
XMN8 idle ready vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMP8 idle ready vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ raises idle with the rail while ready is low

* square up with a Schmitt trigger at 0.26 and 0.60 of the rail
XMN4 nx filt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio to XMN6 sets the upper level
XMN5 trig filt nx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMN4
XMN6 vdd trig nx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, upper level near 0.60
XMP4 px filt vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio to XMP6 sets the lower level
XMP5 trig filt px vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMP4
XMP6 vss trig px vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ feedback, lower level near 0.26 for the glitch train

* restore polarity and hold low while ready is low
XMN7 out trig vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMN10 out idle vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L for low threshold at a 0.3 V rail
XMP7 series trig vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives only the output stage gates
XMP10 out idle series vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMP7
XCW2 out vss cparasitic c=20f
.ends
