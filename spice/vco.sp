.subckt vco vdd vss vctrl iref clk_out

* BLOCKS
xbias vdd vss vctrl iref vbp pbias vco_bias
xota vdd vss rep vbp pbias vbn vco_ota
xcore vdd vss vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco_core
xd2s vdd vss ph3p ph3n clk_out vco_d2s

* WIRE LOADS
* Estimates for the routes between blocks, at 0.12 fF/um. Ring nets inside the core carry their own.
xwvctrl vctrl vss cparasitic c=4f
xwiref iref vss cparasitic c=4f
xwvbp vbp vss cparasitic c=6f
xwpbias pbias vss cparasitic c=3f
xwvbn vbn vss cparasitic c=6f
xwrep rep vss cparasitic c=4f
xwph3p ph3p vss cparasitic c=3f
xwph3n ph3n vss cparasitic c=3f
xwclk clk_out vss cparasitic c=5f
.ends vco
