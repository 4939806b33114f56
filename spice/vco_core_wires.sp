.subckt vco_core_wires vss vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n

* RING WIRING
* Taken from Magic's extraction of the drawn core. Schematic runs alone include them.
xw0p ph0p vss cparasitic c=7f
xw0n ph0n vss cparasitic c=7f
xw1p ph1p vss cparasitic c=7f
xw1n ph1n vss cparasitic c=7f
xw2p ph2p vss cparasitic c=7f
xw2n ph2n vss cparasitic c=7f
xw3p ph3p vss cparasitic c=10f $ runs back to stage 1
xw3n ph3n vss cparasitic c=10f

* BIAS SPINES
xwvbn vbn vss cparasitic c=100f $ the tail gates' line along the row
xwvbp vbp vss cparasitic c=19f
xwrep rep vss cparasitic c=4f
.ends vco_core_wires
