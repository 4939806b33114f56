VCO frequency at both ends of the control range
.include ../spice/vco.sp
.include fixture.sp
.include running.sp

vsupply vdd 0 {vdd}
.param vctrl={vctrl_lo} tkick=0 vdd_start={vdd} t_ramp=1 ring_start={0.7*vdd}
.csparam vctrl_hi={vctrl_hi}

* The stop times lie off the 2 ps grid, because ngspice fails with "timestep too small" on a round-off step at a stop on the grid.
* The bottom of the range runs near 0.2 GHz at ss_cold, so its run is longer to hold six rising edges.
.control
save v(clk_out) v(clk_buf)
tran 2p 39.9991n 0 2p
wrdata tune_lo.dat v(clk_out) v(clk_buf)
alter vcontrol dc=$&vctrl_hi
tran 2p 29.9991n 0 2p
wrdata tune_hi.dat v(clk_out) v(clk_buf)
.endc
.end
