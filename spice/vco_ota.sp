.subckt vco_ota vdd vss rep vbp pbias vbn

* TAIL
xtail common pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ 15 uA, near weak inversion for a low Vdsat when vbp is high at ff_hot

* INPUT PAIR
* The wells are tied to the common source so that the pair has no body effect and still fits under vdd at ff_hot with vbp near 0.98 V.
xinrep mirror rep common common sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ weak inversion keeps Vsg near 0.22 V at ff_hot
xinvbp vbn vbp common common sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* MIRROR LOAD
xmirrordiode mirror mirror vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for output resistance
xmirrorout vbn mirror vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMPENSATION
xcomp vbn vss cap_cmim w=20u l=20u $ dominant pole at vbn, beside the five tail gates

* START-UP SINKS
* After a ramp only the 3 uA floor pulls vbp down from vdd, and the OTA has no room until vbp is below about
* 0.65 V at ss_cold. The gate is charged through the capacitor by the ramp and has no DC pull-up, so the sinks
* carry no current once the reset has discharged it.
xstart_capacitor vdd start_gate cap_cmim w=6u l=6u $ about four times the gate load, so a ramp leaves the gate near 0.85 of vdd
xstart_sink_upper vbp start_gate start_sink_middle vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a stack of short devices leaks 1.7 nA at ff_hot with the gate at 0 V, one 0.3/0.5 um device 17.5 nA
xstart_sink_lower start_sink_middle start_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_pbias_upper pbias start_gate start_pbias_middle vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lets the OTA tail conduct fully while vbp comes down
xstart_pbias_lower start_pbias_middle start_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_reset start_gate mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on the mirror, which rises once the pair conducts, because vbn at ff_hot and vctrl_lo is under 0.2 V

* WIRE LOADS
xwcommon common vss cparasitic c=3f
xwmirror mirror vss cparasitic c=2f
.ends vco_ota
