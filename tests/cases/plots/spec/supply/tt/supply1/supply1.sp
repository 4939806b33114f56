vcobench supply1
vsupply vdd 0 1.14
.param vctrl=0.43
.end
