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

* WIRE LOADS
xwcommon common vss cparasitic c=3f
xwmirror mirror vss cparasitic c=2f
.ends vco_ota
