import re
import subprocess
import sys
from pathlib import Path

import numpy

from figures import report
from loop import phase_margin
from vcobench import SimulationFailed, run_ngspice, setting, transient
from waveform import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CONTROLS = ("lo", "mid", "hi")
RING = ("ph0p", "ph0n", "ph1p", "ph1n", "ph2p", "ph2n", "ph3p", "ph3n")

# The inverter's self-bias loop, opened at both of its gates
LOOP_DEVICES = ("xinvp", "xinvn")

# STEP WHILE RUNNING
# A current into the inverter's gate node moves its mean by some tens of mV while the ring runs. The step
# waits 9 ns because the coupling capacitor leaves the DC point with the ring's start pattern on it, and at
# ss_cold clk_out needs about 4 ns of that time to start switching.
STEP_AMPS = 2e-6
STEP_AT = 9e-9
STEP_STOP = "16.9991n"
STEP_WINDOWS = 3
SETTLED = 0.1

# HOLD RELEASE
# hold falls while the ring runs at the top of the control range. Duty bounds are the duty row's.
RELEASE_AT = 6e-9
RELEASE_STOP = "15.9991n"
DUTY_BOUNDS = (47.0, 53.0)

# Figures that the loop deck echoes at each control, as name_control_unit
OPERATING = (("tail", "ua"), ("tail_vds", "mv"), ("tail_vdsat", "mv"), ("tail_margin", "mv"), ("crossing", "v"))


class NoCrossover(Exception):
    """A loop whose gain never reaches 0 dB has no margin to give."""


# NETLISTS

def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(netlist, name):
    """The lines of one .subckt, from its header to its .ends, with continuation lines joined."""
    lines = joined(netlist)
    start = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line)]
    if len(start) != 1:
        raise MeasureError(f"netlist holds {len(start)} definitions of {name}, expected 1")
    for index in range(start[0] + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[index]):
            return lines[start[0]:index + 1]
    raise MeasureError(f"{name} has no .ends")


def open_copy(lines, devices, name):
    """Copy of a subcircuit with the gates of devices moved to a new port forward, and their old net made a port.

    Every device must be an instance with drain, gate, source and bulk, and all of them must share one gate net.
    """
    header = lines[0].split()
    gates, found, body = set(), set(), []
    for line in lines[1:-1]:
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower() in devices:
            if len(tokens) < 6:
                raise MeasureError(f"device {tokens[0]} has too few terminals: {line}")
            found.add(tokens[0].lower())
            gates.add(tokens[2])
            tokens[2] = "forward"
            line = " ".join(tokens)
        body.append(line)
    missing = set(devices) - found
    if missing:
        raise MeasureError(f"{header[1]} has no device {', '.join(sorted(missing))}")
    if len(gates) != 1:
        raise MeasureError(f"the gates of {', '.join(devices)} sit on {len(gates)} nets, expected one")
    back = gates.pop()
    if back in header[2:] or "forward" in header[2:]:
        raise MeasureError(f"the loop of {', '.join(devices)} cannot be opened at {back}")
    return "\n".join([" ".join([".subckt", name, *header[2:], "forward", back]), *body, f".ends {name}", ""])


def top_copy(top, ports, name, nodes, cell="vco_d2s", added=()):
    """The top vco renamed to name, with the converter's ports in nodes wired to the given nets.

    ports are the converter's own, in order. The new nets join the copy's ports, and added nets go at the
    end of the converter's instance, for a cell with more ports than vco_d2s.
    """
    lines, found = [], 0
    for line in joined(top):
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", "vco"]:
            extra = [net for net in [*nodes.values(), *added] if net not in words[2:]]
            line = " ".join([".subckt", name, *words[2:], *dict.fromkeys(extra)])
        elif words[:2] == [".ends", "vco"]:
            line = f".ends {name}"
        elif words and words[0].lower().startswith("x") and words[-1] == "vco_d2s":
            if len(words) != len(ports) + 2:
                raise MeasureError(f"{words[0]} has {len(words) - 2} nodes, vco_d2s has {len(ports)} ports")
            wired = dict(zip(ports, words[1:-1]))
            unknown = set(nodes) - set(wired)
            if unknown:
                raise MeasureError(f"vco_d2s has no port {', '.join(sorted(unknown))}")
            wired.update(nodes)
            line = " ".join([words[0], *wired.values(), *added, cell])
            found += 1
        lines.append(line)
    if found != 1 or sum(line.startswith(f".subckt {name} ") for line in lines) != 1:
        raise MeasureError(f"the top holds {found} converters, expected 1")
    return "\n".join(lines) + "\n"


def joins():
    """0 V sources that join every ring node to ph0p, so that the ring rests at its balanced crossing."""
    return [f"vjoin{node} xvco.{RING[0]} xvco.{node} 0" for node in RING[1:]]


# LOOP GAIN

def margins(frequency, gain_db, phase_deg):
    """(margin, crossover) of one loop gain; NoCrossover where the gain stays below 0 dB at every frequency."""
    gain_db = numpy.asarray(gain_db, dtype=float)
    if len(gain_db) and numpy.all(numpy.isfinite(gain_db)) and gain_db.max() <= 0:
        raise NoCrossover(10 ** (gain_db.max() / 20))
    return phase_margin(frequency, gain_db, phase_deg)


def least_return(gain_db, phase_deg):
    """Least |1 + T| over the sweep, the distance of the loop gain from the critical point."""
    gain = 10 ** (numpy.asarray(gain_db, dtype=float) / 20)
    phase = numpy.radians(numpy.asarray(phase_deg, dtype=float))
    distance = abs(1 + gain * numpy.exp(1j * phase))
    if not len(distance) or not numpy.all(numpy.isfinite(distance)):
        raise MeasureError("loop gain has no finite points")
    return distance.min()


def gain_margin(frequency, gain_db, phase_deg):
    """(margin in dB, frequency) where the phase of T first falls through -180 degrees, or None if it never does."""
    gain_db, phase_deg = numpy.asarray(gain_db, dtype=float), numpy.asarray(phase_deg, dtype=float)
    falls = numpy.nonzero((phase_deg[:-1] > -180) & (phase_deg[1:] <= -180))[0]
    if not len(falls):
        return None
    index = falls[0]
    share = (phase_deg[index] + 180) / (phase_deg[index] - phase_deg[index + 1])
    gain = gain_db[index] + share * (gain_db[index + 1] - gain_db[index])
    crossing = 10 ** (numpy.log10(frequency[index]) + share * (numpy.log10(frequency[index + 1]) - numpy.log10(frequency[index])))
    return -gain, crossing


def loop_figures(folder):
    """Figures of the inverter's loop from loop_lo.dat, loop_mid.dat and loop_hi.dat in folder.

    pm_deg is the least margin over the three controls, and is left out when any control gives none, so the
    row cannot pass on a part of the sweep. A loop that stays below 0 dB gets its peak gain and, where its
    phase reaches -180 degrees, its gain margin.
    """
    found, missing, least, returns = {}, [], [], []
    for control in CONTROLS:
        frequency, values = read_wrdata(Path(folder) / f"loop_{control}.dat", ("gain_db", "phase_deg"))
        returns.append(least_return(values["gain_db"], values["phase_deg"]))
        try:
            margin, crossover = margins(frequency, values["gain_db"], values["phase_deg"])
        except NoCrossover as peak:
            found[f"peak_gain_{control}"] = peak.args[0]
            below = gain_margin(frequency, values["gain_db"], values["phase_deg"])
            if below is not None:
                found[f"gm_{control}_db"] = below[0]
            missing.append(f"{control} control: gain below 0 dB at every frequency, peak {peak.args[0]:.3g}")
            continue
        except MeasureError as error:
            # The file was read, so this is the loop's own shape, for example positive feedback
            missing.append(f"{control} control: {error}")
            continue
        found[f"pm_{control}_deg"] = margin
        found[f"f_unity_{control}_mhz"] = crossover / 1e6
        found[f"gain_{control}_db"] = values["gain_db"][0]
        least.append(margin)
    if len(least) == len(CONTROLS):
        found["pm_deg"] = min(least)
    found["least_return"] = min(returns)
    for line in missing:
        print(f"# converter: no margin, inverter loop at {line}")
    return found


def echoed(log, names, controls=CONTROLS):
    """Figures echoed as "name_control_unit = value" in an ngspice log; every one must be there once and be finite."""
    found = {}
    for control in controls:
        for name, unit in names:
            key = f"{name}_{control}_{unit}"
            values = re.findall(rf"(?m)^{re.escape(key)}\s*=\s*(\S+)\s*$", log)
            if len(values) != 1:
                raise MeasureError(f"the log holds {len(values)} values of {key}, expected 1")
            try:
                found[key] = float(values[0])
            except ValueError as error:
                raise MeasureError(f"{key} = {values[0]} is not a number") from error
            if not numpy.isfinite(found[key]):
                raise MeasureError(f"{key} = {values[0]} is not finite")
    return found


# STEP WHILE RUNNING

def window_means(time, value, clock, level):
    """(start, stop, mean of value) over each whole period of clock, periods between its rising crossings."""
    time, value, clock = (numpy.asarray(array, dtype=float) for array in (time, value, clock))
    rises = crossings(time, clock, level, "rise")
    windows = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (time > start) & (time < stop)
        points = numpy.concatenate(([start], time[inside], [stop]))
        samples = numpy.concatenate(([numpy.interp(start, time, value)], value[inside], [numpy.interp(stop, time, value)]))
        windows.append((start, stop, float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(points)) / (stop - start))))
    return windows


def step_response(time, value, clock, level, at):
    """(shift, overshoot in percent, settling time) of the period mean of value after a step at time at.

    The shift is the mean of the last STEP_WINDOWS periods less that of the last STEP_WINDOWS before the
    step, and settling ends with the first period from which every period lies within SETTLED of the shift.
    """
    windows = window_means(time, value, clock, level)
    before = [mean for start, stop, mean in windows if stop <= at]
    after = [(stop, mean) for start, stop, mean in windows if start >= at]
    if len(before) < STEP_WINDOWS or len(after) < 2 * STEP_WINDOWS:
        raise MeasureError(f"{len(before)} periods before the step and {len(after)} after, "
                           f"need {STEP_WINDOWS} and {2 * STEP_WINDOWS}")
    start = numpy.mean(before[-STEP_WINDOWS:])
    final = numpy.mean([mean for _, mean in after[-STEP_WINDOWS:]])
    shift = final - start
    spread = numpy.ptp(before[-STEP_WINDOWS:])
    if abs(shift) <= 2 * spread or shift == 0:
        raise MeasureError(f"the step moved the mean by {1e3 * shift:.3g} mV, within the spread of "
                           f"{1e3 * spread:.3g} mV before it")
    overshoot = max(100 * ((mean - start) / shift - 1) for _, mean in after)
    outside = [index for index, (_, mean) in enumerate(after) if abs(mean - final) > SETTLED * abs(shift)]
    if outside and outside[-1] >= len(after) - STEP_WINDOWS:
        raise MeasureError("the mean had not settled by the end of the run")
    settled = after[outside[-1] + 1][0] if outside else after[0][0]
    return shift, max(overshoot, 0.0), settled - at


# HOLD RELEASE

def pulses(time, clock, level):
    """(start, stop, high share in percent) of each whole period of clock, between its rising crossings."""
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    found = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"the period from {1e9 * start:.4g} ns holds {len(inside)} falling crossings")
        found.append((start, stop, 100 * (inside[0] - start) / (stop - start)))
    return found


def release_figures(time, clock, level, at):
    """Time from at until the first period from which every period's duty lies within DUTY_BOUNDS, and the
    least share of a period spent high or low in any period after at."""
    after = [period for period in pulses(time, clock, level) if period[0] >= at]
    if len(after) < 4:
        raise MeasureError(f"{len(after)} whole periods of clk_out after hold falls, need 4")
    low, high = DUTY_BOUNDS
    outside = [index for index, (_, _, share) in enumerate(after) if not low <= share <= high]
    if outside and outside[-1] >= len(after) - 2:
        raise MeasureError("the duty was still outside its bounds at the end of the run")
    settled = after[outside[-1] + 1][0] if outside else after[0][0]
    least = min(min(share, 100 - share) for _, _, share in after)
    return settled - at, least


def hold_release_bench(folder, top, netlist):
    """clk_out's periods after hold falls with the ring running at vctrl_hi, the converter held before."""
    volts = float(setting("vdd"))
    position = ports_of(netlist, "vco_d2s").index("hold")
    lines = []
    for line in joined(top):
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1] == "vco_d2s":
            words[1 + position] = "hold_bench"
            line = " ".join(words)
        lines.append(line)
    (folder / "release").mkdir(exist_ok=True)
    (folder / "release" / "vco_held.sp").write_text("\n".join(lines) + "\n")
    deck = [
        ".include vco_held.sp",
        f".include {ROOT}/benches/fixture.sp",
        ".global hold_bench",
        f"vsupply vdd 0 {volts}",
        f"vhold hold_bench 0 pwl(0 {volts} {RELEASE_AT:.4g} {volts} {RELEASE_AT + 50e-12:.4g} 0)",
    ]
    time, values = transient("release", deck, {"clk_out": "v(clk_out)"}, volts, setting("vctrl_hi"), step="4p",
                             stop=RELEASE_STOP)
    settle, least = release_figures(time, values["clk_out"], volts / 2, RELEASE_AT)
    return {"release_settle_ns": 1e9 * settle, "release_least_pulse_pct": least}


# BENCH

def ports_of(netlist, name):
    return subcircuit(netlist, name)[0].split()[2:]


def loop_bench(folder, top, netlist):
    d2s = subcircuit(netlist, "vco_d2s")
    ports = ports_of(netlist, "vco_d2s")
    cells = folder / "loop_cells.spice"
    cells.write_text("\n".join([
        f".include {setting('header')}",
        f".include {setting('netlist')}",
        f".include {ROOT}/benches/sources.sp",
        open_copy(d2s, LOOP_DEVICES, "vco_d2s_open"),
        top_copy(top, ports, "vco_loop", {"hold": "vss"}, cell="vco_d2s_open", added=("forward", "back")),
        "xvco vdd 0 vctrl iref clk_out forward back vco_loop",
        *joins(),
    ]))
    deck = (ROOT / "benches" / "converter.sp").read_text()
    (folder / "loop.sp").write_text(deck)
    run_ngspice(folder, "loop", "on the inverter loop")
    found = echoed((folder / "loop.log").read_text(), OPERATING)
    found.update(loop_figures(folder))
    found["tail_margin_mv"] = min(found[f"tail_margin_{control}_mv"] for control in CONTROLS)
    return found


def idle_bench(folder, top, netlist):
    """Converter and buffer current and clk_out with the ring still at its crossing and hold asserted."""
    volts = float(setting("vdd"))
    ports = ports_of(netlist, "vco_d2s")
    (folder / "idle").mkdir(exist_ok=True)
    still = top_copy(top, ports, "vco_still", {"vdd": "vdd_converter", "hold": "hold"})
    (folder / "idle" / "vco_still.sp").write_text(still)
    lines = [
        ".include vco_still.sp",
        f".include {ROOT}/benches/sources.sp",
        f"vsupply vdd 0 {volts}",
        "vconverter vdd vdd_converter 0",
        f"vhold hold_source 0 {volts}",
        "rhold hold_source hold 1k",
        "xvco vdd 0 vctrl iref clk_out vdd_converter hold vco_still",
        *joins(),
    ]
    time, values = transient("idle", lines, {"converter": "i(vconverter)", "buffer": "i(vbuffer)",
                                              "clk_out": "v(clk_out)"}, volts, setting("vctrl_hi"), step="10p",
                             stop="5.9991n", running=False)
    last = time >= time[-1] - 2e-9
    if last.sum() < 3:
        raise MeasureError("the idle run holds too few points in its last 2 ns")
    return {
        "idle_converter_na": 1e9 * float(numpy.mean(values["converter"][last])),
        "idle_buffer_na": -1e9 * float(numpy.mean(values["buffer"][last])),
        "idle_clk_out_mv": 1e3 * float(numpy.max(values["clk_out"][last])),
    }


def step_bench():
    """The gate node's mean after a small current step, with the ring running at mid control."""
    volts = float(setting("vdd"))
    lines = [
        f".include {ROOT}/spice/vco.sp",
        f".include {ROOT}/benches/fixture.sp",
        f"vsupply vdd 0 {volts}",
        f"istep 0 xvco.xd2s.gate pwl(0 0 {STEP_AT:.4g} 0 {STEP_AT + 50e-12:.4g} {STEP_AMPS:.4g})",
    ]
    time, values = transient("step", lines, {"gate": "v(xvco.xd2s.gate)", "clk_out": "v(clk_out)"}, volts,
                             setting("vctrl_mid"), step="4p", stop=STEP_STOP)
    shift, overshoot, settle = step_response(time, values["gate"], values["clk_out"], volts / 2, STEP_AT)
    return {"step_shift_mv": 1e3 * shift, "step_overshoot_pct": overshoot, "step_settle_ns": 1e9 * settle}


def converter_bench():
    folder = Path(setting("dir"))
    top = (ROOT / "spice/vco.sp").read_text()
    netlist = Path(setting("netlist")).read_text()
    found = loop_bench(folder, top, netlist)
    found.update(idle_bench(folder, top, netlist))
    found.update(step_bench())
    found.update(hold_release_bench(folder, top, netlist))
    return found


BENCHES = {"converter": converter_bench}


def main(argv):
    return report("converter.py", BENCHES, argv, (), (SimulationFailed, MeasureError, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
