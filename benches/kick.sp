* KICK
* Fixed differential charge of about 12 aC into stage 1, near the kT/C noise of a ring node.
* ngspice adds no device noise in a transient, so without it a balanced ring can rest at its metastable point.
ikick xvco.ph0n xvco.ph0p pwl(0 0 {tkick+1p} 0 {tkick+11p} 1.2u {tkick+21p} 0)
