* RUNNING START
* The ring also has latched DC states, every other stage high and the ring still, and the DC solution can land
* in one. A ring held at its balanced point can fall into one too. The ring nodes are therefore held in a
* switched pattern, with stage 3 between states, while the DC point is found, and a wave runs from there.
.ic v(xvco.ph0p)={ring_start+0.2} v(xvco.ph0n)={ring_start-0.2} v(xvco.ph1p)={ring_start+0.2} v(xvco.ph1n)={ring_start-0.2}
.ic v(xvco.ph2p)={ring_start-0.2} v(xvco.ph2n)={ring_start+0.2} v(xvco.ph3p)={ring_start-0.2} v(xvco.ph3n)={ring_start+0.2}
