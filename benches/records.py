import csv
import fcntl
import math
import re
import tomllib
from pathlib import Path

import numpy

from loop import phase_margin
from waveform import MeasureError, read_wrdata, settle_time

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODEL_HEADER = ("control_v", "f_transistor_ghz", "f_model_ghz")
CURVE_HEADER = ("control_v", "f_model_ghz")
STARTUP_VECTORS = ("clk_out", "xvco.vbn")
LOOP_CONTROLS = ("lo", "mid", "hi")

SUPPLY_FIGURE = re.compile(r"(?m)^f_(?P<index>\d+)_ghz\s*=\s*(?P<value>\S*)\s*$")
SUPPLY_SOURCE = re.compile(r"(?im)^vsupply\s+vdd\s+0\s+(?P<value>\S+)\s*$")
DUTY_ROW = re.compile(r"^(?P<corner>[a-z]\w*)\s+(?P<sample>\d+)\s+(?P<vctrl>\S+)\s+(?P<f>\S+)\s+(?P<duty>\S+)(?:\s+(?P<note>.*))?$")


class RecordError(Exception):
    """A record that a plot needs is missing or cannot be read."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not finite")
    return value


# LIMITS

class Limits:
    """Rows and corners of a limits file, looked up by figure and corner name."""

    def __init__(self, path):
        path = Path(path)
        try:
            self.data = tomllib.loads(path.read_text())
        except OSError as error:
            raise RecordError(f"{path}: cannot read ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from None
        self.path = path

    def bound(self, figure, side, stretch=False):
        """The min or max of the row on figure (the binding row unless stretch is set)."""
        for row in self.data.get("spec", []):
            if row.get("figure") == figure and bool(row.get("stretch")) == stretch and side in row:
                return float(row[side])
        kind = "stretch" if stretch else "binding"
        raise RecordError(f"{self.path}: no {kind} row with a {side} on {figure}")

    def corner(self, name):
        for corner in self.data.get("corner", []):
            if corner.get("name") == name:
                return corner
        raise RecordError(f"{self.path}: no corner {name}")

    def supply(self, corner):
        value = self.corner(corner).get("vdd")
        if value is None:
            raise RecordError(f"{self.path}: corner {corner} has no vdd")
        return float(value)

    def parameter(self, corner, name):
        value = self.corner(corner).get("params", {}).get(name)
        if value is None:
            raise RecordError(f"{self.path}: corner {corner} has no parameter {name}")
        return float(value)


# RUN FOLDERS

def check_finished(run):
    """Fail while signoff still holds the run folder, whose benches may then be half written."""
    mark = Path(run) / ".signoff"
    if not mark.exists():
        return
    with open(mark) as stream:
        try:
            fcntl.flock(stream, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            raise RecordError(f"{run}: a signoff run is still writing this folder") from None
        fcntl.flock(stream, fcntl.LOCK_UN)


def bench_folder(run, bench, corner):
    """The folder of one bench at one corner, the same under a signoff run and a signoff sim --out folder."""
    if not (Path(run) / "spec").is_dir():
        raise RecordError(f"{run}: no spec folder, so no finished signoff run or signoff sim --out folder is there")
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise RecordError(f"{folder}: no run folder of bench {bench} at {corner}")
    return folder


def csv_rows(path, header):
    """(line number, stripped cells) of each data row of a CSV file with exactly the given header."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    rows = list(csv.reader(line for line in lines if line.strip()))
    if not rows or tuple(cell.strip() for cell in rows[0]) != tuple(header):
        raise RecordError(f"{path}: header is not {','.join(header)}")
    found = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} columns, expected {len(header)}")
        found.append((number, [cell.strip() for cell in row]))
    return found


def read_table(path, header, least_rows=2):
    """Columns of a CSV file with exactly the given header, as float arrays keyed by name."""
    rows = csv_rows(path, header)
    if len(rows) < least_rows:
        raise RecordError(f"{path}: {len(rows)} data rows, need {least_rows}")
    data = [[_number(cell, f"{path}:{number}") for cell in row] for number, row in rows]
    columns = numpy.array(data).T
    return {name: columns[index] for index, name in enumerate(header)}


# MODEL BENCH

def model_points(run, corner):
    """(control V, transistor GHz, model GHz) at the check controls of the model bench, in control order."""
    path = bench_folder(run, "model", corner) / "model.csv"
    table = read_table(path, MODEL_HEADER, least_rows=1)
    if numpy.any(table["f_transistor_ghz"] <= 0) or numpy.any(table["f_model_ghz"] <= 0):
        raise RecordError(f"{path}: a frequency is not positive")
    order = numpy.argsort(table["control_v"])
    return tuple(table[name][order] for name in MODEL_HEADER)


def model_curve(run, corner):
    """(control V, model GHz) of the model over the whole control range."""
    path = bench_folder(run, "model", corner) / "curve.csv"
    table = read_table(path, CURVE_HEADER)
    if numpy.any(numpy.diff(table["control_v"]) <= 0):
        raise RecordError(f"{path}: control_v does not increase")
    return table["control_v"], table["f_model_ghz"]


def model_error_pct(transistor, model):
    """Error of the model against the transistors, in percent of the transistors' frequency."""
    transistor, model = numpy.asarray(transistor, dtype=float), numpy.asarray(model, dtype=float)
    return 100.0 * (model - transistor) / transistor


# SUPPLY BENCH

def supply_sweep(run, corner):
    """(supply V, frequency GHz) of the supply bench's sweep at the 1.2 GHz control.

    The frequencies are the f_N_ghz lines of the bench's output and the supplies come from the decks of its
    runs supply0 to supplyN, so a sweep that stopped early or lost a run does not read as a short sweep.
    """
    folder = bench_folder(run, "supply", corner)
    log = folder / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise RecordError(f"{log}: cannot read ({error.strerror})") from None
    found = {}
    for match in SUPPLY_FIGURE.finditer(text):
        found[int(match["index"])] = _number(match["value"], f"{log}: f_{match['index']}_ghz")
    runs = sorted(int(path.name[len("supply"):]) for path in folder.glob("supply*") if path.name[len("supply"):].isdigit())
    if not runs:
        raise RecordError(f"{folder}: no supply sweep runs")
    if runs != list(range(len(runs))) or sorted(found) != runs:
        raise RecordError(f"{log}: figures for runs {sorted(found)} of the sweep runs {runs}")
    volts = []
    for index in runs:
        deck = folder / f"supply{index}" / f"supply{index}.sp"
        try:
            match = SUPPLY_SOURCE.search(deck.read_text())
        except OSError as error:
            raise RecordError(f"{deck}: cannot read ({error.strerror})") from None
        if not match:
            raise RecordError(f"{deck}: no vsupply source")
        volts.append(_number(match["value"], f"{deck}: vsupply"))
    if numpy.any(numpy.diff(volts) <= 0):
        raise RecordError(f"{folder}: the sweep's supplies do not increase")
    return numpy.array(volts), numpy.array([found[index] for index in runs])


def spread_pct(frequencies_ghz, target_ghz):
    """Spread of the sweep, in percent of the target frequency, as the supply bench gives df_pct."""
    return 100.0 * (max(frequencies_ghz) - min(frequencies_ghz)) / target_ghz


# STARTUP BENCH

def startup_records(run, corner, level):
    """{end: (time s, clk_out V, vbn V, start s or None)} of the startup bench at both ends of the control range.

    The start time is read as the bench reads it, at level. It is None where clk_out never settles, which
    the plot shows rather than hides.
    """
    folder = bench_folder(run, "startup", corner)
    found = {}
    for end in ("lo", "hi"):
        try:
            time, values = read_wrdata(folder / f"startup_{end}.dat", STARTUP_VECTORS)
        except MeasureError as error:
            raise RecordError(str(error)) from None
        try:
            start = settle_time(time, values["clk_out"], level)
        except MeasureError:
            start = None
        found[end] = (time, values["clk_out"], values["xvco.vbn"], start)
    return found


# STB BENCH

def loop_gains(run, corner):
    """{control: (frequency Hz, gain dB, phase deg, margin deg, unity Hz)} of the replica loop, read as the stb bench reads it."""
    folder = bench_folder(run, "stb", corner)
    found = {}
    for control in LOOP_CONTROLS:
        try:
            frequency, values = read_wrdata(folder / f"stb_{control}.dat", ("gain_db", "phase_deg"))
            margin, unity = phase_margin(frequency, values["gain_db"], values["phase_deg"])
        except MeasureError as error:
            raise RecordError(f"{folder} stb_{control}: {error}") from None
        found[control] = (frequency, values["gain_db"], values["phase_deg"], margin, unity)
    return found


def least_margin(loops):
    """The control whose loop has the least phase margin, as the row judges it."""
    if not loops:
        raise RecordError("no loop gain to choose from")
    return min(loops, key=lambda control: loops[control][3])


# DUTY MISMATCH RECORD

def duty_samples(path):
    """{corner: [(sample, duty % or None)]} of the duty mismatch record, in sample order.

    A sample that gave no duty cycle is kept with None, so that a plot can count it.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    try:
        start = next(number for number, line in enumerate(lines) if line.split()[:2] == ["corner", "sample"]) + 1
    except StopIteration:
        raise RecordError(f"{path}: no table header") from None
    found = {}
    for number, line in enumerate(lines[start:], start + 1):
        if not line.strip():
            break
        match = DUTY_ROW.match(line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: not a sample row")
        duty = None if match["duty"] == "-" else _number(match["duty"], f"{path}:{number}")
        found.setdefault(match["corner"], []).append((int(match["sample"]), duty))
    if not found:
        raise RecordError(f"{path}: no samples")
    return {corner: sorted(samples) for corner, samples in found.items()}


# SIGNOFF VALUES AND BENCH FIGURES

VALUES_HEADER = ("row", "where", "value", "unit", "netlist")
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")


def read_values(path):
    """Rows of a spec/values.csv that signoff wrote, as {row: [(where, value)]}, with each row's unit."""
    values, units = {}, {}
    for number, (name, where, value, unit, _) in csv_rows(path, VALUES_HEADER):
        values.setdefault(name, []).append((where, _number(value, f"{path}:{number}")))
        units[name] = unit
    if not values:
        raise RecordError(f"{path}: no rows")
    return values, units


def spread(entries):
    """Least, typical (the value at tt) and greatest of a row's entries, with where the extremes lie."""
    if not entries:
        raise RecordError("a row with no entries")
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    typical = [value for where, value in entries if where == "tt"]
    return least, (typical[0] if typical else None), greatest


def bench_figures(run, bench, corner):
    """Figures that a bench printed at one corner, from its command.log (command benches) or post.log and run.log."""
    folder = bench_folder(run, bench, corner)
    logs = [folder / name for name in ("command.log", "post.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise RecordError(f"{folder}: no command.log, post.log or run.log")
    figures = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match["name"]] = _number(match["value"], f"{log}: {match['name']}")
    if not figures:
        raise RecordError(f"{folder}: no figure printed")
    return figures
