* LVS compares the drawn core, which carries its own wiring, so the schematic's estimate of it is empty here.
.subckt vco_core_wires vss vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
.ends vco_core_wires
