VCO replica loop gain
.include sources.sp

* LOOP BROKEN AT THE OTA INPUT
* The blocks are wired as in vco, with a 0 V source between rep and the OTA input. The OTA input is a gate,
* so voltage injection alone gives the loop gain T = -v(rep)/v(rep_ota).
vsupply vdd 0 {vdd}
xbias vdd 0 vctrl iref vbp pbias vco_bias
xota vdd 0 rep_ota vbp pbias vbn vco_ota
xcore vdd 0 vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco_core
xd2s vdd 0 ph3p ph3n clk_out vco_d2s
vinject rep_ota rep dc 0 ac 1
xwvctrl vctrl 0 cparasitic c=4f
xwiref iref 0 cparasitic c=4f
xwvbp vbp 0 cparasitic c=6f
xwpbias pbias 0 cparasitic c=3f
xwvbn vbn 0 cparasitic c=6f
xwrep rep 0 cparasitic c=4f
xwph3p ph3p 0 cparasitic c=3f
xwph3n ph3n 0 cparasitic c=3f
xwclk clk_out 0 cparasitic c=5f
.param vctrl={vctrl_lo} vdd_start={vdd} t_ramp=1
.csparam vctrl_lo={vctrl_lo}
.csparam vctrl_mid={vctrl_mid}
.csparam vctrl_hi={vctrl_hi}

.control
save v(rep) v(rep_ota)
ac dec 40 1k 10G
let gain_db = db(-v(rep)/v(rep_ota))
let phase_deg = 180/pi*cph(-v(rep)/v(rep_ota))
wrdata stb_lo.dat gain_db phase_deg
alter vcontrol dc=$&vctrl_mid
ac dec 40 1k 10G
let gain_db = db(-v(rep)/v(rep_ota))
let phase_deg = 180/pi*cph(-v(rep)/v(rep_ota))
wrdata stb_mid.dat gain_db phase_deg
alter vcontrol dc=$&vctrl_hi
ac dec 40 1k 10G
let gain_db = db(-v(rep)/v(rep_ota))
let phase_deg = 180/pi*cph(-v(rep)/v(rep_ota))
wrdata stb_hi.dat gain_db phase_deg
.endc
.end
