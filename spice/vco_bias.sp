.subckt vco_bias vdd vss vctrl iref vbp pbias

* REFERENCE MIRROR
* The reference current flows through a resistor string above the mirror diode, so every NMOS cascode
* gate is a tap of iref and stays put when vdd moves. The pin sits near 0.94 V at ss_cold.
xstring_top iref upper_cascode_gate vss rppd w=0.5u l=3u b=3 $ 8 kOhm
xstring_middle upper_cascode_gate cascode_gate vss rppd w=0.5u l=3u b=3 $ 8 kOhm
xstring_bottom cascode_gate iref_gate vss rppd w=0.5u l=4.5u b=3 $ 11 kOhm, leaves the sinks about 0.2 V
xiref_diode iref_gate iref_gate vss vss sg13_lv_nmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 2 uA a finger, long to hold the copies against drain voltage

* PBIAS
xpbias_sink pbias_sink_drain iref_gate vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpbias_cascode pbias cascode_gate pbias_sink_drain vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpbias_diode pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 4 um fingers near weak inversion, so the OTA tail has a low Vdsat

* PMOS CASCODE GATE
xpmos_gate_sink pmos_gate_sink_drain iref_gate vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpmos_gate_cascode pmos_cascode_gate cascode_gate pmos_gate_sink_drain vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpmos_gate_diode pmos_cascode_gate pmos_cascode_gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow for a large Vsg, which leaves the PMOS mirrors under it about 0.2 V

* REFERENCE VOLTAGE
* The reference sink has two cascodes because its drain follows vdd and this kit's NMOS loses about 0.06% of current a millivolt of drain.
xreference_upper_cascode reference_mirror_gate upper_cascode_gate reference_cascode_middle vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xreference_cascode reference_cascode_middle cascode_gate reference_sink_drain vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xreference_sink reference_sink_drain iref_gate vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 4 uA, a fifth of iref
xreference_diode reference_mirror_gate reference_mirror_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xreference_source reference_cascode_source reference_mirror_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xreference_pmos_cascode reference pmos_cascode_gate reference_cascode_source vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xreference_resistor reference vss vss rppd w=0.5u l=35u b=3 $ 73 kOhm, about 0.27 V, which keeps the copy above the control at vctrl_lo at the fast corners

* CONTROL PAIR
* Both devices have a cascode on the top tap, so their drains no longer follow vdd.
xcontrol_cascode difference iref control_drain vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xcontrol control_drain vctrl control_source vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ wide for a low Vgs
xcontrol_resistor control_source vss vss rppd w=1u l=16u b=3 $ 17.5 kOhm, so the control stage reaches about 37 uA under the difference node at ss_cold and vctrl_hi
xcopy_cascode copy_mirror_gate iref copy_cascode_source vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xcopy copy_cascode_source reference copy_source vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ matched to the control device
xcopy_resistor copy_source vss vss rppd w=1u l=16u b=3
xcopy_diode copy_mirror_gate copy_mirror_gate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xcopy_mirror difference copy_mirror_gate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ONE-WAY MIRROR
* The cascode on pmos_cascode_gate holds the mirror's drain at a fixed drop below vdd, as its diode is.
xdifference_diode difference difference vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xdifference_mirror mirror_cascode_source difference vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmirror_cascode sink_gate pmos_cascode_gate mirror_cascode_source vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsink_diode sink_gate sink_gate vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ short, since a large gate slows start-up at vctrl_lo
xcontrol_sink sink_drain sink_gate vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ gain of two halves the current in the control branch

* FLOOR
xfloor sink_drain iref_gate vss vss sg13_lv_nmos w=3u l=2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 3 uA keeps f at vctrl_lo under 0.7 GHz at ff_hot

* CASCODE
* Two cascodes into vbp. One alone let the sink drain move 8 mV over the supply range, which is 0.5% of sink current in this kit.
xupper_cascode vbp upper_cascode_gate cascode_middle vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ in triode at 1.08 V at ss_cold (69 mV at 0.52 V of control), where the lower cascode still holds the sinks
xcascode cascode_middle cascode_gate sink_drain vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* SWING DIODE
xvbp_diode vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter of one load device, so each tail carries eight times the diode current
xvbp_capacitor vbp vdd cap_cmim w=14u l=14u $ kept small because only the floor and control currents pull vbp down after a supply ramp

* WIRE LOADS
* Estimates at 0.12 fF/um. Gate lines that reach several devices get the longer routes.
xwire_iref_gate iref_gate vss cparasitic c=5f
xwire_cascode_gate cascode_gate vss cparasitic c=4f
xwire_upper_cascode_gate upper_cascode_gate vss cparasitic c=3f
xwire_pmos_cascode_gate pmos_cascode_gate vss cparasitic c=4f
xwire_reference_mirror_gate reference_mirror_gate vss cparasitic c=2f
xwire_reference reference vss cparasitic c=2f
xwire_difference difference vss cparasitic c=3f
xwire_control_drain control_drain vss cparasitic c=1f
xwire_control_source control_source vss cparasitic c=2f
xwire_copy_mirror_gate copy_mirror_gate vss cparasitic c=2f
xwire_copy_source copy_source vss cparasitic c=2f
xwire_sink_gate sink_gate vss cparasitic c=2f
xwire_sink_drain sink_drain vss cparasitic c=2f
xwire_cascode_middle cascode_middle vss cparasitic c=1f
.ends vco_bias
