VCO replica loop gain
.include sources.sp

* LOOP BROKEN AT THE OTA INPUT
* The blocks are wired as in vco, with a 0 V source between rep and the OTA input. The OTA's input pair
* is no high impedance against rep at gigahertz, where voltage injection alone reads the ratio of the two
* impedances as loop gain, so T is taken from a voltage and a current injection at the break:
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(rep)/v(rep_ota) and Ti the ratio of the injected current's
* shares into the rep and OTA sides.
vsupply vdd 0 {vdd}
xbias vdd 0 vctrl iref vbp pbias vco_bias
xota vdd 0 rep_ota vbp pbias vbn vco_ota
xcore vdd 0 vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco_core
xd2s vdd 0 ph3p ph3n vbn hold clk_out vco_d2s
xstart vdd 0 ph0p ph0n ph2p ph2n ph3p ph3n hold vco_start
vinject rep_ota rep dc 0 ac 1
iinject 0 rep_ota dc 0 ac 0
xwires 0 vctrl iref vbp pbias vbn rep ph3p ph3n clk_out vco_wires
.param vctrl={vctrl_lo} vdd_start={vdd} t_ramp=1
.csparam vctrl_mid={vctrl_mid}
.csparam vctrl_hi={vctrl_hi}

* Plots ac1 to ac6 hold the voltage and current injections at the low, mid and high control in turn.
.control
save v(rep) v(rep_ota) vinject#branch
ac dec 40 1k 10G
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 10G
let tv = -ac1.v(rep)/ac1.v(rep_ota)
let ti = vinject#branch/(1 - vinject#branch)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
wrdata stb_lo.dat gain_db phase_deg

alter vcontrol dc=$&vctrl_mid
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 1k 10G
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 10G
let tv = -ac3.v(rep)/ac3.v(rep_ota)
let ti = vinject#branch/(1 - vinject#branch)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
wrdata stb_mid.dat gain_db phase_deg

alter vcontrol dc=$&vctrl_hi
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 1k 10G
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 10G
let tv = -ac5.v(rep)/ac5.v(rep_ota)
let ti = vinject#branch/(1 - vinject#branch)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
wrdata stb_hi.dat gain_db phase_deg
.endc
.end
