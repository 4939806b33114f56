VCO frequency after a step of the core rail
.include ../spice/vco.sp
.include fixture.sp
.include running.sp

* Only the IP's supply steps. The reference and the buffer stay on their own supplies at the corner's vdd.
* The step goes towards the middle of the supply range, so down at the fast corners, which sit at vdd_hi.
vsupply vdd 0 pwl(0 {vdd} {t_step} {vdd} {t_step+100p} {vdd+dv_step})
.param vctrl={vctrl_mid} tkick=0 vdd_start={vdd} t_ramp=1 ring_start={0.7*vdd}
.param t_step=12.0011n dv_step={vdd+0.06 > vdd_hi+1m ? -0.06 : 0.06}

* The step and stop times lie off the 2 ps grid, because ngspice fails with "timestep too small" on a breakpoint on the grid.
.control
save v(xvco.ph3p) v(xvco.ph3n) v(vdd)
tran 2p 63.9991n 0 2p
wrdata rail_step.dat v(xvco.ph3p) v(xvco.ph3n) v(vdd)
.endc
.end
