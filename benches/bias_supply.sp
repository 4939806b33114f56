VCO bias path supply shift with vbp held
* Instance xfree runs at vdd_lo and sets the swing. Instance xheld sees the swept supply with its vbp held
* that swing below vdd, so the current sunk from vbp changes only through the bias path itself.

* SUPPLIES
vsupply vdd 0 {vdd_lo}
vfixed vddfixed 0 {vdd_lo}
vreference vddref 0 {vdd} $ the reference is not the core rail and stays at its nominal value

* CONTROL
vcontrol vctrl_src 0 0.5
rcontrol vctrl_src vctrl 10k
ccontrol vctrl 0 2p

* REFERENCE CURRENTS
ifree vddref ireffree {iref}
rfree vddref ireffree 1meg
iheld vddref irefheld {iref}
rheld vddref irefheld 1meg

* BIAS PATHS
xfree vddfixed 0 vctrl ireffree vbpfree pbiasfree vco_bias
xheld vdd 0 vctrl irefheld vbpheld pbiasheld vco_bias

* HOLD
ehold vbphold 0 vol='v(vdd) - v(vddfixed) + v(vbpfree)'
vsense vbphold vbpheld 0

.csparam vdd_lo={vdd_lo}
.csparam vdd_hi={vdd_hi}

* The figure covers 0.3 to 0.6 V of control, which holds the 1.2 GHz control of every corner. Above
* that the control stage leaves saturation at 1.08 V and the spread is printed for each control only.
.control
set num_threads=1
save vsense#branch @n.xfree.xvbp_diode.nsg13_lv_pmos[ids]
let controls = vector(6) * 0.1 + 0.3
let step = ($&vdd_hi - $&vdd_lo) / 4
let index = 0
let worst = 0
let lowest = 1
while index < length(controls)
  alter vcontrol dc = controls[index]
  dc vsupply $&vdd_lo $&vdd_hi $&step
  let current = i(vsense)
  let diode = @n.xfree.xvbp_diode.nsg13_lv_pmos[ids]
  let sunk = abs(diode[0])
  if sunk < lowest
    let lowest = sunk
  end
  let spread = 100 * (vecmax(current) - vecmin(current)) / sunk
  if index < 4
    if spread > worst
      let worst = spread
    end
  end
  let control_mv = 1000 * controls[index]
  let sunk_ua = 1e6 * sunk
  echo "control $&control_mv mV: sunk $&sunk_ua uA, shift $&spread %"
  let index = index + 1
end
* A bias path that sinks nothing would read as no shift, so it gives no figure.
if lowest > 1e-7
  echo "bias_shift_pct = $&worst"
end
.endc
.end
