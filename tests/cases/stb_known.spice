* Stand-ins for the blocks of the stb bench with a known replica loop: the OTA is a gain of 100 with a
* 10 kOhm and 1 pF pole at vbn, the core a gain of -1 from vbn to rep through RSOURCE, and the OTA's
* input carries 1 pF, so that rep is no low impedance against it at high frequency.
.subckt vco_bias vdd vss vctrl iref vbp pbias
vvbp vbp vss 0.6
rpbias pbias vss 1meg
riref iref vss 10k
rvctrl vctrl vss 1meg
.ends vco_bias

.subckt vco_ota vdd vss rep vbp pbias vbn
cinput rep vss 1p
egain gain vss rep vbp 100
rpole gain vbn 10k
cpole vbn vss 1p
.ends vco_ota

.subckt vco_core vdd vss vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
vlevel level vss 1.2
ecore swing level vbn vss -1
rsource swing rep RSOURCE
rph3p ph3p vss 1meg
rph3n ph3n vss 1meg
.ends vco_core

.subckt vco_d2s vdd vss inp inn vbn hold out
rout out vss 1meg
.ends vco_d2s

.subckt vco_start vdd vss ph0p ph0n ph2p ph2n ph3p ph3n hold
rhold hold vss 1meg
.ends vco_start

.subckt sg13g2_buf_8 X A VDD VSS
rbuffer A X 1meg
.ends sg13g2_buf_8
