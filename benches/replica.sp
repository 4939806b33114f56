VCO replica low level against the load bias
.include ../spice/vco.sp
.include fixture.sp

vsupply vdd 0 {vdd}
.param vctrl={vctrl_lo} tkick=0 vdd_start={vdd} t_ramp=1
.csparam vctrl_lo={vctrl_lo}
.csparam vctrl_hi={vctrl_hi}

.control
save v(xvco.rep) v(xvco.vbp)
dc vcontrol $&vctrl_lo $&vctrl_hi 0.01
let error = abs(v(xvco.rep) - v(xvco.vbp))
meas dc error_max max error
let error_mv = error_max * 1000
print error_mv
.endc
.end
