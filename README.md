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

The figures below are from the CI run (`bash .ci/run` on a clean clone of commit c8e37d8, with an empty
HOME, on this machine's 8 cores), copied as `signoff run` printed them in its `spec/table.md`. In every
row of `signoff/vco.toml` the ring core `vco_core` is the extracted layout, with the fingers of each
device merged (`make pex`), and `vco_bias`, `vco_ota`, `vco_d2s`, `vco_start` and the buffer are
schematics. `signoff` labels these rows "on the schematic" because some blocks are schematics. The model
rows judge the real-number model (`model/vco.sv`), fitted at each corner, against whole-VCO runs with the
core extracted. The jitter row is an estimate from `.noise`, since ngspice has no periodic noise analysis.
VERDICT_SENTENCE `doc/datasheet.rst` gives every row's least, typical and greatest figure, the current
by block, the jitter estimate and the model's parameters from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMOS clock at mid control, least swing, typical corner | at least 90 | 106.34 | % | tt | 106.34 | 106.34 | met, core extracted |
| CMOS clock at mid control, least swing | at least 90 | 102.34 | % | ff_hot | 102.34 | 111.97 | met, core extracted |
| frequency at the bottom of the control range | at most 0.8 | 0.59536 | GHz | ff_hot | 0.24383 | 0.59536 | met, core extracted |
| frequency at the top of the control range | at least 1.6 | 2.0461 | GHz | ss_cold | 2.0461 | 2.9706 | met, core extracted |
| frequency shift from 1.08 to 1.32 V at the 1.2 GHz control | at most 3 | 0.6134 | % | ss_cold | 0.13331 | 0.6134 | met, core extracted |
| frequency shift from 1.08 to 1.32 V, stretch goal | at most 1 | 0.6134 | % | ss_cold | 0.13331 | 0.6134 | met, core extracted (stretch) |
| clk_out duty cycle at 1.6 GHz | at least 47, at most 53 | 50.84 | % | ss_hot | 49.847 | 50.84 | met, core extracted |
| replica low level against the load bias, untrimmed, under mismatch | at most 30 | 23.269 | mV | ff_hot sample 4 | 0.89936 | 23.269 | met, core extracted |
| replica loop phase margin | at least 55 | 68.31 | deg | ff_cold | 68.31 | 79.834 | met, core extracted |
| converter self-bias loop phase margin | at least 55 |  | deg |  |  |  | not measured: no crossover |
| oscillation settled after the supply ramp starts | at most 200 | 182.49 | ns | ss_cold | 115.06 | 182.49 | met, core extracted |
| VDD current at 1.2 GHz, without the reference and the buffer | at most 1.6 | 1.1156 | mA | tt | 1.1156 | 1.1156 | met, core extracted |
| model against transistors, frequency over the control range | at most 3 | 1.2657 | % | ss_cold | 0.15454 | 1.2657 | met, model against core extracted |
| period jitter at 1.2 GHz, an estimate from .noise | no limit | 1168.2 | fs | tt | 1076 | 1605.8 | estimate, core extracted (stretch) |
| model's frequency at the bottom of the control range | at most 0.8 | 0.59689 | GHz | ff_hot | 0.24402 | 0.59689 | met, model |
| model's frequency at the top of the control range | at least 1.6 | 2.0721 | GHz | ss_cold | 2.0721 | 2.99 | met, model |

`signoff/vco_core.toml` holds the tuning range on Magic's own extraction of `vco_core`, finger by
finger, with the other blocks as schematics. Its verdict in the same run was `SIGNOFF PASS`: zero DRC
errors, an LVS match, the planted layout fault caught, and the rows below. The drawn core's area is
1358.3 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at the bottom of the control range, ring and replica extracted | at most 0.8 | 0.53644 | GHz | ff_hot | 0.21564 | 0.53644 | met, extracted |
| frequency at the top of the control range, ring and replica extracted | at least 1.6 | 1.8703 | GHz | ss_cold | 1.8703 | 2.7075 | met, extracted |

The two extractions differ by the gate capacitance that PSP gives a finger described on its own, so the
finger-by-finger netlist runs 8.6% slower at the top at ss_cold. The design notes give the comparison.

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
| `make model-params` | runs the model bench at tt and copies its fitted parameters into `model/vco_params_tt.svh`, which the testbench uses |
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
| model | command | DC sweeps of the bias path and replica loop at the corner, at `vdd_lo` and `vdd_hi` and at two temperatures; three whole-VCO runs at 0.25, 0.50 and 0.75 V; the model in Icarus; whole-VCO runs at `vctrl_lo`, 0.30, 0.40, 0.60, 0.70 V and `vctrl_hi` | `f_error_pct`, the largest abs(f_model / f_transistor - 1) at those six controls; the fitted parameters; `f_model_lo_ghz`, `f_model_hi_ghz`; the model's supply shift and a 10 us supply-ramp record |
| noise | command | control searched for 1.2 GHz, then `.noise` with stage 1's inputs held at the crossing level | `period_jitter_fs`, an estimate from `.noise` (ngspice has no periodic noise analysis), with the slope and the stage's integrated noise |

A search runs both ends of the control range, then at most four runs of Illinois regula falsi inside
the bracket. It gives no figure unless the last run lies within 0.5% of the target frequency.

## CPU time

Each run is one ngspice process on one thread. The times below are the wall-clock times of each bench's
runs in the same CI run, summed over the five corners and the samples (from the times of each run's
command and log files), on 8 cores that were all busy, so they stand close to CPU time. The whole CI
run took 17.9 minutes of wall-clock time and 92.7 minutes of user CPU time.

| Configuration and bench | Runs | Seconds |
|---|---|---|
| vco: startup | 5 | 1157 |
| vco: planted fault, copy mirror on the wrong node (model bench again) | 5 | 819 |
| vco: supply | 5 | 759 |
| vco: model | 5 | 747 |
| vco: duty | 5 | 627 |
| vco_core: tune, finger by finger | 5 | 614 |
| vco: noise | 5 | 373 |
| vco: tune | 5 | 153 |
| vco: power | 1 | 93 |
| vco: replica | 150 | 81 |
| vco: clock | 5 | 80 |
| vco: converter | 5 | 11 |
| vco: stb | 5 | 6 |
| vco: planted fault, OTA inputs swapped (stb again) | 5 | 5 |
| all | 211 | 5526 |

That is 1.5 CPU-hours, so a machine with 2 cores needs about 47 minutes for the two `signoff run`
calls. DRC, LVS, the extraction, the layout fault, the tests and the model testbench (about 30 s in that run, 16 s since the copy current is solved once) add
about a minute. The supply, duty, power and noise benches take most of their time in the search, six
runs at the most, and the model bench in its nine transients. The tune bench of `signoff/vco_core.toml`
costs four times that of `signoff/vco.toml`, because Magic's netlist holds 284 devices in the core
against 35 with the fingers merged.
