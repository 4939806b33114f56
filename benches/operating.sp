VCO operating point at the top of the control range
.include ../spice/vco.sp
.include fixture.sp

* The balanced DC point is the crossing state of every stage, which the replica never sees.
vsupply vdd 0 {vdd}
.param vctrl={vctrl_hi} tkick=0 vdd_start={vdd} t_ramp=1

.control
op
let tail_vds_mv = 1000 * v(xvco.xcore.xstage1.tail)
let tail_vdsat_mv = 1000 * @n.xvco.xcore.xstage1.xtail.nsg13_lv_nmos[vdss]
let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
let tail_ua = 1e6 * @n.xvco.xcore.xstage1.xtail.nsg13_lv_nmos[ids]
let control_margin_mv = 1000 * (v(xvco.xbias.difference) - v(xvco.xbias.control_source) - @n.xvco.xbias.xcontrol.nsg13_lv_nmos[vdss])
let ota_tail_vsd_mv = 1000 * (v(vdd) - v(xvco.xota.common))
let ota_tail_vdsat_mv = 1000 * abs(@n.xvco.xota.xtail.nsg13_lv_pmos[vdss])
let d2s_pair_ua = 1e6 * @n.xvco.xd2s.xpairp.nsg13_lv_nmos[ids]
let d2s_diode_ua = 1e6 * @n.xvco.xd2s.xpairn.nsg13_lv_nmos[ids]
let d2s_tail_ua = 1e6 * @n.xvco.xd2s.xtail.nsg13_lv_nmos[ids]
let d2s_tail_margin_mv = 1000 * (v(xvco.xd2s.tail) - v(xvco.xd2s.tailsource) - @n.xvco.xd2s.xtail.nsg13_lv_nmos[vdss])
let vbp_v = v(xvco.vbp)
let vbn_v = v(xvco.vbn)
let rep_error_mv = 1000 * (v(xvco.rep) - v(xvco.vbp))
let replica_ua = 1e6 * @n.xvco.xcore.xreplica.xtail.nsg13_lv_nmos[ids]
let swing_v = v(vdd) - v(xvco.vbp)
* A ring that rests in its common-mode latch shows a stage-to-stage step here, and its tail figures are not the crossing.
let stage_step_mv = 1000 * abs(v(xvco.ph0p) - v(xvco.ph1p))
print replica_ua swing_v stage_step_mv
print tail_vds_mv tail_vdsat_mv tail_margin_mv tail_ua control_margin_mv ota_tail_vsd_mv ota_tail_vdsat_mv
print d2s_pair_ua d2s_diode_ua d2s_tail_ua d2s_tail_margin_mv vbp_v vbn_v rep_error_mv
.endc
.end
