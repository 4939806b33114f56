vcobench supply0
vsupply vdd 0 1.08
.param vctrl=0.43
.end
