VCO replica low level against the load bias
.include sources.sp

* The blocks are wired as in vco, less the start circuit, whose trigger made each sample of this DC sweep take
* minutes in place of a second. It has no part in the replica's DC level, and hold is tied low, as the start
* circuit leaves it while the ring runs.
vsupply vdd 0 {vdd}
xbias vdd 0 vctrl iref vbp pbias vco_bias
xota vdd 0 rep vbp pbias vbn vco_ota
xcore vdd 0 vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco_core
xd2s vdd 0 ph3p ph3n vbn 0 clk_out vco_d2s
xwires 0 vctrl iref vbp pbias vbn rep ph3p ph3n clk_out vco_wires
.param vctrl={vctrl_lo} tkick=0 vdd_start={vdd} t_ramp=1
.csparam vctrl_lo={vctrl_lo}
.csparam vctrl_hi={vctrl_hi}

.control
save v(rep) v(vbp)
dc vcontrol $&vctrl_lo $&vctrl_hi 0.01
let error = abs(v(rep) - v(vbp))
meas dc error_max max error
let error_mv = error_max * 1000
print error_mv
.endc
.end
