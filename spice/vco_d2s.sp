.subckt vco_d2s vdd vss inp inn vbn hold out

* INPUT PAIR
xpairp amp inp tail vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ lowest Vgs at the crossing of the lengths tried (0.13 to 0.4 um), so the tail keeps its headroom at ss
xpairn mirror inn tail vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* MIRROR LOAD
xdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 8 um spread the duty over the corners further and 2 um gained nothing
xmirror amp mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* TAIL
* The tail is a copy of the ring's own tails on vbn, so the amplifier's current follows the ring's rather than
* the supply. Its gate must stay on vbn with no filter or switch, because vbn also sets every ring tail.
xtail tail vbn tailsource vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 8 of the ring tail's 32 fingers of 2/0.5 um; 6 fingers gave more headroom but 54% duty at ss_cold

* HOLD
xholdp holdlow hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdn holdlow hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The amplifier is cut at the tail's source, so amp floats up beside gate and the coupling capacitor keeps
* its running charge. Cut at the top, amp fell to 0 V while held and on release pushed gate above VDD, and
* clk_out stayed high for about 6 ns before a runt pulse.
xtailswitch tailsource holdlow vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ about 9 mV across it when running

* COUPLING
* The amplifier's mean level moves with mismatch, so it is blocked here and the inverter below switches
* where the waveform crosses its own average.
xcouple gate amp cap_cmim w=6u l=6u $ 54 fF, bottom plate on the driven side

* SELF-BIASED INVERTER
* While held, the footer opens the pull-down and sharp is pulled high, so gate follows sharp up through the
* feedback resistor and no current flows in the inverter or the resistor.
xinvp sharp gate vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u
xinvn sharp gate foot vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xfoot foot holdlow vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ twice the inverter's NMOS, so it adds little to the falling edge
xpullup sharp holdlow vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfeedback sharp gate vss rhigh w=0.5u l=17u $ about 50 kOhm, 3 ns with the gate node; rhigh for its low capacitance per ohm

* OUTPUT INVERTER
* Its P/N ratio of 1.85 against 1.7 puts its trip point above the mean of sharp. That gives back the high time
* that the mirror's delay takes from the amplifier's rising edge. The ratio moves every corner together (about
* 1.1% of duty from 2.0 to 1.7) and centres ss_cold and ff_hot, the two ends of the spread.
xoutp out sharp vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=2 as=1.258p ad=0.703p ps=8.76u pd=4.46u
xoutn out sharp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* WIRE LOADS
xwamp amp vss cparasitic c=4f $ includes the coupling capacitor's bottom plate
xwmirror mirror vss cparasitic c=2f
xwtail tail vss cparasitic c=2f
xwtailsource tailsource vss cparasitic c=2f
xwgate gate vss cparasitic c=2f
xwsharp sharp vss cparasitic c=2f
xwholdlow holdlow vss cparasitic c=1f
.ends vco_d2s
