VCO clock at mid control
.include ../spice/vco.sp
.include fixture.sp
.include running.sp

vsupply vdd 0 {vdd}
.param vctrl={vctrl_mid} tkick=0 vdd_start={vdd} t_ramp=1 ring_start={0.7*vdd}

* The stop time lies off the 2 ps grid, because ngspice fails with "timestep too small" on a round-off step at a stop on the grid.
.tran 2p 29.9991n 0 2p
.control
save v(clk_out)
run
wrdata clock.dat v(clk_out)
.endc
.end
