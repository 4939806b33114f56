.subckt vco_d2s vdd vss inp inn out

* INPUT PAIR
xpairp amp inp tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, because stage 4 alone carries it
xpairn mirror inn tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MIRROR LOAD
xdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ narrow and short, which keeps the mirror pole fast and the amp node light
xmirror amp mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ shared drain halves the junction on amp

* TAIL
* The tail gate sits on the diode node, so the amplifier sets its own current.
xtail tail mirror vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ a narrower tail cut the swing at ss_cold and moved the duty

* COUPLING
* The amplifier's mean level moves with mismatch, so it is blocked here and the inverter below switches
* where the waveform crosses its own average.
xcouple gate amp cap_cmim w=6u l=6u $ 54 fF, bottom plate on the driven side

* SELF-BIASED INVERTER
xinvp sharp gate vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u
xinvn sharp gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xfeedback sharp gate vss rhigh w=0.5u l=17u $ about 50 kOhm, 3 ns with the gate node; rhigh for its low capacitance per ohm

* OUTPUT INVERTER
* Its P/N ratio of 2.4 against 1.7 puts its trip point above the mean of sharp, which takes back the high
* time that the first inverter adds at ss_cold.
xoutp out sharp vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u
xoutn out sharp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* WIRE LOADS
xwamp amp vss cparasitic c=4f $ includes the coupling capacitor's bottom plate
xwmirror mirror vss cparasitic c=2f
xwtail tail vss cparasitic c=1f
xwgate gate vss cparasitic c=2f
xwsharp sharp vss cparasitic c=2f
.ends vco_d2s
