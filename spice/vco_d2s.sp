.subckt vco_d2s vdd vss inp inn out

* INPUT PAIR
xpairp amp inp tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the copies on stages 1 to 3, so all four stages carry the same load
xpairn mirror inn tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MIRROR LOAD
xdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ narrow and short, which keeps the mirror pole fast and the amp node light
xmirror amp mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ shared drain halves the junction on amp

* TAIL
* The tail gate sits on the diode node, so the amplifier sets its own current. It runs about 60 uA at ss_cold, 200 uA at tt and 500 uA at ff_hot.
xtail tail mirror vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ wide for current and a small Vdsat at ss_cold, and 0.5 um because shorter tails gave less ss_cold current

* INVERTER
xinvp out amp vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ P/N ratio is the duty trim, 1.7/1 centres tt at 1.6 GHz
xinvn out amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vco_d2s
