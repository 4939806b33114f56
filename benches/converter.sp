VCO converter loop gain
.include loop_cells.spice

* BALANCED RING
* loop_cells.spice holds the top with the converter opened at the inverter's gates and hold low, and 0 V
* sources that join every ring node to ph0p. The DC point is then the crossing of a balanced ring, which the
* ring's latched states cannot take over.
vsupply vdd 0 {vdd}
vinject forward back dc 0 ac 1
iinject 0 forward dc 0 ac 0
.param vctrl={vctrl_lo} vdd_start={vdd} t_ramp=1
.csparam vctrl_mid={vctrl_mid}
.csparam vctrl_hi={vctrl_hi}

* LOOP GAIN
* A gate is not a high impedance at gigahertz, so T comes from a voltage and a current injection at the
* break: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(back)/v(forward) and Ti the ratio of the injected
* current's shares into the back and forward sides. Plots ac1 to ac6 hold the voltage and current
* injections at the low, mid and high control in turn.
.control
save back forward vinject#branch xvco.xd2s.tail xvco.xd2s.tailsource xvco.ph3p
op
let tail_ua = 1e6 * @n.xvco.xd2s.xtail.nsg13_lv_nmos[ids]
let tail_vds_mv = 1000 * (v(xvco.xd2s.tail) - v(xvco.xd2s.tailsource))
let tail_vdsat_mv = 1000 * @n.xvco.xd2s.xtail.nsg13_lv_nmos[vdss]
let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
let crossing_v = v(xvco.ph3p)
echo "tail_lo_ua = $&tail_ua"
echo "tail_vds_lo_mv = $&tail_vds_mv"
echo "tail_vdsat_lo_mv = $&tail_vdsat_mv"
echo "tail_margin_lo_mv = $&tail_margin_mv"
echo "crossing_lo_v = $&crossing_v"
alter @vinject[acmag]=1
alter @iinject[acmag]=0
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
op
let tail_ua = 1e6 * @n.xvco.xd2s.xtail.nsg13_lv_nmos[ids]
let tail_vds_mv = 1000 * (v(xvco.xd2s.tail) - v(xvco.xd2s.tailsource))
let tail_vdsat_mv = 1000 * @n.xvco.xd2s.xtail.nsg13_lv_nmos[vdss]
let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
let crossing_v = v(xvco.ph3p)
echo "tail_mid_ua = $&tail_ua"
echo "tail_vds_mid_mv = $&tail_vds_mv"
echo "tail_vdsat_mid_mv = $&tail_vdsat_mv"
echo "tail_margin_mid_mv = $&tail_margin_mv"
echo "crossing_mid_v = $&crossing_v"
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
op
let tail_ua = 1e6 * @n.xvco.xd2s.xtail.nsg13_lv_nmos[ids]
let tail_vds_mv = 1000 * (v(xvco.xd2s.tail) - v(xvco.xd2s.tailsource))
let tail_vdsat_mv = 1000 * @n.xvco.xd2s.xtail.nsg13_lv_nmos[vdss]
let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
let crossing_v = v(xvco.ph3p)
echo "tail_hi_ua = $&tail_ua"
echo "tail_vds_hi_mv = $&tail_vds_mv"
echo "tail_vdsat_hi_mv = $&tail_vdsat_mv"
echo "tail_margin_hi_mv = $&tail_margin_mv"
echo "crossing_hi_v = $&crossing_v"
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
