VCO start-up after a slow supply ramp
.include ../spice/vco.sp
.include fixture.sp

* Every supply ramps from 0 in 2 us, the reference's and the buffer's too, at mid control, at vctrl_hi and with
* the control at the final VDD. No kick is given, so the ring either starts on its own or is started by the
* start circuit.
vsupply vdd 0 pwl(0 {vdd_start} {t_ramp} {vdd})
.param vctrl={vctrl_mid} tkick=1 vdd_start=0 t_ramp=2u
.csparam vctrl_hi={vctrl_hi} vdd_end={vdd}

* One maximum step for the whole run: the ramp needs no finer one, and once the ring runs the truncation error
* sets steps of a few ps. The stop times lie off the grid, because ngspice fails with "timestep too small" on a
* round-off step at a stop on the grid.
.control
save v(clk_out)
tran 50p 2.2000091u 0 50p
wrdata slow_ramp_mid.dat v(clk_out)
alterparam vctrl=$&vctrl_hi
reset
tran 50p 2.2000091u 0 50p
wrdata slow_ramp_hi.dat v(clk_out)
alterparam vctrl=$&vdd_end
reset
tran 50p 2.2000091u 0 50p
wrdata slow_ramp_vdd.dat v(clk_out)
.endc
.end
