vcobench supply2
vsupply vdd 0 1.2
.param vctrl=0.43
.end
