.subckt vco_delay vdd vss inp inn outp outn vbp vbn

* TAIL
xtail tail vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u $ wide for a low Vdsat at ss_hot, long for output resistance

* PAIR
xinp outn inp tail vss sg13_lv_nmos w=3u l=0.2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 0.2 um drops Vt by 0.1 V at ss_cold, for crossing headroom
xinn outp inn tail vss sg13_lv_nmos w=3u l=0.2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* SYMMETRIC LOADS
xdiodep outn outn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ minimum length: load capacitance sets the top frequency
xbiasp outn vbp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ equal to its diode, so the load is symmetric about vbp
xdioden outp outp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xbiasn outp vbp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends vco_delay
