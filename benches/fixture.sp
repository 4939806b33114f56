.include sources.sp

* DEVICE UNDER TEST
xvco vdd 0 vctrl iref clk_out vco

.include kick.sp
