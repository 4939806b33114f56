import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import records  # noqa: E402
from records import CORNERS, RecordError  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:cyan", "ff_hot": "tab:red"}
LIMIT = {"color": "0.35", "linestyle": "--", "linewidth": 1.0}
RANGE = {"color": "0.55", "linestyle": ":", "linewidth": 1.2}
TARGET_GHZ = 1.2
STARTUP_CORNERS = ("tt", "ss_cold")
DUTY_CORNERS = ("ss_cold", "ff_hot")

pyplot.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8, "axes.grid": True, "grid.alpha": 0.3})


def figure(rows=1, columns=1, **keywords):
    return pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **keywords)


def save(drawing, path, room=(0, 0, 1, 1)):
    drawing.tight_layout(rect=room)
    # No software or date in the PNG, so that a remade plot of the same run is the same file
    drawing.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(drawing)


# READ

def read_tuning(options, limits):
    return {
        "low_ghz": limits.bound("tune.f_lo_ghz", "max"),
        "high_ghz": limits.bound("tune.f_hi_ghz", "min"),
        "control": [(limits.parameter(corner, "vctrl_lo"), limits.parameter(corner, "vctrl_hi")) for corner in options.corners],
        "corners": {corner: (records.model_points(options.run, corner), records.model_curve(options.run, corner)) for corner in options.corners},
    }


def read_model_error(options, limits):
    return {
        "limit_pct": limits.bound("model.f_error_pct", "max"),
        "corners": {corner: records.model_points(options.run, corner) for corner in options.corners},
    }


def read_supply(options, limits):
    return {
        "limit_pct": limits.bound("supply.df_pct", "max"),
        "stretch_pct": limits.bound("supply.df_pct", "max", stretch=True),
        "corners": {corner: records.supply_sweep(options.run, corner) for corner in options.corners},
    }


def read_startup(options, limits):
    corners = options.startup_corners
    return {
        "limit_ns": limits.bound("startup.t_start_ns", "max"),
        "corners": {corner: records.startup_records(options.run, corner, limits.supply(corner) / 2) for corner in corners},
    }


def read_loop_gain(options, limits):
    return {
        "limit_deg": limits.bound("stb.pm_deg", "min"),
        "corners": {corner: records.loop_gains(options.run, corner) for corner in options.corners},
    }


def read_duty(options, limits):
    samples = records.duty_samples(options.duty)
    missing = [corner for corner in DUTY_CORNERS if corner not in samples]
    if missing:
        raise RecordError(f"{options.duty}: no samples at {', '.join(missing)}")
    return {
        "limits_pct": (limits.bound("duty.duty_pct", "min"), limits.bound("duty.duty_pct", "max")),
        "corners": {corner: samples[corner] for corner in DUTY_CORNERS},
    }


# DRAW

def draw_tuning(data, path):
    drawing, axes = figure()
    for corner, ((control, transistor, _), (curve_control, curve)) in data["corners"].items():
        axes.plot(curve_control, curve, color=COLOURS[corner], linewidth=1.2, label=corner)
        axes.plot(control, transistor, "o", color=COLOURS[corner], markersize=4)
    axes.axhline(data["low_ghz"], **LIMIT, label=f"limits {data['low_ghz']:g} and {data['high_ghz']:g} GHz")
    axes.axhline(data["high_ghz"], **LIMIT)
    low = max(lo for lo, _ in data["control"])
    high = min(hi for _, hi in data["control"])
    axes.axvline(low, **RANGE, label=f"control range {low:g} to {high:g} V")
    axes.axvline(high, **RANGE)
    axes.plot([], [], "o", color="0.3", markersize=4, label="transistors")
    axes.plot([], [], "-", color="0.3", label="model")
    margin = 0.1 * (high - low)
    axes.set_xlim(low - margin, high + margin)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning, core extracted")
    axes.legend(loc="upper left", ncol=2)
    save(drawing, path)


def draw_model_error(data, path):
    drawing, axes = figure()
    worst = 0.0
    for corner, (control, transistor, model) in data["corners"].items():
        error = records.model_error_pct(transistor, model)
        worst = max(worst, float(abs(error).max()))
        axes.plot(control, error, "o-", color=COLOURS[corner], markersize=4, label=corner)
    limit = data["limit_pct"]
    axes.axhline(limit, **LIMIT)
    axes.axhline(-limit, **LIMIT, label=f"limit ±{limit:g}%")
    axes.axhline(0, color="0.6", linewidth=0.8)
    span = max(1.5 * limit, 1.1 * worst)
    axes.set_ylim(-span, span)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("model error (% of transistors)")
    axes.set_title("Model against transistors, core extracted")
    axes.legend(loc="lower right", ncol=3)
    save(drawing, path)


def draw_supply(data, path):
    drawing, axes = figure()
    for corner, (volts, frequency) in data["corners"].items():
        spread = records.spread_pct(frequency, TARGET_GHZ)
        axes.plot(volts, 100 * (frequency - TARGET_GHZ) / TARGET_GHZ, "o-", color=COLOURS[corner], markersize=4,
                  label=f"{corner}, spread {spread:.2f}%")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel(f"deviation from {TARGET_GHZ:g} GHz (%)")
    axes.plot([], [], " ", label=f"spread limit {data['limit_pct']:g}% (stretch {data['stretch_pct']:g}%)")
    axes.set_title(f"Supply at the {TARGET_GHZ:g} GHz control, core extracted")
    axes.legend(loc="best")
    save(drawing, path)


def draw_startup(data, path):
    corners = list(data["corners"])
    drawing, grid = figure(2, len(corners), sharex=True, sharey=True, squeeze=False)
    limit = data["limit_ns"]
    for column, corner in enumerate(corners):
        for row, end in enumerate(("lo", "hi")):
            axes = grid[row][column]
            time, clock, vbn, start = data["corners"][corner][end]
            axes.plot(1e9 * time, clock, color="tab:blue", linewidth=0.4, label="clk_out")
            axes.plot(1e9 * time, vbn, color="tab:orange", linewidth=1.4, label="vbn")
            axes.axvline(limit, **LIMIT)
            if start is None:
                words = "not settled"
            else:
                axes.axvline(1e9 * start, color="tab:green", linewidth=1.2)
                words = f"settled {1e9 * start:.0f} ns"
            axes.set_title(f"{corner}, vctrl_{end}, {words}", fontsize=9)
            if row == 1:
                axes.set_xlabel("time (ns)")
            if column == 0:
                axes.set_ylabel("V")
    grid[0][0].plot([], [], color="tab:green", label="settled")
    grid[0][0].plot([], [], **LIMIT, label=f"limit {limit:g} ns")
    drawing.suptitle("Start-up from the supply ramp, core extracted", fontsize=10)
    drawing.legend(*grid[0][0].get_legend_handles_labels(), loc="lower center", ncol=4, fontsize=8, frameon=False)
    save(drawing, path, room=(0, 0.05, 1, 1))


def draw_loop_gain(data, path):
    drawing, (magnitude, phase) = figure(2, 1, sharex=True)
    for corner, loops in data["corners"].items():
        control = records.least_margin(loops)
        frequency, gain, angle, margin, unity = loops[control]
        label = f"{corner}, vctrl_{control}: {margin:.1f} deg at {unity / 1e6:.1f} MHz"
        magnitude.semilogx(frequency, gain, color=COLOURS[corner], linewidth=1.2, label=label)
        phase.semilogx(frequency, angle, color=COLOURS[corner], linewidth=1.2)
        magnitude.plot(unity, 0, "o", color=COLOURS[corner], markersize=5, markeredgecolor="black", markeredgewidth=0.6)
        phase.plot(unity, margin - 180, "o", color=COLOURS[corner], markersize=5, markeredgecolor="black", markeredgewidth=0.6)
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    phase.axhline(data["limit_deg"] - 180, **LIMIT, label=f"phase for {data['limit_deg']:g} deg margin")
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Replica loop gain, core extracted, least margin of three controls")
    magnitude.legend(loc="lower left", fontsize=7)
    phase.legend(loc="lower left", fontsize=7)
    save(drawing, path)


def draw_duty(data, path):
    drawing, axes = figure()
    low, high = data["limits_pct"]
    for corner, samples in data["corners"].items():
        measured = [(sample, duty) for sample, duty in samples if duty is not None]
        label = f"{corner}, {len(measured)} of {len(samples)} samples"
        axes.plot([sample for sample, _ in measured], [duty for _, duty in measured], "o", color=COLOURS[corner],
                  markersize=4, label=label)
    axes.axhline(low, **LIMIT, label=f"limits {low:g} and {high:g}%")
    axes.axhline(high, **LIMIT)
    axes.axhline(50, color="0.6", linewidth=0.8)
    values = [duty for samples in data["corners"].values() for _, duty in samples if duty is not None] or [low, high]
    axes.set_ylim(min(low - 1, min(values) - 0.5), max(high + 1, max(values) + 0.5))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("clk_out duty cycle (%)")
    axes.set_title("Duty cycle at 1.6 GHz under mismatch, core extracted")
    axes.legend(loc="lower right", ncol=3)
    save(drawing, path)


PLOTS = {
    "tuning": (read_tuning, draw_tuning),
    "model_error": (read_model_error, draw_model_error),
    "supply": (read_supply, draw_supply),
    "startup": (read_startup, draw_startup),
    "loop_gain": (read_loop_gain, draw_loop_gain),
    "duty_mismatch": (read_duty, draw_duty),
}


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from a finished signoff run of signoff/vco.toml")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/vco"), help="the run folder, holding spec/BENCH/CORNER")
    parser.add_argument("--limits", type=Path, default=Path("signoff/vco.limits.toml"))
    parser.add_argument("--duty", type=Path, default=Path("doc/duty_mismatch.txt"), help="the duty mismatch record")
    parser.add_argument("--corners", help="corners with commas between them, in place of all five (start-up: tt and ss_cold)")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    options = parser.parse_args(argv)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    names = options.plots or list(PLOTS)
    options.corners = options.corners.split(",") if options.corners else list(CORNERS)
    if set(options.corners) - set(CORNERS):
        parser.error(f"--corners takes some of {', '.join(CORNERS)}")
    options.startup_corners = [corner for corner in STARTUP_CORNERS if corner in options.corners] or options.corners

    # Every record is read before anything is drawn, so that a missing one leaves the plots of the last run as they were
    found, failed = {}, []
    try:
        limits = records.Limits(options.limits)
        if any(name != "duty_mismatch" for name in names):
            records.check_finished(options.run)
    except RecordError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    for name in names:
        try:
            found[name] = PLOTS[name][0](options, limits)
        except RecordError as error:
            failed.append(f"{name}: {error}")
    if failed:
        print("plots.py: no plot was drawn, since these records are missing or unreadable:", file=sys.stderr)
        for line in failed:
            print(f"  {line}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for name in names:
        PLOTS[name][1](found[name], options.out / f"{name}.png")
        print(f"{options.out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
