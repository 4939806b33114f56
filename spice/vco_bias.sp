.subckt vco_bias vdd vss vctrl iref vbp pbias

* REFERENCE MIRROR
* The reference current flows through a resistor string above the mirror diode, so every NMOS cascode
* gate is a tap of iref and stays put when vdd moves. The pin sits near 0.94 V at ss_cold.
xrcontrolcascode iref uppergate vss rppd w=0.5u l=3u b=3 $ 8 kOhm
xruppercascode uppergate cascodegate vss rppd w=0.5u l=3u b=3 $ 8 kOhm
xrcascode cascodegate irefgate vss rppd w=0.5u l=4.5u b=3 $ 11 kOhm, leaves the sinks about 0.2 V
xirefdiode irefgate irefgate vss vss sg13_lv_nmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 2 uA a finger, long to hold the copies against drain voltage

* PBIAS
xpbiassink pbiassinkdrain irefgate vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpbiascascode pbias cascodegate pbiassinkdrain vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpbiasdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 4 um fingers near weak inversion, so the OTA tail has a low Vdsat

* PMOS CASCODE GATE
xpcassink pcassinkdrain irefgate vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpcascascode pcas cascodegate pcassinkdrain vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpcasdiode pcas pcas vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow for a large Vsg, which leaves the PMOS mirrors under it about 0.2 V

* REFERENCE VOLTAGE
* The reference sink has two cascodes because its drain follows vdd and this kit's NMOS loses about 0.06% of current a millivolt of drain.
xrefuppercascode refgate uppergate refmiddle vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrefcascode refmiddle cascodegate refsinkdrain vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrefsink refsinkdrain irefgate vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 4 uA, a fifth of iref
xrefdiode refgate refgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefsource refcascodesource refgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefcascodep reference pcas refcascodesource vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrref reference vss vss rppd w=0.5u l=35u b=3 $ 73 kOhm, about 0.27 V, which keeps the copy above the control at vctrl_lo at the fast corners

* CONTROL PAIR
* Both devices have a cascode on the top tap, so their drains no longer follow vdd.
xcontrolcascode difference iref controldrain vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xcontrol controldrain vctrl controlsource vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ wide for a low Vgs
xrcontrol controlsource vss vss rppd w=1u l=16u b=3 $ 17.5 kOhm, so the control stage reaches about 37 uA under the difference node at ss_cold and vctrl_hi
xcopycascode copydrain iref copycascodesource vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xcopy copycascodesource reference copysource vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ matched to the control device
xrcopy copysource vss vss rppd w=1u l=16u b=3
xcopydiode copydrain copydrain vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xcopysource difference copydrain vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ONE-WAY MIRROR
* The cascode on pcas holds the mirror's drain at a fixed drop below vdd, as its diode is.
xdifferencediode difference difference vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xdifferencemirror mirrorcascodesource difference vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmirrorcascode sinkgate pcas mirrorcascodesource vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsinkdiode sinkgate sinkgate vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ short, since a large gate slows start-up at vctrl_lo
xcontrolsink sinkdrain sinkgate vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ gain of two halves the current in the control branch

* FLOOR
xfloor sinkdrain irefgate vss vss sg13_lv_nmos w=3u l=2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 3 uA keeps f at vctrl_lo under 0.7 GHz at ff_hot

* CASCODE
* Two cascodes into vbp. One alone let the sink drain move 8 mV over the supply range, which is 0.5% of sink current in this kit.
xuppercascode vbp uppergate cascodemiddle vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ in triode at 1.08 V at ss_cold (69 mV at 0.52 V of control), where the lower cascode still holds the sinks
xcascode cascodemiddle cascodegate sinkdrain vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* SWING DIODE
xvbpdiode vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter of one load device, so each tail carries eight times the diode current
xcvbp vbp vdd cap_cmim w=14u l=14u $ kept small because only the floor and control currents pull vbp down after a supply ramp

* WIRE LOADS
* Estimates at 0.12 fF/um. Gate lines that reach several devices get the longer routes.
xwirefgate irefgate vss cparasitic c=5f
xwcascodegate cascodegate vss cparasitic c=4f
xwuppergate uppergate vss cparasitic c=3f
xwpcas pcas vss cparasitic c=4f
xwrefgate refgate vss cparasitic c=2f
xwreference reference vss cparasitic c=2f
xwdifference difference vss cparasitic c=3f
xwcontroldrain controldrain vss cparasitic c=1f
xwcontrolsource controlsource vss cparasitic c=2f
xwcopydrain copydrain vss cparasitic c=2f
xwcopysource copysource vss cparasitic c=2f
xwsinkgate sinkgate vss cparasitic c=2f
xwsinkdrain sinkdrain vss cparasitic c=2f
xwcascodemiddle cascodemiddle vss cparasitic c=1f
.ends vco_bias
