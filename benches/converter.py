import re
import subprocess
import sys
from pathlib import Path

import numpy

from figures import report
from loop import phase_margin
from vcobench import SimulationFailed, run_ngspice, setting
from waveform import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CONTROLS = ("lo", "mid", "hi")

# Each loop is opened at the gates of the listed devices. The copy's last two ports are the new gate net and
# the net that drove it.
LOOPS = {
    "bias": ("xtail",),
    "inverter": ("xinvp", "xinvn"),
}


class NoCrossover(Exception):
    """A loop whose gain never reaches 0 dB has no margin to give."""


def subcircuit(netlist, name):
    """The lines of one .subckt, from its header to its .ends, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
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


def figures(folder):
    """Figures of both loops from the wrdata files in folder.

    pm_deg is the self-bias loop's least margin over the three controls, and is left out when any control
    gives none, so the row cannot pass on a part of the sweep. A loop that stays below 0 dB gets its peak gain
    and, where its phase reaches -180 degrees, its gain margin. Every loop gets its least |1 + T|.
    """
    found, missing, returns = {}, [], {}
    for loop in LOOPS:
        least = []
        for control in CONTROLS:
            frequency, values = read_wrdata(Path(folder) / f"{loop}_{control}.dat", ("gain_db", "phase_deg"))
            found[f"return_{loop}_{control}"] = least_return(values["gain_db"], values["phase_deg"])
            returns.setdefault(loop, []).append(found[f"return_{loop}_{control}"])
            try:
                margin, crossover = margins(frequency, values["gain_db"], values["phase_deg"])
            except NoCrossover as peak:
                found[f"peak_gain_{loop}_{control}"] = peak.args[0]
                below = gain_margin(frequency, values["gain_db"], values["phase_deg"])
                if below is None:
                    missing.append(f"{loop} loop at {control} control: phase never reaches -180 degrees, so no gain margin")
                else:
                    found[f"gm_{loop}_{control}_db"] = below[0]
                    found[f"f_180_{loop}_{control}_mhz"] = below[1] / 1e6
                missing.append(f"{loop} loop at {control} control: gain below 0 dB at every frequency, peak {peak.args[0]:.3g}")
                continue
            except MeasureError as error:
                # The file was read, so this is the loop's own shape, for example positive feedback
                missing.append(f"{loop} loop at {control} control: {error}")
                continue
            found[f"pm_{loop}_{control}_deg"] = margin
            found[f"f_unity_{loop}_{control}_mhz"] = crossover / 1e6
            found[f"gain_{loop}_{control}_db"] = values["gain_db"][0]
            least.append(margin)
        if len(least) == len(CONTROLS):
            found["pm_deg" if loop == "bias" else f"pm_{loop}_deg"] = min(least)
        found[f"least_return_{loop}"] = min(returns[loop])
    for line in missing:
        print(f"# converter: no margin, {line}")
    return found


def simulate(loop, folder):
    netlist = Path(setting("netlist")).read_text()
    cells = folder / f"{loop}_cells.spice"
    cells.write_text("\n".join([
        f".include {setting('header')}",
        f".include {setting('netlist')}",
        f".include {ROOT}/benches/sources.sp",
        open_copy(subcircuit(netlist, "vco_d2s"), LOOPS[loop], "vco_d2s_open"),
    ]))
    deck = (ROOT / "benches" / "converter.sp").read_text()
    deck = deck.replace("converter_cells.spice", cells.name).replace("loop_", f"{loop}_")
    (folder / f"{loop}.sp").write_text(deck)
    run_ngspice(folder, loop, f"on the {loop} loop")


def converter_bench():
    folder = Path(setting("dir"))
    for loop in LOOPS:
        simulate(loop, folder)
    return figures(folder)


BENCHES = {"converter": converter_bench}


def main(argv):
    return report("converter.py", BENCHES, argv, (), (SimulationFailed, MeasureError, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
