VCO clock at mid control
.include ../spice/vco.sp
.include fixture.sp

vsupply vdd 0 {vdd}
.param vctrl={vctrl_mid} tkick=0

.tran 2p 30n 0 2p
.control
save v(clk_out)
run
wrdata clock.dat v(clk_out)
.endc
.end
