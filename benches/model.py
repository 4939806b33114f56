import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, fields
from pathlib import Path

import numpy as np

import modelfit
from figures import report
from modelfit import FitError, Parameters
from records import model_error_pct, spread_pct
from vcobench import ROOT, SimulationFailed, clock_frequency, run_ngspice, setting, simulate
from waveform import MeasureError, read_wrdata

FIT_CONTROLS = (0.25, 0.50, 0.75)
CHECK_INNER = (0.30, 0.40, 0.60, 0.70)  # V, between the ends of the control range, which are checked too
SWEEP_STEP = 0.01
CURVE_STEP = 0.025
TEMPERATURE_STEP = 25.0
TEMPERATURE_RANGE = (-40.0, 125.0)
TARGET = 1.2e9
RAMP_US = 10.0
# The model in Icarus and the fit's own arithmetic must give the same frequency, or vco.sv and modelfit.py differ.
AGREEMENT = 0.002
# The parameters that a user instantiates with model/vco.sv, judged against the transistors at the corner of their fit.
SHIPPED = ROOT / "model/vco_params_tt.svh"
SHIPPED_CORNER = re.compile(r"(?m)^// Parameters of model/vco\.sv at corner (?P<corner>\w+),")
SWEEPS = ("nominal", "supply_low", "supply_high", "temp_low", "temp_high")
VECTORS = ("v(vctrl)", "v(vbp)", "i(vprobe)", "@n.xbias.xcontrol.nsg13_lv_nmos[ids]", "@n.xbias.xcopy.nsg13_lv_nmos[ids]")


def corner():
    return {name: float(setting(name)) for name in ("vdd", "temp", "vdd_lo", "vdd_hi", "vctrl_lo", "vctrl_hi", "iref")}


def temperatures(temp):
    low, high = temp - TEMPERATURE_STEP, temp + TEMPERATURE_STEP
    if low < TEMPERATURE_RANGE[0]:
        low, high = TEMPERATURE_RANGE[0], TEMPERATURE_RANGE[0] + TEMPERATURE_STEP
    if high > TEMPERATURE_RANGE[1]:
        low, high = TEMPERATURE_RANGE[1] - TEMPERATURE_STEP, TEMPERATURE_RANGE[1]
    return low, high


# BLOCK SWEEPS

def block_sweeps(folder, c):
    """DC sweeps of vctrl through the bias path, the replica loop and a replica-wired probe stage on its own supply ammeter."""
    low_temp, high_temp = temperatures(c["temp"])
    conditions = {
        "nominal": (c["vdd"], c["temp"]),
        "supply_low": (c["vdd_lo"], c["temp"]),
        "supply_high": (c["vdd_hi"], c["temp"]),
        "temp_low": (c["vdd"], low_temp),
        "temp_high": (c["vdd"], high_temp),
    }
    lines = [
        "model blocks",
        f".include {os.path.abspath(setting('header'))}",
        f".include {os.path.abspath(setting('netlist'))}",
        f".include {ROOT}/spice/vco_delay.sp",
        "vsupply vdd 0 {vdd}",
        "vreference vddref 0 {vdd}",
        "ireference vddref iref {iref}",
        "rreference vddref iref 1meg",
        "vcontrol vctrl_src 0 {vctrl_lo}",
        "rcontrol vctrl_src vctrl 10k",
        "xbias vdd 0 vctrl iref vbp pbias vco_bias",
        "xota vdd 0 rep vbp pbias vbn vco_ota",
        "xcore vdd 0 vbp vbn rep ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco_core",
        # The probe is wired as the replica, so its supply current is the tail current that the loop sets.
        "vprobe vdd vddprobe 0",
        "xprobe vddprobe 0 vdd vbp probehigh probelow vbp vbn vco_delay",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(VECTORS),
    ]
    for name, (volts, temp) in conditions.items():
        lines += [
            f"option temp={temp:g}",
            f"alter vsupply dc={volts:g}",
            f"dc vcontrol {c['vctrl_lo']:g} {c['vctrl_hi'] + SWEEP_STEP / 2:g} {SWEEP_STEP:g}",
            f"wrdata {name}.dat " + " ".join(VECTORS),
        ]
    lines += [".endc", ".end", ""]
    (folder / "blocks.sp").write_text("\n".join(lines))
    run_ngspice(folder, "blocks", "in the block sweeps")
    sweeps = {}
    for name, (volts, temp) in conditions.items():
        try:
            control, values = read_wrdata(folder / f"{name}.dat", VECTORS, single_scale=True)
        except MeasureError as error:
            raise SimulationFailed(f"block sweep {name}: {error}") from error
        sweeps[name] = {
            "vctrl": control,
            "vdd": volts,
            "temp": temp,
            "swing": volts - values["v(vbp)"],
            "tail": values["i(vprobe)"],
            "control": values[VECTORS[3]],
            "copy": values[VECTORS[4]],
        }
    return sweeps


# FIT

def fit(sweeps, ring):
    nominal = sweeps["nominal"]
    vctrl = nominal["vctrl"]
    law = modelfit.fit_control_device(vctrl, nominal["control"], nominal["temp"])
    copy = float(np.median(nominal["copy"]))
    values = {field.name: 1.0 for field in fields(Parameters)}
    values.update(law, temp_fit=nominal["temp"], vdd_fit=nominal["vdd"])
    parameters = Parameters(**values)
    for name, value in modelfit.fit_tail(vctrl, nominal["tail"], parameters, copy).items():
        setattr(parameters, name, value)
    for name, value in modelfit.fit_swing(nominal["tail"], nominal["swing"]).items():
        setattr(parameters, name, value)

    low, high = sweeps["supply_low"], sweeps["supply_high"]
    parameters.current_supply = modelfit.sensitivity(low["tail"], high["tail"], high["vdd"] - low["vdd"], True)
    parameters.swing_supply = modelfit.sensitivity(low["swing"], high["swing"], high["vdd"] - low["vdd"], False)
    low, high = sweeps["temp_low"], sweeps["temp_high"]
    parameters.current_temp = modelfit.sensitivity(low["tail"], high["tail"], high["temp"] - low["temp"], True)
    parameters.swing_temp = modelfit.sensitivity(low["swing"], high["swing"], high["temp"] - low["temp"], False)

    controls = np.array([control for control, _ in ring])
    tails = modelfit.tail_current(controls, parameters)
    delay = modelfit.fit_delay(tails, modelfit.swing(tails, parameters), [hertz for _, hertz in ring])
    for name, value in delay.items():
        setattr(parameters, name, value)

    # The node capacitance and the offset may take either sign in the fit, but every stage delay must be positive.
    frequencies = modelfit.frequency(vctrl, parameters)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise FitError("the fitted stage delay is not positive over the control range")
    return parameters.check()


# MODEL IN ICARUS

def write_parameters(path, parameters, corner_name):
    lines = [f"// Parameters of model/vco.sv at corner {corner_name}, written by benches/model.py from its block fits.",
             "`define VCO_PARAMETERS \\"]
    entries = [f"  .{name.upper()}({value:.9g})" for name, value in asdict(parameters).items()]
    lines += [entry + (", \\" if index < len(entries) - 1 else "") for index, entry in enumerate(entries)]
    path.write_text("\n".join(lines) + "\n")


def shipped_parameters(path=SHIPPED):
    """The text of a parameter file written by write_parameters, and the corner that its header names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationFailed(f"the shipped parameters cannot be read: {error}") from None
    found = SHIPPED_CORNER.findall(text)
    if len(found) != 1 or "`define VCO_PARAMETERS" not in text:
        raise SimulationFailed(f"{path}: not a parameter file of benches/model.py with one corner in its header")
    return text, found[0]


def largest_error_pct(transistor, model):
    """Largest abs(f_model / f_transistor - 1) in percent, over the controls of transistor, each found in model."""
    if not transistor:
        raise MeasureError("no transistor frequency to compare with")
    for control, hertz in transistor.items():
        key = round(control, 6)
        if key not in model:
            raise MeasureError(f"the model gave no frequency at {control:.3f} V")
        if not (math.isfinite(hertz) and hertz > 0 and math.isfinite(model[key]) and model[key] > 0):
            raise MeasureError(f"a frequency at {control:.3f} V is not a positive number")
    controls = list(transistor)
    errors = model_error_pct([transistor[control] for control in controls], [model[round(control, 6)] for control in controls])
    return float(np.max(np.abs(errors)))


def run_model(folder, parameters, controls, c):
    write_parameters(folder / "vco_params.svh", parameters, setting("corner"))
    return run_icarus(folder, controls, c)


def run_icarus(folder, controls, c):
    """Compiles model/vco.sv with folder/vco_params.svh, runs model/vco_measure.sv at the controls, and reads its lines."""
    command = ["iverilog", "-g2012", "-Wall", "-I", str(folder), "-I", str(ROOT / "model"), "-o", str(folder / "model.vvp"),
               str(ROOT / "model/vco.sv"), str(ROOT / "model/vco_measure.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode or compiled.stdout.strip() or compiled.stderr.strip():
        raise SimulationFailed(f"iverilog failed or warned; see {folder / 'iverilog.log'}")
    arguments = [f"+vdd={c['vdd']}", f"+temp={c['temp']}", f"+vdd_lo={c['vdd_lo']}", f"+vdd_hi={c['vdd_hi']}",
                 f"+target={TARGET}", f"+ramp_us={RAMP_US}", f"+count={len(controls)}"]
    arguments += [f"+control{index}={control:.6f}" for index, control in enumerate(controls)]
    ran = subprocess.run(["vvp", "-n", str(folder / "model.vvp")] + arguments, cwd=folder,
                         capture_output=True, text=True, timeout=600)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode or re.search(r"(?i)error|fatal|warning", ran.stdout + ran.stderr):
        raise SimulationFailed(f"vvp failed; see {folder / 'vvp.log'}")
    return parse_model_output(ran.stdout, len(controls))


def parse_model_output(text, count):
    """Lines of vco_measure.sv: 'frequency V HZ' for each control, 'target V HZ', five 'supply VDD HZ', 'ramp US LOW HIGH'."""
    found = {"frequency": [], "target": [], "supply": [], "ramp": []}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in found:
            continue
        try:
            found[words[0]].append([float(word) for word in words[1:]])
        except ValueError as error:
            raise MeasureError(f"model output: unreadable line {line!r}") from error
    shapes = {"frequency": (count, 2), "target": (1, 2), "supply": (5, 2), "ramp": (1, 3)}
    for name, shape in shapes.items():
        rows = found[name]
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            raise MeasureError(f"model output: {len(rows)} '{name}' lines, expected {shape[0]} of {shape[1]} numbers")
        if not all(math.isfinite(value) and value > 0 for row in rows for value in row):
            raise MeasureError(f"model output: a '{name}' value is not a positive number")
    return found


# BENCH

def model_bench():
    c = corner()
    folder = Path(setting("dir"))

    def ring_frequency(label, control):
        time, clock, _ = simulate(label, control, c["vdd"])
        try:
            return clock_frequency(time, clock, c["vdd"])
        except MeasureError as error:
            raise MeasureError(f"the ring did not run at {control:.3f} V: {error}") from error

    sweeps = block_sweeps(folder, c)
    ring = [(control, ring_frequency(f"fit{index}", control)) for index, control in enumerate(FIT_CONTROLS)]
    parameters = fit(sweeps, ring)

    checks = (c["vctrl_lo"],) + CHECK_INNER + (c["vctrl_hi"],)
    curve = list(np.round(np.arange(c["vctrl_lo"], c["vctrl_hi"] + CURVE_STEP / 2, CURVE_STEP), 6))
    controls = sorted(set(curve) | set(checks))
    output = run_model(folder, parameters, controls, c)
    model = {round(control, 6): hertz for control, hertz in output["frequency"]}
    for control, hertz in model.items():
        expected = float(modelfit.frequency(control, parameters)[0])
        if abs(hertz / expected - 1) > AGREEMENT:
            raise SimulationFailed(f"Icarus gives {hertz:.6g} Hz at {control} V and the fit {expected:.6g} Hz")

    transistor = {control: ring_frequency(f"check{index}", control) for index, control in enumerate(checks)}

    # The shipped parameters at the same check controls, where the corner is the one that they were fitted at.
    shipped_text, shipped_corner = shipped_parameters()
    shipped = None
    if shipped_corner == setting("corner"):
        shipped_folder = folder / "shipped"
        shipped_folder.mkdir(exist_ok=True)
        (shipped_folder / "vco_params.svh").write_text(shipped_text)
        found = run_icarus(shipped_folder, checks, c)["frequency"]
        shipped = {round(control, 6): hertz for control, hertz in found}

    with open(folder / "model.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["control_v", "f_transistor_ghz", "f_model_ghz"])
        for control, hertz in transistor.items():
            writer.writerow([f"{control:.3f}", f"{hertz / 1e9:.6f}", f"{model[round(control, 6)] / 1e9:.6f}"])
    with open(folder / "curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["control_v", "f_model_ghz"])
        for control in curve:
            writer.writerow([f"{control:.3f}", f"{model[round(control, 6)] / 1e9:.6f}"])

    figures = {"f_error_pct": largest_error_pct(transistor, model)}
    if shipped is not None:
        figures["f_error_shipped_pct"] = largest_error_pct(transistor, shipped)
    for control, hertz in transistor.items():
        label = f"{round(control * 1000)}mv"
        figures[f"f_transistor_{label}_ghz"] = hertz / 1e9
        figures[f"f_model_{label}_ghz"] = model[round(control, 6)] / 1e9
        if shipped is not None:
            figures[f"f_shipped_{label}_ghz"] = shipped[round(control, 6)] / 1e9
    figures["f_model_lo_ghz"] = model[round(c["vctrl_lo"], 6)] / 1e9
    figures["f_model_hi_ghz"] = model[round(c["vctrl_hi"], 6)] / 1e9
    for control, hertz in ring:
        figures[f"f_fit_{round(control * 1000)}mv_ghz"] = hertz / 1e9
    p = parameters
    figures.update({
        "v_threshold_v": p.v_threshold,
        "slope_factor": p.slope_factor,
        "r_degeneration_kohm": p.r_degeneration / 1e3,
        "i_specific_ua": p.i_specific * 1e6,
        "i_headroom_ua": p.i_headroom * 1e6,
        "i_copy_ua": float(modelfit.control_current(p.v_reference, p)[0]) * 1e6,
        "v_reference_v": p.v_reference,
        "knee_na": p.knee * 1e9,
        "i_floor_tail_ua": p.i_floor_tail * 1e6,
        "tail_gain_ua": p.tail_gain * 1e6,
        "gain_exponent": p.gain_exponent,
        "v_load_threshold_v": p.v_load_threshold,
        "swing_term_v": p.swing_term,
        "swing_exponent": p.swing_exponent,
        "c_node_ff": p.c_node * 1e15,
        "c_swing_ff_per_v": p.c_swing * 1e15,
        "t_offset_ps": p.t_offset * 1e12,
        "current_supply_pct_per_v": 100 * p.current_supply,
        "current_temp_ppm_per_k": 1e6 * p.current_temp,
        "swing_supply_mv_per_v": 1e3 * p.swing_supply,
        "swing_temp_uv_per_k": 1e6 * p.swing_temp,
        "law_error_pct": 100 * modelfit.law_error(sweeps["nominal"]["vctrl"], sweeps["nominal"]["tail"], p),
        "model_control_1g2_v": output["target"][0][0],
        "model_supply_df_pct": spread_pct([hertz for _, hertz in output["supply"]], TARGET),
        "ramp_df_pct": 100 * (output["ramp"][0][2] - output["ramp"][0][1]) / TARGET,
    })
    for index, (_, hertz) in enumerate(output["supply"]):
        figures[f"model_f_{index}_ghz"] = hertz / 1e9
    return figures


BENCHES = {"model": model_bench}


def main(argv):
    return report("model.py", BENCHES, argv, (MeasureError, FitError), (SimulationFailed, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
