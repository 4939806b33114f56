.subckt vco_core vdd vss vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n

* RING
xstage1 vdd vss ph3n ph3p ph0p ph0n vbp vbn vco_delay $ crossed input closes the ring with one inversion
xstage2 vdd vss ph0p ph0n ph1p ph1n vbp vbn vco_delay
xstage3 vdd vss ph1p ph1n ph2p ph2n vbp vbn vco_delay
xstage4 vdd vss ph2p ph2n ph3p ph3n vbp vbn vco_delay

* REPLICA
* Input held fully switched, so rep is the low level that every stage reaches.
xreplica vdd vss vdd vbp rephigh rep vbp vbn vco_delay

* WIRE LOADS
* The drawn core carries its own wiring, so LVS and the extracted netlist see an empty vco_core_wires.
xwires vss vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco_core_wires

.ends vco_core
