* RUNNING START
* The ring also has still states, every other stage high and the ring at rest, and the DC solution can land in
* one. The start circuit leaves such a state, but only after a kick of several ns that these benches do not
* measure. The ring nodes are therefore held in a switched pattern, with stage 3 between states, while the DC
* point is found, and a wave runs from there. The still states and the way out of them are covered by the
* release, balanced and slow-ramp benches.
.ic v(xvco.ph0p)={ring_start+0.2} v(xvco.ph0n)={ring_start-0.2} v(xvco.ph1p)={ring_start+0.2} v(xvco.ph1n)={ring_start-0.2}
.ic v(xvco.ph2p)={ring_start-0.2} v(xvco.ph2n)={ring_start+0.2} v(xvco.ph3p)={ring_start-0.2} v(xvco.ph3n)={ring_start+0.2}
