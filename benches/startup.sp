VCO start-up from a supply ramp
.include ../spice/vco.sp
.include fixture.sp

* Every supply ramps from 0 in 20 ns, the reference's and the buffer's too. The kick comes at the end of the ramp.
vsupply vdd 0 pwl(0 {vdd_start} {t_ramp} {vdd})
.param vctrl={vctrl_lo} tkick=20n vdd_start=0 t_ramp=20n
.csparam vctrl_hi={vctrl_hi}

* The stop times lie off the 2 ps grid, because ngspice fails with "timestep too small" on a round-off step at a stop on the grid.
.control
save v(clk_out) v(xvco.vbn)
tran 2p 249.9991n 0 2p
wrdata startup_lo.dat v(clk_out) v(xvco.vbn)
alter vcontrol dc=$&vctrl_hi
tran 2p 249.9991n 0 2p
wrdata startup_hi.dat v(clk_out) v(xvco.vbn)
.endc
.end
