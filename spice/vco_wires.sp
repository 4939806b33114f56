.subckt vco_wires vss vctrl iref vbp pbias vbn rep ph3p ph3n clk_out

* ROUTES BETWEEN BLOCKS
* Estimates at 0.12 fF/um. The ring's own nets carry theirs in vco_core_wires.
xwvctrl vctrl vss cparasitic c=4f
xwiref iref vss cparasitic c=4f
xwvbp vbp vss cparasitic c=6f
xwpbias pbias vss cparasitic c=3f
xwvbn vbn vss cparasitic c=6f
xwrep rep vss cparasitic c=4f
xwph3p ph3p vss cparasitic c=3f $ out of the core to the converter
xwph3n ph3n vss cparasitic c=3f
xwclk clk_out vss cparasitic c=5f
.ends vco_wires
