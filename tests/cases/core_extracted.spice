* A ring core in the form of an extracted vco_core with merged fingers, stage 1 and stage 4 only
.subckt vco_core vdd vss vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n
+ ph3p ph3n
Xmerged0 ph0n ph0n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=1.82p pd=9.52u ps=11.82u pre_layout=0
Xmerged2 vss vbn xstage1_tail vss sg13_lv_nmos w=64u l=0.5u ng=32 ad=14.56p as=12.16p pd=94.56u ps=76.16u pre_layout=0
Xmerged14 ph3p vbp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=1.52p pd=9.52u ps=9.52u pre_layout=0
Xmerged18 ph0n ph3n xstage1_tail vss sg13_lv_nmos w=3u l=0.2u ng=2 ad=1.02p as=0.57p pd=7.36u ps=3.76u pre_layout=0
Xmerged25 ph0p ph3p xstage1_tail vss sg13_lv_nmos w=3u l=0.2u ng=2 ad=0.57p as=0.57p pd=3.76u ps=3.76u pre_layout=0
Xmerged32 ph3n ph2p xstage4_tail vss sg13_lv_nmos w=3u l=0.2u ng=2 ad=1.02p as=0.57p pd=7.36u ps=3.76u pre_layout=0
Xmerged33 ph3p ph2n xstage4_tail vss sg13_lv_nmos w=3u l=0.2u ng=2 ad=0.57p as=0.57p pd=3.76u ps=3.76u pre_layout=0
Cw3 ph0n ph3n 2.8212e-16
Cw16 ph0p ph3n 1.0065e-16
.ends
