.subckt vco vdd vss vctrl iref clk_out

* BLOCKS
xbias vdd vss vctrl iref vbp pbias vco_bias
xota vdd vss rep vbp pbias vbn vco_ota
xcore vdd vss vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco_core
xd2s vdd vss ph3p ph3n vbn hold clk_out vco_d2s
xstart vdd vss ph0p ph0n ph2p ph2n ph3p ph3n hold vco_start

* WIRE LOADS
xwires vss vctrl iref vbp pbias vbn rep ph3p ph3n clk_out vco_wires
.ends vco
