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
              │                      ph0..ph3 ▲ │                              ▲ hold
              │                               │ ▼                              │
              │                             vco_start ─────────────────────────┘
```
`vco_bias` turns the control voltage into a current and sets the load bias `vbp` through a PMOS diode.
`vco_ota` sets the tail bias `vbn` so that the replica cell's low level equals `vbp`. `vco_d2s` turns
stage 4 into a CMOS clock: an NMOS-input amplifier with a mirror load and a tail on `vbn`, so that its
current follows the ring's, AC-coupled into an inverter held at its own trip point, and an output inverter.
The four-stage ring has still states at the slow corners, in which the stages alternate between a high
and a low common mode. `vco_start` senses a still ring, pulls stage 1's outputs apart for a fixed time and
repeats while the ring is still, and holds clk_out low through the converter's `hold` input meanwhile.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | core rail, shared with logic |
| vss | ground | 0 V | substrate tie |
| vctrl | analog in | 0.20 to 0.85 V | one control range at every corner |
| iref | current in | 20 uA into the pin | flows through a resistor string into an NMOS diode, so the pin sits up to about 0.94 V (ss_cold), and the source must hold its current with about 0.14 V across it at 1.08 V |
| clk_out | out | CMOS | drives one sg13g2_buf_8 input; held low while the start circuit acts on a still ring (design review, cases S1 and S2, for still states that it does not see) |

## Results

The figures below are from the CI run (`bash .ci/run` on a clean clone of commit 302e0d1, with an empty
HOME, on this machine's 8 cores), copied as `signoff run` printed them in its `spec/table.md`. In every
row of `signoff/vco.toml` the ring core `vco_core` is the extracted layout, with the fingers of each
device merged (`make pex`), and `vco_bias`, `vco_ota`, `vco_d2s`, `vco_start` and the buffer are
schematics. `signoff` labels these rows "on the schematic" because some blocks are schematics. The model
rows judge the real-number model (`model/vco.sv`) against whole-VCO runs with the core extracted: the
model row with the parameters fitted afresh at each corner, and `model_shipped` with the committed
`model/vco_params_tt.svh` at tt. The jitter row is an estimate from `.noise`, since ngspice has no
periodic noise analysis. The verdict of `signoff/vco.toml` was `SIGNOFF OPEN`: every row of the
specification is met at every corner but the 1% supply stretch goal, and the rail step and the start
circuit's running current are missed and stand in `signoff/pending`. All three planted faults of this
configuration were caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMOS clock at mid control, least swing, typical corner | at least 90 | 102.39 | % | tt | 102.39 | 102.39 | met on the schematic |
| CMOS clock at mid control, least swing | at least 90 | 100.76 | % | ff_hot | 100.76 | 105.81 | met on the schematic |
| frequency at the bottom of the control range | at most 0.8 | 0.54515 | GHz | ff_hot | 0.22281 | 0.54515 | met on the schematic |
| frequency at the top of the control range | at least 1.6 | 1.812 | GHz | ss_cold | 1.812 | 2.6464 | met on the schematic |
| frequency shift from 1.08 to 1.32 V at the 1.2 GHz control | at most 3 | 1.261 | % | ss_cold | 0.24732 | 1.261 | met on the schematic |
| frequency shift from 1.08 to 1.32 V, stretch goal | at most 1 | 1.261 | % | ss_cold | 0.24732 | 1.261 | missed on the schematic (stretch) |
| clk_out duty cycle at 1.6 GHz | at least 47, at most 53 | 51.801 | % | ss_cold | 48.199 | 51.801 | met on the schematic |
| replica low level against the load bias, untrimmed, under mismatch | at most 30 | 23.269 | mV | ff_hot sample 4 | 0.89937 | 23.269 | met on the schematic |
| replica loop phase margin | at least 55 | 69.23 | deg | ff_cold | 69.23 | 80.252 | met on the schematic |
| converter self-bias loop phase margin | at least 55 | 77.137 | deg | ss_hot | 77.137 | 84.369 | met on the schematic |
| oscillation settled after the supply ramp starts | at most 200 | 187.41 | ns | ss_cold | 116.28 | 187.41 | met on the schematic |
| VDD current at 1.2 GHz, without the reference and the buffer | at most 1.6 | 0.80905 | mA | tt | 0.80905 | 0.80905 | met on the schematic |
| model against transistors, frequency over the control range | at most 3 | 1.5849 | % | ss_cold | 0.15157 | 1.5849 | met on the schematic |
| period jitter at 1.2 GHz, an estimate from .noise | no limit | 1087.8 | fs | tt | 998.73 | 1532.1 | measured on the schematic (stretch) |
| model's frequency at the bottom of the control range | at most 0.8 | 0.5424 | GHz | ff_hot | 0.22224 | 0.5424 | met on the schematic |
| model's frequency at the top of the control range | at least 1.6 | 1.8363 | GHz | ss_cold | 1.8363 | 2.6626 | met on the schematic |
| model against transistors at tt, the row that the planted bias fault is judged by | at most 3 | 0.15157 | % | tt | 0.15157 | 0.15157 | met on the schematic |
| model with the committed typical parameters against transistors at tt, frequency over the check controls | at most 3 | 0.15157 | % | tt | 0.15157 | 0.15157 | met on the schematic |
| peak frequency deviation after a 60 mV step of the IP's supply with a 100 ps edge, mid control | at most 1 | 8.7149 | % | ss_cold | 4.2911 | 8.7149 | missed on the schematic |
| converter current at the 1.2 GHz control | at most 500 | 207.13 | uA | ff_hot | 83.374 | 207.13 | met on the schematic |
| converter current at the 1.2 GHz control, target at the typical corner | at most 250 | 98.786 | uA | tt | 98.786 | 98.786 | met on the schematic (stretch) |
| converter tail's Vds over its Vdsat at the balanced crossing, least over the control range | at least 25 | 45.364 | mV | ss_hot | 45.364 | 352.83 | met on the schematic |
| time from the fall of hold, with the ring running at vctrl_hi, until every period of clk_out is within the duty row's bounds | at most 5 | 3.3655 | ns | ss_cold | 1.3411 | 3.3655 | met on the schematic |
| shortest high or low time of clk_out after hold falls, share of its period | at least 25 | 26.597 | % | ff_hot | 26.597 | 45.247 | met on the schematic |
| clk_out with the ring still and hold asserted | at most 50 | 0.019592 | mV | ff_hot | 4.5134e-06 | 0.019592 | met on the schematic |
| converter current with the ring still and hold asserted | at most 1000 | 262.31 | nA | ff_hot | 0.006685 | 262.31 | met on the schematic |
| clock buffer current with the ring still and hold asserted | at most 1000 | 150.3 | nA | ff_hot | 0.022366 | 150.3 | met on the schematic |
| time until a ring released from the still pattern runs steadily, worst of four runs | at most 30 | 16.114 | ns | ss_hot | 7.3559 | 16.114 | met on the schematic |
| release_time at ss_cold alone, for the planted fault | at most 30 | 11.357 | ns | ss_cold | 11.357 | 11.357 | met on the schematic |
| clk_out's highest level while the ring is still, from 5 ns after the release until it runs, share of VDD | at most 10 | 0.010065 | % | ss_cold | 0.002364 | 0.010065 | met on the schematic |
| kicks of the start circuit after the ring runs, sum of four runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| runs still at the end of 32 ns, of ten releases from a balanced ring with 3 mV offsets, control at VDD | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| kicks of the start circuit on a running ring at 1.32 V, bottom of the control range and control at VDD | at most 0 | 0 |  | ff_cold | 0 | 0 | met on the schematic |
| the start circuit's own supply current on a running ring at 1.32 V, the larger of the two controls | at most 1 | 25.981 | uA | ff_hot | 25.545 | 25.981 | missed on the schematic |

`signoff/vco_core.toml` holds the tuning range on Magic's own extraction of `vco_core`, finger by
finger, with the other blocks as schematics. In the same CI run it gave `SIGNOFF PASS`: zero DRC errors,
an LVS match, the planted layout fault caught, and the top at ss_cold 1.673 GHz against the 1.6 GHz row
(1.812 GHz with the fingers merged). The drawn core has an area of 1358.3 um2.

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind, as root:

| Command | What it does |
|---|---|
| `./setup.sh && make` | installs the packages, then prints the tuning table of the whole VCO at the typical corner |
| `bash .ci/run` | installs the packages, runs the tests, then `signoff run` on every configuration in `signoff/` (this is CI) |

The project needs the `signoff` command, which comes with the machine. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in
`signoff/pending`, which `make check` prints first. ngspice 45 with OSDI, Magic, KLayout, Icarus Verilog 13 and
the SG13G2 kit under `$PDK_ROOT` also come with the machine, and `setup.sh` stops if any of them is missing.
`setup.sh` installs NumPy, pytest, the KLayout Python module and matplotlib (for the plots) where the
`python3` on the path lacks them.

Other targets:

| Target | What it does |
|---|---|
| `make test` | the tests of the measurement and search code |
| `make layout` | the drawn `vco_core`, built by Magic into `build/gds/vco_core.gds` |
| `make rules` | the project's own check of LU.b and the wide-metal spacing rules on that GDS (part of `make check`) |
| `make picture` | `doc/vco_core_layout.png` from that GDS |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make pex` | the extracted core for the whole-VCO benches, with the fingers of each device merged, in `build/pex/vco_core.spice` |
| `make crossings CROSSING_BENCH=tune CROSSING_CORNER=ff_hot_rwcs` | one bench at a corner crossing of `benches/crossings.toml`, outside CI |
| `make crossings-all CROSSING_JOBS=2` | each block's shortest bench at every crossing, outside CI, recorded in the design notes |
| `make duty-mismatch MISMATCH_JOBS=3` | 30 mismatch samples of the duty bench at ss_cold and at ff_hot (`benches/mismatch.toml`), outside CI, recorded in `doc/duty_mismatch.txt` |
| `make slow-ramps SLOW_RAMP_JOBS=2` | start-up after 2 us ramps of every supply at every corner (`SLOW_RAMP_CORNERS`), outside CI, recorded in `doc/slow_ramps.txt` |
| `make model-test` | the self-checking Icarus testbench of the model, with its 20 us supply-ramp record (part of `make check`) |
| `make model-params` | runs the model bench at tt and copies its fitted parameters into `model/vco_params_tt.svh`, which the testbench uses and the row `model_shipped` judges; it fails unless the bench's other rows are met |
| `make plots` | the datasheet's plots in `doc/plots/` from a finished `make signoff` (`PLOT_RUN`, by default `build/signoff/vco`) and `doc/duty_mismatch.txt`; it never starts a run |
| `make datasheet DATASHEET_RUN="..."` | the tables of `doc/datasheet.rst` in `doc/tables/` from a finished `make signoff`, naming the run as given |

One bench at one corner, while designing, after `make pex`: `signoff sim signoff/vco.toml duty --corner ss_cold`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `vco_delay`, `vco_core`, `vco_bias`, `vco_ota`, `vco_d2s`, `vco_start`, the wire loads `vco_core_wires` and `vco_wires`, and the top `vco` |
| `model/` | `vco.sv`, the real-number model; `vco_measure.sv`, the bench that the model bench runs in Icarus; `vco_tb.sv`, the self-checking testbench; `vco_params_tt.svh`, the typical parameters, written by `make model-params` |
| `benches/` | ngspice decks, the command benches (`vcobench.py`), and the measurement code they use |
| `layout/` | `vco_core.tcl`, the Magic script that draws the core, `rules.py`, the own rule check, and `merge_fingers.py`, which merges the extracted fingers |
| `signoff/` | `vco.toml` and `vco_core.toml`, their locked limits, and `pending` |
| `tests/` | tests of the measurement and search code, with their inputs in `tests/cases/` |
| `doc/` | the datasheet (`datasheet.rst`, with its tables in `tables/` written by `datasheet.py` and its plots in `plots/` drawn by `plots.py`), the design notes and the design review table |

## Benches

Every bench of the whole VCO simulates the drawn `vco_core` as extracted by `signoff extract`, with
the fingers of each device merged into one instance as the schematic has them (`make pex`), and the
other blocks as schematics. `signoff/vco_core.toml` runs the tune bench on Magic's finger-by-finger
netlist as it is. The control is driven through 10 kOhm with 2 pF at the pin, iref from a 20 uA source
with 1 MOhm and 0.2 pF on its own supply, and clk_out drives an `sg13g2_buf_8` on its own supply with
50 fF after it. In the supply sweep only the IP's supply moves. The start-up bench ramps every supply
from 0 in 20 ns. Every other transient begins at a DC point found with the ring's nodes held in a
switched pattern (`benches/running.sp`), since the plain DC point can rest in the ring's latched state,
and a fixed charge of 12 aC goes into stage 1 (near the kT/C noise of a ring node), because ngspice adds
no device noise. The tune bench reads its frequencies at the buffer's output, and the other benches at
clk_out.

| Bench | Kind | Conditions | Figures |
|---|---|---|---|
| clock | deck | `vctrl_mid`, 30 ns | `swing_pct`, least peak-to-peak over 20 cycles, % of vdd |
| tune | deck | `vctrl_lo` and `vctrl_hi`, 30 ns each | `f_lo_ghz`, `f_hi_ghz` at the buffer's output over the last 5 cycles, and `swing_lo_pct`, `swing_hi_pct` of clk_out |
| supply | command | control searched for 1.2 GHz, one run with each block on its own supply meter, then vdd from `vdd_lo` to `vdd_hi` in five steps | `df_pct`, the spread over 1.2 GHz; the power bench's figures at every corner, read here because the search is the same |
| duty | command | control searched for 1.6 GHz, 1 ps step | `duty_pct` at vdd/2 over 20 cycles |
| power | command | at tt for the `idd` row; control searched for 1.2 GHz, then one run with each block of the top on its own supply meter | `idd_ma`, mean vdd current over 10 whole periods, and `idd_NAME_ua` of every instance of the top on vdd, so that a new block is listed without a change to the bench |
| replica | deck | DC sweep of vctrl, 30 mismatch samples | `error_mv`, the largest abs(rep - vbp) |
| stb | deck | loop broken at the OTA input, T from a voltage and a current injection, three controls | `pm_deg`, the least phase margin |
| converter | command | the top with the converter opened at its first inverter's gates and `hold` low, the ring nodes joined so that the DC point is the balanced crossing, three controls; the same ring with `hold` asserted, 6 ns; the running ring at `vctrl_mid` with a 2 uA step into the inverter's gate node at 9 ns; the running ring at `vctrl_hi` with `hold` high until 6 ns | `pm_deg`, the least margin of the inverter's self-bias loop (or its peak gain and gain margin where it never reaches 0 dB), least abs(1 + T); the tail's current, Vds and margin over its Vdsat at each control and the least, `tail_margin_mv`; `idle_converter_na`, `idle_buffer_na` and `idle_clk_out_mv`; the step's shift, overshoot and settling time of the gate's mean over each period; after `hold` falls with the ring running at `vctrl_hi`, `release_settle_ns` until every period's duty lies within 47 to 53% and `release_least_pulse_pct`, the shortest high or low time |
| startup | deck | vdd ramps from 0 in 20 ns, both ends of the control range, 250 ns | `t_start_ns`, until ten periods lie within 2% of the final one |
| rail_step | deck | running ring at `vctrl_mid`, the IP's supply steps 60 mV in 100 ps at 12 ns towards the middle of its range, 64 ns | `peak_pct`, the largest deviation of the ring's frequency in windows of two periods at stage 4's differential crossings, and the total edge displacement in ps |
| release | deck | the ring set still by `.ic` (ph0 and ph2 high, ph1 and ph3 low), at 1.08 and 1.32 V, `vctrl_hi` and VDD of control, 40 ns each | `t_run_ns`, the worst time until the ring runs steadily; `clk_still_pct`, clk_out's highest level while still; `kicks_running`, kicks after the ring runs |
| balanced | deck | ten releases from a balanced ring with seeded offsets of a few mV, VDD of control, 32 ns each | `still_runs`, the number still at the end |
| quiet | command | running ring at 1.32 V at `vctrl_lo` and at VDD of control | `kicks`, the start circuit's kicks; `idd_start_ua`, its own current |
| slow_ramp | deck | every supply ramps from 0 in 2 us, `vctrl_mid`, `vctrl_hi` and VDD of control; in `make slow-ramps` only | `t_start_ns` from the end of the ramp |
| operating | deck | DC point at `vctrl_hi`, no row, run with `--schematic` since it reads devices by name | crossing headroom, converter branch currents, `stage_step_mv` (large when the DC point rests in the common-mode latch) |
| bias_supply | deck | `vco_bias` alone with `vbp` held at its 1.08 V swing below VDD, vdd from 1.08 to 1.32 V, no row | `bias_shift_pct`, the largest spread of the current sunk from `vbp` over 0.3 to 0.6 V of control |
| tuning | command | 14 controls, no row | the tuning table of `make` |
| model | command | DC sweeps of the bias path and replica loop at the corner, at `vdd_lo` and `vdd_hi` and at two temperatures; three whole-VCO runs at 0.25, 0.50 and 0.75 V; the model in Icarus; whole-VCO runs at `vctrl_lo`, 0.30, 0.40, 0.60, 0.70 V and `vctrl_hi` | `f_error_pct`, the largest abs(f_model / f_transistor - 1) at those six controls; at tt, `f_error_shipped_pct`, the same for the model with the committed `model/vco_params_tt.svh`; the fitted parameters; `f_model_lo_ghz`, `f_model_hi_ghz`; the model's supply shift and a 10 us supply-ramp record |
| noise | command | control searched for 1.2 GHz, then `.noise` with stage 1's inputs held at the crossing level | `period_jitter_fs`, an estimate from `.noise` (ngspice has no periodic noise analysis), with the slope and the stage's integrated noise |

A search runs both ends of the control range, then at most four runs of Illinois regula falsi inside
the bracket. It gives no figure unless the last run lies within 0.5% of the target frequency.

## CPU time

Each run is one ngspice process on one thread. The CI run of commit 302e0d1 ran alone on this machine's
8 cores and took 1839 s and 11,200 CPU-seconds (3.11 CPU-hours: 11,144 s user and 56 s system, read by
bash's `time` around `bash .ci/run`). That is over the 2 CPU-hours that CI is to stay within; on a
machine of 2 cores it would take about 95 minutes or more, inside CI's 120 minutes but not within the
hour. The overrun stands in `signoff/pending`. The spec check of `signoff/vco.toml` took 1280 s on the 8
cores, its three planted faults 301 s, and `signoff/vco_core.toml` about 215 s. Taken in each run folder
of that spec check from the first to the last file written, the benches took about 2310 CPU-seconds
(startup), 1830 (supply), 1490 (duty), 1370 (model), 720 (noise), 370 (release), 350 (tune),
320 (rail_step), 260 (balanced), and under 200 each for the others. The 2 us ramps are kept out of CI
(`make slow-ramps`), since three controls at two corners would add about half an hour.
