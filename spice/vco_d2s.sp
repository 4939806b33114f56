.subckt vco_d2s vdd vss inp inn out

* INPUT PAIR
xpairp amp inp tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, because stage 4 alone carries it
xpairn mirror inn tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MIRROR LOAD
xdiode mirror mirror vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ wide, so its own gm outgrows the fixed load on the mirror node
xmirror amp mirror vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ drains inside, so amp carries the smaller junction

* TAIL
* The tail gate takes the diode node's mean through a resistor, with the tail's own gate as the capacitor.
* Tied straight to the diode node, that gate loaded the mirror pole, and the amplifier could not follow the
* ring above about 2 GHz at ss_cold.
xtail tail tailgate vss vss sg13_lv_nmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ wide for current at ss_cold, where the self-bias leaves it little overdrive
xfilter mirror tailgate vss rhigh w=0.5u l=7u $ about 20 kOhm, a few ns with the tail gate

* COUPLING
* The amplifier's mean level moves with mismatch, so it is blocked here and the inverter below switches
* where the waveform crosses its own average.
xcouple gate amp cap_cmim w=6u l=6u $ 54 fF, bottom plate on the driven side

* SELF-BIASED INVERTER
xinvp sharp gate vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u
xinvn sharp gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xfeedback sharp gate vss rhigh w=0.5u l=17u $ about 50 kOhm, 3 ns with the gate node; rhigh for its low capacitance per ohm

* OUTPUT INVERTER
* Its P/N ratio of 2.0 against 1.7 puts its trip point above the mean of sharp. That gives back the high time
* that the mirror's delay takes from the amplifier's rising edge.
xoutp out sharp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xoutn out sharp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* WIRE LOADS
xwamp amp vss cparasitic c=4f $ includes the coupling capacitor's bottom plate
xwmirror mirror vss cparasitic c=2f
xwtail tail vss cparasitic c=2f
xwtailgate tailgate vss cparasitic c=1f
xwgate gate vss cparasitic c=2f
xwsharp sharp vss cparasitic c=2f
.ends vco_d2s
