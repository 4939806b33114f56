vcobench supply3
vsupply vdd 0 1.26
.param vctrl=0.43
.end
