* SUPPLIES
* The start-up bench ramps these with the IP's supply, from 0 in 20 ns. Every other deck holds them flat, with
* vdd_start={vdd} and t_ramp=1 (s), because a breakpoint on the 2 ps grid stops ngspice with "timestep too small".
vbuffer vddbuf 0 pwl(0 {vdd_start} {t_ramp} {vdd}) $ buffer current is not the IP's
vreference vddref 0 pwl(0 {vdd_start} {t_ramp} {vdd}) $ reference current returns to vss, not through vsupply

* CONTROL
* An off-chip driver, 10 kOhm with 2 pF at the pin.
vcontrol vctrl_src 0 {vctrl}
rcontrol vctrl_src vctrl 10k
ccontrol vctrl 0 2p

* REFERENCE CURRENT
ireference vddref iref pwl(0 {iref*vdd_start/vdd} {t_ramp} {iref}) $ a reference fed from vddref ramps with it
rreference vddref iref 1meg
creference vddref iref 0.2p

* CLOCK BUFFER
xbuffer clk_buf clk_out vddbuf 0 sg13g2_buf_8
cbuffer clk_buf 0 50f
