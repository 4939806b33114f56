* Stand-in for vco_bias with a known supply shift: a kit PMOS diode on vbp and a sink whose current
* moves by SHIFT_MID percent from 1.08 to 1.32 V at 0.5 V of control, SHIFT_LOW elsewhere in 0.3 to
* 0.6 V, and SHIFT_TOP at 0.7 and 0.8 V, which the figure leaves out.
.subckt vco_bias vdd vss vctrl iref vbp pbias
xvbp_diode vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
bsink vbp vss i = SINK * (1 + 0.01 * ((v(vctrl) > 0.45 && v(vctrl) < 0.55) ? SHIFT_MID : ((v(vctrl) > 0.65) ? SHIFT_TOP : SHIFT_LOW)) * (v(vdd) - 1.08) / 0.24)
rpbias pbias vss 1meg
riref iref vss 10k
.ends vco_bias
