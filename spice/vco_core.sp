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
* Estimates for a row of five cells about 60 um long, at 0.12 fF/um on Metal2.
xw0p ph0p vss cparasitic c=3f
xw0n ph0n vss cparasitic c=3f
xw1p ph1p vss cparasitic c=3f
xw1n ph1n vss cparasitic c=3f
xw2p ph2p vss cparasitic c=3f
xw2n ph2n vss cparasitic c=3f
xw3p ph3p vss cparasitic c=5f $ longer run back to stage 1 and out to the converter
xw3n ph3n vss cparasitic c=5f
xwvbp vbp vss cparasitic c=8f $ spine along the row
xwvbn vbn vss cparasitic c=8f
xwrep rep vss cparasitic c=2f
xwrephigh rephigh vss cparasitic c=1f
.ends vco_core
