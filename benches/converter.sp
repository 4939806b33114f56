VCO converter loop gain
.include converter_cells.spice

* LOOP BROKEN AT A GATE
* The blocks are wired as in vco, with the converter opened at the gates of one loop. A gate is not a high
* impedance at gigahertz, so the loop gain is taken from a voltage and a current injection at the break:
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(back)/v(forward) and Ti the ratio of the injected current's
* shares into the back and forward sides.
vsupply vdd 0 {vdd}
xbias vdd 0 vctrl iref vbp pbias vco_bias
xota vdd 0 rep vbp pbias vbn vco_ota
xcore vdd 0 vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco_core
xd2s vdd 0 ph3p ph3n clk_out forward back vco_d2s_open
vinject forward back dc 0 ac 1
iinject 0 forward dc 0 ac 0
xwires 0 vctrl iref vbp pbias vbn rep ph3p ph3n clk_out vco_wires
.param vctrl={vctrl_lo} vdd_start={vdd} t_ramp=1
.csparam vctrl_mid={vctrl_mid}
.csparam vctrl_hi={vctrl_hi}

* Plots ac1 to ac6 hold the voltage and current injections at the low, mid and high control in turn.
.control
save back forward vinject#branch
ac dec 40 1k 100G
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 100G
let tv = -ac1.back/ac1.forward
let ti = vinject#branch/(1 - vinject#branch)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
wrdata loop_lo.dat gain_db phase_deg

alter vcontrol dc=$&vctrl_mid
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 1k 100G
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 100G
let tv = -ac3.back/ac3.forward
let ti = vinject#branch/(1 - vinject#branch)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
wrdata loop_mid.dat gain_db phase_deg

alter vcontrol dc=$&vctrl_hi
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 1k 100G
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 100G
let tv = -ac5.back/ac5.forward
let ti = vinject#branch/(1 - vinject#branch)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
wrdata loop_hi.dat gain_db phase_deg
.endc
.end
