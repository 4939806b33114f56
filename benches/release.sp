VCO release from a still ring
.include ../spice/vco.sp
.include fixture.sp

* STILL PATTERN
* Stages 1 and 3 both high and stages 2 and 4 both low, the state that the slow corners settle in. The start
* circuit begins idle, with its sense node low.
.ic v(xvco.ph0p)={vdd_ip-0.05} v(xvco.ph0n)={vdd_ip-0.05} v(xvco.ph2p)={vdd_ip-0.05} v(xvco.ph2n)={vdd_ip-0.05}
.ic v(xvco.ph1p)=0.5 v(xvco.ph1n)=0.5 v(xvco.ph3p)=0.5 v(xvco.ph3n)=0.5
.ic v(xvco.xstart.sense)=0

* Only the IP's supply and the control move between runs. The reference and the buffer stay at the corner's vdd.
vsupply vdd 0 {vdd_ip}
.param vdd_ip={vdd_lo} vctrl={vctrl_hi} tkick=0 vdd_start={vdd} t_ramp=1
.csparam vdd_lo={vdd_lo} vdd_hi={vdd_hi} vctrl_hi={vctrl_hi}

* The stop time lies off the 2 ps grid, because ngspice fails with "timestep too small" on a round-off step at a stop on the grid.
.control
save v(xvco.ph3p) v(xvco.ph3n) v(clk_out) v(xvco.xstart.kick) v(xvco.hold)
tran 2p 39.9991n 0 5p
wrdata release_lo_hi.dat v(xvco.ph3p) v(xvco.ph3n) v(clk_out) v(xvco.xstart.kick) v(xvco.hold)
alterparam vctrl=$&vdd_lo
reset
tran 2p 39.9991n 0 5p
wrdata release_lo_vdd.dat v(xvco.ph3p) v(xvco.ph3n) v(clk_out) v(xvco.xstart.kick) v(xvco.hold)
alterparam vdd_ip=$&vdd_hi
alterparam vctrl=$&vctrl_hi
reset
tran 2p 39.9991n 0 5p
wrdata release_hi_hi.dat v(xvco.ph3p) v(xvco.ph3n) v(clk_out) v(xvco.xstart.kick) v(xvco.hold)
alterparam vctrl=$&vdd_hi
reset
tran 2p 39.9991n 0 5p
wrdata release_hi_vdd.dat v(xvco.ph3p) v(xvco.ph3n) v(clk_out) v(xvco.xstart.kick) v(xvco.hold)
.endc
.end
