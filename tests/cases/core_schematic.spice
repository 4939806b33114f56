* A ring core in the form of the schematic vco_core
.subckt vco_core vdd vss vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
xstage1 vdd vss ph3n ph3p ph0p ph0n vbp vbn vco_delay $ crossed input closes the ring
xstage2 vdd vss ph0p ph0n ph1p ph1n vbp vbn vco_delay
xstage3 vdd vss ph1p ph1n ph2p ph2n vbp vbn vco_delay
xstage4 vdd vss ph2p ph2n ph3p ph3n vbp vbn vco_delay
xreplica vdd vss vdd vbp rephigh rep vbp vbn vco_delay
.ends vco_core
