* Brown-out comparator
.subckt bod_comparator vdd vss inp inn ibias out

* wire loads
XCW1 inp vss cparasitic c=20f
XCW2 inn vss cparasitic c=20f
XCW3 ibias vss cparasitic c=20f

* bias diode and tail
* 50 nA in, L long so that the tail's drain voltage barely moves the copy
XMB0 ibias ibias vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 160 nA tail, 3.2 times the diode, sets the first stage's speed
XMT tail ibias vss vss sg13_lv_nmos w=1.6u l=10u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* input pair
* 40 um2 each for about 0.9 mV of offset, weak inversion leaves 0.2 V for the tail
XM1 left inp tail vss sg13_lv_nmos w=8u l=5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 right inn tail vss sg13_lv_nmos w=8u l=5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* diode loads
* five 0.4 um fingers a side, small so the regenerating nodes stay fast
XMDL left left vdd vdd sg13_lv_pmos w=2u l=2u ng=5 as=0.68p ad=0.68p ps=6.68u pd=6.68u
XMDR right right vdd vdd sg13_lv_pmos w=2u l=2u ng=5 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* cross-coupled loads
* eight fingers against five, alpha 1.6, for 25 mV of hysteresis at 27 C
XMXL left right vdd vdd sg13_lv_pmos w=3.2u l=2u ng=8 as=1.088p ad=1.088p ps=10.68u pd=10.68u
XMXR right left vdd vdd sg13_lv_pmos w=3.2u l=2u ng=8 as=1.088p ad=1.088p ps=10.68u pd=10.68u

* second stage
* only the left copy draws current (about 35 nA), the right one pulls up twice as hard
XM8 mirror left vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 stage right vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1:1 mirror, on only while inp is above inn
XM10 mirror mirror vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 stage mirror vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter
* minimum length, drives one small gate and its wire
XMN out stage vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP out stage vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
