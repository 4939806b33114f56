* BALANCED START
* The DC solution can land in a latched state of the ring, every other stage high and the ring still, which a
* supply ramp never reaches. The ring nodes are therefore held at ring_start while the DC point is found.
.ic v(xvco.ph0p)={ring_start} v(xvco.ph0n)={ring_start} v(xvco.ph1p)={ring_start} v(xvco.ph1n)={ring_start}
.ic v(xvco.ph2p)={ring_start} v(xvco.ph2n)={ring_start} v(xvco.ph3p)={ring_start} v(xvco.ph3n)={ring_start}
