.subckt vco_bias vdd vss vctrl iref vbp pbias

* REFERENCE MIRROR
xirefdiode iref iref vss vss sg13_lv_nmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 2 uA a finger, long to hold the copies against drain voltage
xpbiassink pbias iref vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two fingers
xpbiasdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 4 um fingers near weak inversion, so the OTA tail has a low Vdsat

* REFERENCE VOLTAGE
* The reference has its own 2 um mirror with a cascoded sink, because a reference that moved with vdd moved the copy current by a third at mid control.
xrefcascode refgate cascode refsinkdrain vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrefsink refsinkdrain iref vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 4 uA, a fifth of iref
xrefdiode refgate refgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ long, so the source sees little of its drain voltage
xrefsource reference refgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrref reference vss vss rppd w=0.5u l=28u b=3 $ 58 kOhm, about 0.28 V at every corner, which sits with the control threshold at ss_cold

* CONTROL PAIR
* The copy current is subtracted at the difference node, never at vbp, so a copy current larger than the control current is clipped by the one-way mirror and cannot eat the floor.
xcontrol difference vctrl controlsource vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 2 um for output resistance, since its drain follows vdd; wide for a low Vgs
xrcontrol controlsource vss vss rppd w=1u l=22u b=3 $ 24 kOhm sets about 300 uA a stage at ss_cold and vctrl 0.85 V
xcopy copydrain reference copysource vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ matched to the control device
xrcopy copysource vss vss rppd w=1u l=22u b=3
xcopydiode copydrain copydrain vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xcopysource difference copydrain vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ONE-WAY MIRROR
xdifferencediode difference difference vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ wide for a low Vsg, the control device needs the headroom at ss_cold; short, because its gate settles on a clipped current at vctrl_lo
xdifferencemirror sinkgate difference vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsinkdiode sinkgate sinkgate vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ short, since the cascode holds the sink drain and a large gate slows start-up at vctrl_lo
xcontrolsink sinkdrain sinkgate vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ gain of two halves the current in the control branch

* FLOOR
xfloor sinkdrain iref vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 4 uA nominal gives about 45 uA a stage at ff_hot

* CASCODE
* The control and floor sinks reach vbp through one cascode. vbp follows vdd, and without it the sinks' drain voltage moved the tail current by 8% across the supply range at ss_cold.
xcascodesource cascode pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcascodediode cascode cascode vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long and narrow, so the gate sits near 0.58 V and the sinks keep 0.16 V at ss_cold
xcascode vbp cascode sinkdrain vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ wide for a 0.1 V Vdsat under vbp at 0.36 V (ss_cold, vctrl_hi)

* SWING DIODE
xvbpdiode vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter of one load device, so each tail carries eight times the diode current
xcvbp vbp vdd cap_cmim w=14u l=14u $ kept small because only the floor and control currents pull vbp down after a supply ramp
.ends vco_bias
