import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from figures import report
from search import SearchError, search_control
from waveform import MeasureError, crossings, duty, frequency, mean_over_periods, pulses_after, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 10
# The bottom of the control range at ss_cold fits only four periods in one run in some mismatch samples
LEAST_CYCLES = 3
DUTY_CYCLES = 20
RUNS = 4
# Off the time-step grid, because ngspice fails with "timestep too small" on a round-off step at a stop on the grid
STOP = "29.9991n"
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|^error:|timestep too small|simulation\(s\) aborted|no such vector|singular matrix")


class SimulationFailed(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, ""):
        raise SimulationFailed(f"SIGNOFF_{name.upper()} is not set")
    return value


def run_ngspice(folder, name, what):
    """Runs folder/name.sp in batch mode, keeps its output in folder/name.log, and fails on any ngspice error."""
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or FAILURE.search(done.stdout + done.stderr):
        raise SimulationFailed(f"ngspice failed {what}; see {folder / name}.log")


# Blocks that the top must hold. Any other instance on vdd, such as a later block, is split off as well.
BLOCKS = ("xbias", "xota", "xcore", "xd2s")
NAMES = {"xd2s": "converter"}


def block_name(instance):
    return NAMES.get(instance, instance[1:])


def block_supplies(text):
    """{instance: supply pin} for every instance of the top (spice/vco.sp) that takes vdd, in the top's order."""
    supplies, inside = {}, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", "vco"]:
            inside = True
        elif words[:2] == [".ends", "vco"]:
            inside = False
        elif inside and words and words[0].lower().startswith("x") and "vdd" in words[1:]:
            if words[1] != "vdd":
                raise SimulationFailed(f"spice/vco.sp: {words[0]} does not take vdd as its first node")
            supplies[words[0]] = f"vdd_{block_name(words[0])}"
    missing = [block for block in BLOCKS if block not in supplies]
    if missing:
        raise SimulationFailed(f"spice/vco.sp: the top has no {', '.join(missing)}")
    return supplies


def split_top(text):
    """The top netlist (spice/vco.sp) with each block on its own supply pin, so that a bench can read the current by block."""
    supplies = block_supplies(text)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco"]:
            line = " ".join([".subckt vco_split", *supplies.values(), *words[3:]])
        elif words[:2] == [".ends", "vco"]:
            line = ".ends vco_split"
        elif words and words[0] in supplies:
            line = " ".join([words[0], supplies[words[0]], *words[2:]])
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if text.count("vco_split") != 2 or " vdd " in text:
        raise SimulationFailed("spice/vco.sp: the top could not be split by block")
    return text


def transient(label, lines, vectors, volts, control, step="2p", stop=STOP, running=True):
    """Writes and runs one transient deck of the whole VCO in its own folder, and reads the vectors it saves.

    lines hold the deck's own part: the top, its supplies and its fixture. vectors maps each name read
    back to the vector that ngspice saves for it. With running false the ring starts from its DC point.
    """
    folder = Path(setting("dir")) / label
    folder.mkdir(parents=True, exist_ok=True)
    saved = " ".join(vectors.values())
    (folder / f"{label}.sp").write_text("\n".join([
        f"vcobench {label}",
        f".include {os.path.abspath(setting('header'))}",
        f".include {os.path.abspath(setting('netlist'))}",
        *lines,
        *([f".include {ROOT}/benches/running.sp"] if running else []),
        f".param vctrl={control} tkick=0 vdd_start={{vdd}} t_ramp=1 ring_start={0.7 * volts:.6g}",
        f".tran {step} {stop} 0 {step}",
        ".control",
        f"save {saved}",
        "run",
        f"wrdata {label}.dat {saved}",
        ".endc",
        ".end",
        "",
    ]))
    run_ngspice(folder, label, f"in {label}")
    try:
        return read_wrdata(folder / f"{label}.dat", tuple(vectors))
    except MeasureError as error:
        raise SimulationFailed(f"{label}: {error}") from error


def simulate_by_block(label, control, volts, nodes=()):
    """One transient of the whole VCO with each block's supply current read on its own.

    Returns (time, clk_out, {block name: supply current}), and a dict of the voltages of the nodes named in
    nodes as a fourth item when there are any.
    """
    folder = Path(setting("dir")) / label
    folder.mkdir(parents=True, exist_ok=True)
    top = (ROOT / "spice/vco.sp").read_text()
    supplies = block_supplies(top)
    (folder / "vco_split.sp").write_text(split_top(top))
    currents = [f"i(v{supply})" for supply in supplies.values()]
    lines = [
        ".include vco_split.sp",
        f".include {ROOT}/benches/sources.sp",
        f"vsupply vdd 0 {volts}",
        *(f"v{supply} vdd {supply} 0" for supply in supplies.values()),
        f"xvco {' '.join(supplies.values())} 0 vctrl iref clk_out vco_split",
        f".include {ROOT}/benches/kick.sp",
    ]
    vectors = {"clk_out": "v(clk_out)", **{current: current for current in currents}, **{node: f"v({node})" for node in nodes}}
    time, values = transient(label, lines, vectors, volts, control)
    blocks = {block_name(block): values[f"i(v{supply})"] for block, supply in supplies.items()}
    if nodes:
        return time, values["clk_out"], blocks, {node: values[node] for node in nodes}
    return time, values["clk_out"], blocks


def simulate(label, control, volts, step="2p", nodes=()):
    """One transient of the whole VCO. Returns (time, clk_out, supply current) from the run's wrdata file.

    Nodes named in nodes (for example "xvco.ph0p") are saved as well and come back as a fourth item, a dict
    of their voltages by name.
    """
    lines = [
        f".include {ROOT}/spice/vco.sp",
        f".include {ROOT}/benches/fixture.sp",
        # Only the IP's supply moves. The reference and the buffer stay on their own supplies at the corner's vdd.
        f"vsupply vdd 0 {volts}",
    ]
    vectors = {"clk_out": "v(clk_out)", "i(vsupply)": "i(vsupply)", **{node: f"v({node})" for node in nodes}}
    time, values = transient(label, lines, vectors, volts, control, step)
    if nodes:
        return time, values["clk_out"], values["i(vsupply)"], {node: values[node] for node in nodes}
    return time, values["clk_out"], values["i(vsupply)"]


def clock_frequency(time, clock, volts):
    """Frequency at clk_out over the last CYCLES periods, or over as few as LEAST_CYCLES where the ring is slow.

    A ring that did not run for LEAST_CYCLES periods raises MeasureError.
    """
    periods = min(CYCLES, len(crossings(time, clock, volts / 2, "rise")) - 1)
    return frequency(time, clock, volts / 2, max(periods, LEAST_CYCLES))


class Runs:
    """Numbered transients at one supply, for a search."""

    def __init__(self, volts, step="2p"):
        self.volts, self.step, self.count, self.last = volts, step, 0, None

    def __call__(self, control):
        self.count += 1
        time, clock, current = simulate(f"run{self.count}", control, self.volts, self.step)
        self.last = (control, time, clock, current)
        return clock_frequency(time, clock, self.volts)


def find(target, runs):
    """Search the control for the target frequency. The last run is the one found.

    The ends of the control range are run first, and RUNS more runs inside the bracket follow.
    """
    lo, hi = float(setting("vctrl_lo")), float(setting("vctrl_hi"))
    ends = runs(lo), runs(hi)
    result = search_control(runs, target, lo, hi, runs=RUNS, f_lo=ends[0], f_hi=ends[1])
    print(f"# search for {target / 1e9:g} GHz: " + ", ".join(f"{x:.4f} V {f / 1e9:.4f} GHz" for x, f in result.history))
    if runs.last[0] != result.x:
        runs(result.x)
    return result


def supply_bench():
    """The frequency over the supply range at the 1.2 GHz control, with the current by block at that control.

    The current by block is read here rather than in the power bench at every corner, because this bench has
    already searched for the same control at the same supply.
    """
    volts = float(setting("vdd"))
    runs = Runs(volts)
    result = find(1.2e9, runs)
    figures = power_figures(result, runs, volts)
    found = []
    for index, level in enumerate(numpy.linspace(float(setting("vdd_lo")), float(setting("vdd_hi")), 5)):
        time, clock, _ = simulate(f"supply{index}", result.x, level)
        try:
            found.append(clock_frequency(time, clock, level))
        except MeasureError as error:
            raise MeasureError(f"the ring stopped at {level:.3f} V of the sweep: {error}") from error
        print(f"f_{index}_ghz = {found[-1] / 1e9:.6g}")
    return {**figures, "df_pct": 100 * (max(found) - min(found)) / 1.2e9}


def duty_bench():
    volts = float(setting("vdd"))
    runs = Runs(volts, "1p")
    result = find(1.6e9, runs)
    _, time, clock, _ = runs.last
    return {"vctrl_v": result.x, "f_ghz": result.f / 1e9, "duty_pct": duty(time, clock, volts / 2, DUTY_CYCLES)}


def power_bench():
    volts = float(setting("vdd"))
    runs = Runs(volts)
    return power_figures(find(1.2e9, runs), runs, volts)


def power_figures(result, runs, volts):
    """The whole VCO's current in the last run of a search, then each block's in a run of its own."""
    _, time, clock, current = runs.last
    # ngspice gives a source's delivered current as negative
    mean = mean_over_periods(time, current, clock, volts / 2, CYCLES)
    figures = {"vctrl_v": result.x, "f_ghz": result.f / 1e9, "idd_ma": -1e3 * mean}

    # The meters sit between vsupply and each block, so each reads the current that the block draws as positive.
    time, clock, blocks = simulate_by_block("blocks", result.x, volts)
    for name, current in blocks.items():
        figures[f"idd_{name}_ua"] = 1e6 * mean_over_periods(time, current, clock, volts / 2, CYCLES)
    figures["idd_blocks_ma"] = sum(figures[f"idd_{name}_ua"] for name in blocks) / 1e3
    return figures


def tuning_bench():
    volts = float(setting("vdd"))
    controls = numpy.linspace(float(setting("vctrl_lo")), float(setting("vctrl_hi")), 14)

    def one(pair):
        index, control = pair
        time, clock, _ = simulate(f"tuning{index}", control, volts)
        try:
            return clock_frequency(time, clock, volts)
        except MeasureError:
            return None

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 1)) as pool:
        found = list(pool.map(one, enumerate(controls)))
    stopped = [f"{control:.3f} V" for control, value in zip(controls, found) if value is None]
    if stopped:
        raise MeasureError("the ring did not run at " + ", ".join(stopped))
    return {f"f_{round(control * 1000)}mv_ghz": value / 1e9 for control, value in zip(controls, found)}


def quiet_bench():
    """The start circuit on a running ring at 1.32 V, at the bottom of the control range and with the control at
    VDD: its kicks, which must be none, and its own supply current."""
    volts = float(setting("vdd_hi"))
    figures = {}
    for label, control in (("lo", float(setting("vctrl_lo"))), ("vdd", volts)):
        time, clock, blocks, nodes = simulate_by_block(f"quiet_{label}", control, volts, nodes=("xvco.xstart.kick",))
        periods = min(CYCLES, len(crossings(time, clock, volts / 2, "rise")) - 1)
        current = mean_over_periods(time, blocks["start"], clock, volts / 2, max(periods, LEAST_CYCLES))
        figures[f"idd_start_{label}_ua"] = 1e6 * current
        figures[f"kicks_{label}"] = pulses_after(time, nodes["xvco.xstart.kick"], volts / 2, 0.0)
    figures["idd_start_ua"] = max(figures["idd_start_lo_ua"], figures["idd_start_vdd_ua"])
    figures["kicks"] = figures["kicks_lo"] + figures["kicks_vdd"]
    return figures

BENCHES = {"supply": supply_bench, "duty": duty_bench, "power": power_bench, "tuning": tuning_bench, "quiet": quiet_bench}


def main(argv):
    return report("vcobench.py", BENCHES, argv, (SearchError, MeasureError), (SimulationFailed, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
