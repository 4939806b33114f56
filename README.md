# Differential ring VCO on IHP SG13G2

This IP is the oscillator of an accelerator's clock generator. It is a four-stage differential ring of
source-coupled NMOS pairs with symmetric PMOS loads, biased by a replica loop, built on IHP SG13G2 with
1.2 V `sg13_lv` devices. It tunes from 0.8 to 1.6 GHz at every corner from one ground-referenced control
voltage, and the swing of every stage is referred to VDD, so a step on the shared core rail is seen as
common mode.

```
 vctrl ──► vco_bias ── vbp ─────────────────┬───────────────┐
 iref  ──►    │   └─ pbias ─► vco_ota ◄─ rep ┤               │
              │                  │ vbn       │               │
              │                  ▼           ▼               ▼
              │         vco_core: replica cell + 4 delay cells ── ph3p/ph3n ─► vco_d2s ─► clk_out ─► sg13g2_buf_8
```

`vco_bias` turns the control voltage into a current and sets the load bias `vbp` through a PMOS diode.
`vco_ota` sets the tail bias `vbn` so that the replica cell's low level equals `vbp`. `vco_d2s` turns
stage 4 into a CMOS clock.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | core rail, shared with logic |
| vss | ground | 0 V | substrate tie |
| vctrl | analog in | 0.20 to 0.85 V | one control range at every corner |
| iref | current in | 20 uA into the pin | ends in an NMOS diode |
| clk_out | out | CMOS | drives one sg13g2_buf_8 input |

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind, as root:

| Command | What it does |
|---|---|
| `./setup.sh && make` | installs the packages, then prints the tuning table of the whole VCO at the typical corner |
| `bash .ci/run` | installs the packages, runs the tests, then `signoff run` on every configuration in `signoff/` (this is CI) |

The project needs the `signoff` command, which comes with the machine. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in
`signoff/pending`, which `make check` prints first. ngspice 45 with OSDI and the SG13G2 kit under
`$PDK_ROOT` also come with the machine, and `setup.sh` stops if any of the three is missing.

Other targets:

| Target | What it does |
|---|---|
| `make test` | the tests of the measurement and search code |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make crossings CROSSING_BENCH=tune CROSSING_CORNER=ff_hot_rwcs` | one bench at a corner crossing of `benches/crossings.toml`, outside CI |

One bench at one corner, while designing: `signoff sim signoff/vco.toml duty --corner ss_cold`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `vco_delay`, `vco_core`, `vco_bias`, `vco_ota`, `vco_d2s`, and the top `vco` |
| `benches/` | ngspice decks, the command benches (`vcobench.py`), and the measurement code they use |
| `signoff/` | `vco.toml`, the locked `vco.limits.toml`, and `pending` |
| `tests/` | tests of the measurement and search code, with their inputs in `tests/cases/` |
| `doc/` | design notes and the design review table |

## Benches

Every frequency is read at clk_out. The control is driven through 10 kOhm with 2 pF at the pin, iref
from a 20 uA source with 1 MOhm and 0.2 pF on its own supply, and clk_out drives an `sg13g2_buf_8` on its
own supply with 50 fF after it. Every transient starts from the DC operating point, with a fixed charge
of 12 aC into stage 1 (near the kT/C noise of a ring node), because ngspice adds no device noise.

| Bench | Kind | Conditions | Figures |
|---|---|---|---|
| clock | deck | `vctrl_mid`, 30 ns | `swing_pct`, least peak-to-peak over 20 cycles, % of vdd |
| tune | deck | `vctrl_lo` and `vctrl_hi`, 30 ns each | `f_lo_ghz`, `f_hi_ghz`, over the last 5 cycles |
| supply | command | control searched for 1.2 GHz, then vdd from `vdd_lo` to `vdd_hi` in five steps | `df_pct`, the spread over 1.2 GHz |
| duty | command | control searched for 1.6 GHz, 1 ps step | `duty_pct` at vdd/2 over 20 cycles |
| power | command | control searched for 1.2 GHz, typical corner | `idd_ma`, mean vdd current over 10 whole periods |
| replica | deck | DC sweep of vctrl, 30 mismatch samples | `error_mv`, the largest abs(rep - vbp) |
| stb | deck | loop broken at the OTA input, three controls | `pm_deg`, the least phase margin |
| startup | deck | vdd ramps from 0 in 20 ns, both ends of the control range, 250 ns | `t_start_ns`, until ten periods lie within 2% of the final one |
| operating | deck | DC point at `vctrl_hi`, no row | crossing headroom, converter branch currents |
| tuning | command | 14 controls, no row | the tuning table of `make` |

A search runs both ends of the control range, then at most four runs of Illinois regula falsi inside
the bracket. It gives no figure unless the last run lies within 0.5% of the target frequency.

CPU_TIMES
