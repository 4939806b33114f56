import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

from converter import subcircuit
from figures import report
from search import SearchError
from vcobench import Runs, SimulationFailed, clock_frequency, find, run_ngspice, setting, simulate
from waveform import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TARGET = 1.2e9
STAGES = 4
NODES = ("xvco.ph0p", "xvco.ph0n", "xvco.ph3p", "xvco.ph3n")
EDGES = 8                       # last crossings of stage 1 that the slope is averaged over
SPAN = 3e-12                    # half span of the central difference at a crossing (s)
BOLTZMANN = 1.380649e-23
INPUTS = ("ringinp", "ringinn")  # stage 1 gates once the ring is opened
RESISTORS = {"rppd": "w=0.5u l=10u b=0", "rhigh": "w=0.5u l=10u b=0"}
OFFSET_LIMIT = 20e-3             # stage 1 output offset (V) beyond which it is not at its crossing


class NodeRuns(Runs):
    """Search runs that also keep the ring nodes of the last run."""

    def __call__(self, control):
        self.count += 1
        time, clock, current, self.nodes = simulate(f"run{self.count}", control, self.volts, self.step, NODES)
        self.last = (control, time, clock, current)
        return clock_frequency(time, clock, self.volts)


# EDGES OF THE RUNNING RING

def _edges(time, difference, edges):
    times = numpy.sort(numpy.concatenate([crossings(time, difference, 0.0, "rise"), crossings(time, difference, 0.0, "fall")]))
    if int(edges) != edges or edges < 2:
        raise ValueError(f"edges must be a whole number of at least 2, not {edges!r}")
    # Each crossing needs a full span of record on both sides
    times = times[(times - SPAN >= time[0]) & (times + SPAN <= time[-1])]
    if len(times) < edges:
        raise MeasureError(f"{len(times)} crossings of the differential signal, need {edges}")
    return times[-int(edges):]


def edge_slope(time, plus, minus, edges=EDGES):
    """Mean magnitude of d(plus - minus)/dt at the last edges zero crossings, rising and falling (V/s)."""
    time, plus, minus = (numpy.asarray(x, dtype=float) for x in (time, plus, minus))
    if not time.shape == plus.shape == minus.shape or time.ndim != 1:
        raise MeasureError("time and node records do not match")
    difference = plus - minus
    found = _edges(time, difference, edges)
    slopes = (numpy.interp(found + SPAN, time, difference) - numpy.interp(found - SPAN, time, difference)) / (2 * SPAN)
    return float(numpy.mean(numpy.abs(slopes)))


def crossing_level(time, plus, minus, edges=EDGES):
    """Mean common mode of plus and minus at the last edges zero crossings of their difference (V)."""
    time, plus, minus = (numpy.asarray(x, dtype=float) for x in (time, plus, minus))
    if not time.shape == plus.shape == minus.shape or time.ndim != 1:
        raise MeasureError("time and node records do not match")
    found = _edges(time, plus - minus, edges)
    return float(numpy.mean(numpy.interp(found, time, (plus + minus) / 2)))


# NOISE TO JITTER

def integrated_noise(frequency, density, start):
    """RMS voltage of a stage's output noise (V), from its density in V/sqrt(Hz) against frequency in Hz.

    The density is taken as white below start, at its value there, which leaves flicker noise out. Above
    start the square of the density is integrated by the trapezoidal rule, and the stage's own pole ends it.
    """
    frequency, density = numpy.asarray(frequency, dtype=float), numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("noise record has no spectrum")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("noise record holds a negative or non-finite density, or frequencies out of order")
    if not frequency[0] <= start < frequency[-1]:
        raise MeasureError(f"noise record from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not hold {start:.3g} Hz")
    power = density ** 2
    above = frequency > start
    points = numpy.concatenate(([start], frequency[above]))
    values = numpy.concatenate(([numpy.interp(start, frequency, power)], power[above]))
    # The density must have fallen well below its white level by the end, or the pole lies outside the sweep
    if values[-1] > 1e-3 * values[0]:
        raise MeasureError(f"noise density at {frequency[-1]:.3g} Hz is still {math.sqrt(values[-1] / values[0]):.3g} of its white level")
    return math.sqrt(values[0] * start + float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points))))


def period_jitter(noise_rms, slope, stages=STAGES):
    """RMS period jitter (s) of a ring of stages from one stage's noise (V rms) and edge slope (V/s)."""
    if not (noise_rms > 0 and slope > 0 and math.isfinite(noise_rms) and math.isfinite(slope)):
        raise MeasureError(f"noise {noise_rms!r} V and slope {slope!r} V/s must both be positive")
    return math.sqrt(2 * stages) * noise_rms / slope


def resistor_ratio(output, referred, celsius):
    """Output noise power of a lone resistor against 4kTR, from its output and input-referred .noise densities.

    The resistor is driven by a noiseless current source, so output / referred is R, and the ratio is
    output * referred / 4kT.
    """
    if not (output > 0 and referred > 0):
        raise MeasureError(f"resistor noise densities {output!r} and {referred!r} must be positive")
    return output * referred / (4 * BOLTZMANN * (celsius + 273.15))


# OPENED RING

def _nets(tokens):
    """Index range of the nets of an instance line: after the name, up to the model or subcircuit name."""
    end = len(tokens)
    while end > 1 and "=" in tokens[end - 1]:
        end -= 1
    return range(1, end - 1)


def open_core(netlist):
    """Copy of vco_core, named vco_core_open, with stage 1's inputs moved from ph3p and ph3n to two new ports.

    Stage 1 is every instance, other than a capacitor or the wire loads, that joins ph3p or ph3n to ph0p
    or ph0n: the xstage1 cell in the schematic, or the two pair devices in an extracted netlist.
    """
    lines = subcircuit(netlist, "vco_core")
    header = lines[0].split()
    if set(INPUTS) & set(" ".join(lines).split()):
        raise MeasureError(f"vco_core already holds a net named {' or '.join(INPUTS)}")
    moved = {"ph3p": 0, "ph3n": 0}
    body = []
    for line in lines[1:-1]:
        tokens = line.split("$")[0].split()
        if tokens and tokens[0][0].lower() in "xm" and tokens[-1] != "vco_core_wires":
            nets = _nets(tokens)
            joined = {tokens[index] for index in nets}
            if joined & {"ph3p", "ph3n"} and joined & {"ph0p", "ph0n"}:
                for index in nets:
                    if tokens[index] in moved:
                        moved[tokens[index]] += 1
                        tokens[index] = INPUTS[0] if tokens[index] == "ph3p" else INPUTS[1]
                line = " ".join(tokens)
        body.append(line)
    if not all(moved.values()):
        raise MeasureError(f"no stage 1 input found on {', '.join(net for net, count in moved.items() if not count)}")
    return "\n".join([" ".join([".subckt", "vco_core_open", *header[2:], *INPUTS]), *body, ".ends vco_core_open", ""])


def open_top(text):
    """Copy of the top vco, named vco_open, whose core is vco_core_open with its new inputs brought out."""
    lines = subcircuit(text, "vco")
    header = lines[0].split()
    body, cores = [], 0
    for line in lines[1:-1]:
        tokens = line.split("$")[0].split()
        if tokens and tokens[-1] == "vco_core":
            cores += 1
            line = " ".join(tokens[:-1] + list(INPUTS) + ["vco_core_open"])
        body.append(line)
    if cores != 1:
        raise MeasureError(f"vco holds {cores} instances of vco_core, expected 1")
    return "\n".join([" ".join([".subckt", "vco_open", *header[2:], *INPUTS]), *body, ".ends vco_open", ""])


# NOISE RUN

def noise_deck(control, volts, level):
    lines = [
        "vco stage noise at the crossing",
        f".include {Path(setting('header')).resolve()}",
        f".include {Path(setting('netlist')).resolve()}",
        ".include opened.spice",
        f".include {ROOT}/benches/sources.sp",
        f"vsupply vdd 0 {volts}",
        f".param vctrl={control} vdd_start={{vdd}} t_ramp=1",
        "* ngspice refuses .noise under KLU, so the solver is named",
        ".options sparse",
        "",
        "* STAGE 1 AT ITS CROSSING",
        "* Both inputs sit at the crossing level of the running ring. The sources are noiseless, so stage 1's own",
        "* devices and its load make the output noise, and the previous stage's noise is counted at its own edge.",
        f"xvco vdd 0 vctrl iref clk_out {' '.join(INPUTS)} vco_open",
        f"v{INPUTS[0]} {INPUTS[0]} 0 dc {level:.6g} ac 1",
        f"v{INPUTS[1]} {INPUTS[1]} 0 dc {level:.6g}",
        "",
        "* LONE RESISTORS",
    ]
    for name, size in RESISTORS.items():
        lines += [f"x{name}check {name}check 0 0 {name} {size}", f"i{name}check 0 {name}check dc 0 ac 1"]
    lines += [
        "",
        ".control",
        "op",
        "let stage_offset = v(xvco.ph0p) - v(xvco.ph0n)",
        "let stage_level = (v(xvco.ph0p) + v(xvco.ph0n)) / 2",
        'echo "dc stage_offset = $&stage_offset"',
        'echo "dc stage_level = $&stage_level"',
        "noise v(xvco.ph0p, xvco.ph0n) vringinp dec 20 1meg 100g",
        "setplot noise1",
        "wrdata stage.dat onoise_spectrum",
    ]
    for index, name in enumerate(RESISTORS):
        lines += [
            f"noise v({name}check) i{name}check dec 1 1meg 10meg",
            f"setplot noise{2 * index + 3}",
            f"wrdata {name}.dat onoise_spectrum inoise_spectrum",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def dc_values(log, names):
    """Values that the noise run echoed as 'dc NAME = number', one of each."""
    values = {}
    for name in names:
        found = re.findall(rf"^dc {name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise SimulationFailed(f"the noise run printed {len(found)} values of {name}")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise SimulationFailed(f"the noise run printed {name} as {found[0]!r}") from error
    return values


def read_spectrum(path, names):
    try:
        return read_wrdata(path, names)
    except MeasureError as error:
        raise SimulationFailed(str(error)) from error


def noise_bench():
    volts = float(setting("vdd"))
    celsius = float(setting("temp"))
    runs = NodeRuns(volts)
    try:
        result = find(TARGET, runs)
    except MeasureError as error:
        raise SearchError(f"the search lost the ring: {error}") from error
    _, time, _, _ = runs.last
    nodes = runs.nodes
    slope = edge_slope(time, nodes["xvco.ph0p"], nodes["xvco.ph0n"])
    level = crossing_level(time, nodes["xvco.ph3p"], nodes["xvco.ph3n"])

    folder = Path(setting("dir")) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "opened.spice").write_text(open_core(Path(setting("netlist")).read_text()) + open_top((ROOT / "spice" / "vco.sp").read_text()))
    (folder / "noise.sp").write_text(noise_deck(result.x, volts, level))
    run_ngspice(folder, "noise", "in the noise run")

    frequency, values = read_spectrum(folder / "stage.dat", ("onoise_spectrum",))
    point = dc_values((folder / "noise.log").read_text(), ("stage_offset", "stage_level"))
    if abs(point["stage_offset"]) > OFFSET_LIMIT:
        raise MeasureError(f"stage 1 rests {1e3 * point['stage_offset']:.1f} mV off its crossing in the noise run")
    noise = integrated_noise(frequency, values["onoise_spectrum"], TARGET / 10)
    figures = {
        "vctrl_v": result.x,
        "f_ghz": result.f / 1e9,
        "slope_v_per_ns": slope * 1e-9,
        "crossing_level_v": level,
        "output_level_v": point["stage_level"],
        "stage_noise_uv": noise * 1e6,
        "edge_jitter_fs": noise / slope * 1e15,
    }
    for name in RESISTORS:
        _, densities = read_spectrum(folder / f"{name}.dat", ("onoise_spectrum", "inoise_spectrum"))
        output, referred = densities["onoise_spectrum"][0], densities["inoise_spectrum"][0]
        figures[f"{name}_noise_ratio"] = resistor_ratio(output, referred, celsius)
        figures[f"{name}_kohm"] = output / referred / 1e3
    figures["period_jitter_fs"] = period_jitter(noise, slope) * 1e15
    return figures


BENCHES = {"noise": noise_bench}


def main(argv):
    return report("noise.py", BENCHES, argv, (SearchError,), (SimulationFailed, MeasureError, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
