vcobench supply4
vsupply vdd 0 1.32
.param vctrl=0.43
.end
