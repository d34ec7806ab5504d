* Reset output driver

.subckt bod_output vdd vss in rst_n

* hold the pull-down gate high unless in is clearly high
XMP1 hold in vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong, so a weak or mid-rail in keeps hold up
XMN1 hold in vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, trips near two thirds of the rail

* drive reset
XMN2 rst_n hold pull vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long L for low threshold at a 0.3 V rail, stacked to cut leakage
XMN4 pull hold vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMN2
XMP2 rst_n hold vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weaker than the pull-down, 10 ns edge into 200 fF
.ends
