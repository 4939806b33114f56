import os
import sys
from pathlib import Path

import numpy

from figures import report
from loop import phase_margin
from waveform import (MeasureError, crossings, frequency, pulses_after, read_wrdata, running_since, settle_time,
                      step_response, step_time, swing)

CYCLES = 20
TUNE_CYCLES = 5
RAIL_SPAN = 50e-9
# The start circuit is given this long to see the still ring before clk_out is judged.
RELEASE_SETTLE = 5e-9
# A final period longer than this is no oscillation at the release bench's controls.
RELEASE_LONGEST = 2e-9
RELEASE_RUNS = (("lo", "hi"), ("lo", "vdd"), ("hi", "hi"), ("hi", "vdd"))
BALANCED_RUNS = 10
# the supply ramp of benches/slow_ramp.sp
SLOW_RAMP = 2e-6


class NotToggling(Exception):
    """The circuit ran but did not do what the figure measures."""


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, ""):
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def clock_wave(name, vectors=("clk_out",)):
    time, values = read_wrdata(folder() / name, vectors)
    return time, values


def guarded(function, *arguments, **keywords):
    """A MeasureError raised on a wave that was read is the circuit's failure, not the bench's."""
    try:
        return function(*arguments, **keywords)
    except MeasureError as error:
        raise NotToggling(str(error)) from error


def clock():
    time, values = clock_wave("clock.dat")
    level = supply() / 2
    least = guarded(swing, time, values["clk_out"], CYCLES, level)
    return {"swing_pct": 100 * least / supply(), "f_mid_ghz": guarded(frequency, time, values["clk_out"], level, CYCLES) / 1e9}


def tune():
    """Each end is read on its own, so a ring that stops at one end still gives the other figure.

    The frequency is read at the clock buffer's output, because a converter that cannot follow the ring
    can leave clk_out crossing vdd/2 with too little swing to switch the buffer.
    """
    found, stopped = {}, []
    for end in ("lo", "hi"):
        time, values = clock_wave(f"tune_{end}.dat", ("clk_out", "clk_buf"))
        try:
            found[f"f_{end}_ghz"] = guarded(frequency, time, values["clk_buf"], supply() / 2, TUNE_CYCLES) / 1e9
            found[f"swing_{end}_pct"] = 100 * guarded(swing, time, values["clk_out"], TUNE_CYCLES, supply() / 2) / supply()
        except NotToggling as error:
            stopped.append(f"f_{end}_ghz: {error}")
    for line in stopped:
        print(f"# tune: no figure, the circuit did not do what is measured: {line}")
    return found


def startup():
    found = {}
    for end in ("lo", "hi"):
        time, values = clock_wave(f"startup_{end}.dat", ("clk_out", "xvco.vbn"))
        found[f"t_start_{end}_ns"] = guarded(settle_time, time, values["clk_out"], supply() / 2) * 1e9
        vbn = values["xvco.vbn"]
        final = vbn[-1]
        within = abs(vbn - final) > 0.02 * abs(final)
        found[f"vbn_settle_{end}_ns"] = time[within.nonzero()[0][-1] + 1] * 1e9 if within.any() else 0.0
    found["t_start_ns"] = max(found["t_start_lo_ns"], found["t_start_hi_ns"])
    return found


def stb():
    found = {}
    for control in ("lo", "mid", "hi"):
        frequencies, values = read_wrdata(folder() / f"stb_{control}.dat", ("gain_db", "phase_deg"))
        margin, crossover = guarded(phase_margin, frequencies, values["gain_db"], values["phase_deg"])
        found[f"pm_{control}_deg"] = margin
        found[f"f_unity_{control}_mhz"] = crossover / 1e6
    found["pm_deg"] = min(found[f"pm_{control}_deg"] for control in ("lo", "mid", "hi"))
    return found


def rail_step():
    """The ring's own frequency after the step, read at stage 4's differential crossings."""
    time, values = read_wrdata(folder() / "rail_step.dat", ("xvco.ph3p", "xvco.ph3n", "vdd"))
    start, change = step_time(time, values["vdd"])
    response = guarded(step_response, time, values["xvco.ph3p"] - values["xvco.ph3n"], start, RAIL_SPAN)
    return {
        "peak_pct": 100 * abs(response["peak"]),
        "shift_ps": 1e12 * abs(response["shift"]),
        "peak_signed_pct": 100 * response["peak"],
        "peak_at_ns": 1e9 * (response["peak_at"] - start),
        "shift_signed_ps": 1e12 * response["shift"],
        "shift_at_ns": 1e9 * (response["shift_at"] - start),
        "f_before_ghz": response["f_before"] / 1e9,
        "spread_before_pct": 100 * response["spread_before"],
        "step_mv": 1000 * change,
    }


def release_run(name, volts):
    """Figures of one release of a still ring: when it runs, clk_out's highest level before that, and the kicks."""
    vectors = ("xvco.ph3p", "xvco.ph3n", "clk_out", "xvco.xstart.kick", "xvco.hold")
    time, values = read_wrdata(folder() / f"release_{name}.dat", vectors)
    stage4 = values["xvco.ph3p"] - values["xvco.ph3n"]
    start = guarded(running_since, time, stage4, longest=RELEASE_LONGEST)
    found = {
        "t_run_ns": start * 1e9,
        "kicks": pulses_after(time, values["xvco.xstart.kick"], volts / 2, 0.0),
        "kicks_running": pulses_after(time, values["xvco.xstart.kick"], volts / 2, start),
        "holds_running": pulses_after(time, values["xvco.hold"], volts / 2, start),
    }
    still = (time >= RELEASE_SETTLE) & (time <= start) & quiet_since(time, stage4, RELEASE_LONGEST)
    if still.any():
        found["clk_still_pct"] = 100 * float(values["clk_out"][still].max()) / volts
    return found


def quiet_since(time, value, longest):
    """True where value has had no rising crossing of zero within the last longest seconds: the ring is still there.

    The ring's first, uneven periods come before the steady run that running_since finds, and clk_out follows
    them, so they are not counted as still.
    """
    rises = crossings(time, value, 0.0, "rise")
    if not len(rises):
        return numpy.ones_like(time, dtype=bool)
    previous = numpy.searchsorted(rises, time, side="right") - 1
    since = time - rises[numpy.maximum(previous, 0)]
    return (previous < 0) | (since > longest)


def release():
    """Every run must give its time to run; the clock level is read only where the ring was still after the settle time."""
    found, levels = {}, []
    for supply_end, control in RELEASE_RUNS:
        volts = parameter(f"vdd_{supply_end}")
        run = release_run(f"{supply_end}_{control}", volts)
        for key, value in run.items():
            found[f"{key}_{supply_end}_{control}"] = value
        if "clk_still_pct" in run:
            levels.append(run["clk_still_pct"])
    runs = [f"{supply_end}_{control}" for supply_end, control in RELEASE_RUNS]
    found["t_run_ns"] = max(found[f"t_run_ns_{run}"] for run in runs)
    if levels:
        found["clk_still_pct"] = max(levels)
    else:
        print(f"# release: the ring was never still after {RELEASE_SETTLE * 1e9:g} ns in any run, so clk_out has no still level")
    found["kicks_running"] = sum(found[f"kicks_running_{run}"] for run in runs)
    found["holds_running"] = sum(found[f"holds_running_{run}"] for run in runs)
    return found


def balanced():
    """Runs from a balanced ring: those still at the end, and the latest start of those that run."""
    still, starts, index = 0, [], 0
    while (folder() / f"balanced_{index}.dat").exists():
        time, values = read_wrdata(folder() / f"balanced_{index}.dat", ("xvco.ph3p", "xvco.ph3n", "xvco.xstart.kick"))
        try:
            starts.append(running_since(time, values["xvco.ph3p"] - values["xvco.ph3n"], longest=RELEASE_LONGEST))
        except MeasureError as error:
            print(f"# balanced run {index} is still: {error}")
            still += 1
        index += 1
    if index < BALANCED_RUNS:
        raise MeasureError(f"{index} balanced runs found, need {BALANCED_RUNS}")
    found = {"runs": index, "still_runs": still}
    if starts:
        found["t_run_ns"] = 1e9 * max(starts)
    return found


def slow_ramp():
    """Start-up after a 2 us ramp, timed from the end of the ramp, as the startup bench times it from zero."""
    found = {}
    ramp = SLOW_RAMP
    for control in ("mid", "hi", "vdd"):
        time, values = clock_wave(f"slow_ramp_{control}.dat")
        after = time >= ramp
        found[f"t_start_{control}_ns"] = (guarded(settle_time, time[after], values["clk_out"][after], supply() / 2) - ramp) * 1e9
    found["t_start_ns"] = max(found[f"t_start_{control}_ns"] for control in ("mid", "hi", "vdd"))
    return found


BENCHES = {"clock": clock, "tune": tune, "startup": startup, "stb": stb, "rail_step": rail_step, "release": release, "balanced": balanced, "slow_ramp": slow_ramp}


def main(argv):
    return report("post.py", BENCHES, argv, NotToggling, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
