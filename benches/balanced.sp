VCO release from a balanced ring with small offsets
.include ../spice/vco.sp
.include fixture.sp

* BALANCED START
* Every ring node starts near the crossing level, VDD - 0.35 V, with its own offset of a few mV. The start
* circuit begins idle. The offsets are seeded draws of 3 mV sigma (numpy default_rng(7)), one set a run.
.ic v(xvco.ph0p)={vdd-0.35+oph0p} v(xvco.ph0n)={vdd-0.35+oph0n} v(xvco.ph1p)={vdd-0.35+oph1p} v(xvco.ph1n)={vdd-0.35+oph1n}
.ic v(xvco.ph2p)={vdd-0.35+oph2p} v(xvco.ph2n)={vdd-0.35+oph2n} v(xvco.ph3p)={vdd-0.35+oph3p} v(xvco.ph3n)={vdd-0.35+oph3n}
.ic v(xvco.xstart.sense)=0

vsupply vdd 0 {vdd}
.param vctrl={vdd} tkick=1 vdd_start={vdd} t_ramp=1 $ no fixed kick, the offsets alone tip the ring
.param oph0p=0 oph0n=0 oph1p=0 oph1n=0 oph2p=0 oph2n=0 oph3p=0 oph3n=0

* The stop time lies off the 2 ps grid, because ngspice fails with "timestep too small" on a round-off step at a stop on the grid.
.control
save v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=0.004m
alterparam oph0n=0.896m
alterparam oph1p=-0.822m
alterparam oph1n=-2.672m
alterparam oph2p=-1.364m
alterparam oph2n=-2.975m
alterparam oph3p=0.180m
alterparam oph3n=4.021m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_0.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=-1.477m
alterparam oph0n=-1.861m
alterparam oph1p=1.470m
alterparam oph1n=1.071m
alterparam oph2p=0.316m
alterparam oph2n=-2.791m
alterparam oph3p=-0.088m
alterparam oph3n=2.086m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_1.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=-4.033m
alterparam oph0n=-1.373m
alterparam oph1p=-5.704m
alterparam oph1n=-3.869m
alterparam oph2p=-5.525m
alterparam oph2n=-0.705m
alterparam oph3p=-3.802m
alterparam oph3n=0.814m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_2.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=0.470m
alterparam oph0n=-0.561m
alterparam oph1p=-7.550m
alterparam oph1n=-1.616m
alterparam oph2p=-0.146m
alterparam oph2n=0.340m
alterparam oph3p=-4.590m
alterparam oph3n=-1.433m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_3.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=-2.936m
alterparam oph0n=-2.427m
alterparam oph1p=3.183m
alterparam oph1n=-2.423m
alterparam oph2p=-0.098m
alterparam oph2n=2.653m
alterparam oph3p=-1.751m
alterparam oph3n=-0.335m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_4.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=0.331m
alterparam oph0n=0.191m
alterparam oph1p=-3.675m
alterparam oph1n=0.228m
alterparam oph2p=4.076m
alterparam oph2n=-4.641m
alterparam oph3p=2.578m
alterparam oph3n=0.358m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_5.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=-1.924m
alterparam oph0n=6.001m
alterparam oph1p=2.287m
alterparam oph1n=-3.598m
alterparam oph2p=0.224m
alterparam oph2n=1.730m
alterparam oph3p=-0.566m
alterparam oph3n=2.049m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_6.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=-0.200m
alterparam oph0n=2.002m
alterparam oph1p=4.316m
alterparam oph1n=-2.027m
alterparam oph2p=0.609m
alterparam oph2n=-1.390m
alterparam oph3p=0.382m
alterparam oph3n=-3.562m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_7.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=-1.738m
alterparam oph0n=-0.589m
alterparam oph1p=2.696m
alterparam oph1n=3.436m
alterparam oph2p=-3.971m
alterparam oph2n=-2.384m
alterparam oph3p=1.941m
alterparam oph3n=-5.977m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_8.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
alterparam oph0p=-1.390m
alterparam oph0n=-0.292m
alterparam oph1p=3.771m
alterparam oph1n=2.068m
alterparam oph2p=-0.982m
alterparam oph2n=-1.106m
alterparam oph3p=-0.751m
alterparam oph3n=4.571m
reset
tran 2p 31.9991n 0 5p
wrdata balanced_9.dat v(xvco.ph3p) v(xvco.ph3n) v(xvco.xstart.kick)
.endc
.end
