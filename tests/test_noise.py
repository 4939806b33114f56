import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import noise  # noqa: E402
import vcobench  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 2e-12
KT_300 = 1.380649e-23 * 300.0


def ring_nodes(frequency=1.2e9, amplitude=0.5, level=0.9, stop=30e-9):
    """Differential sine of the given peak, so its slope at every crossing is 2 pi f amplitude."""
    time = numpy.arange(0, stop, STEP)
    half = 0.5 * amplitude * numpy.sin(2 * numpy.pi * frequency * time)
    return time, level + half, level - half


def sawtooth(rise, fall, swing=1.0, stop=30e-9):
    """Differential triangle rising at rise and falling at fall (V/s), between -swing/2 and +swing/2."""
    period = swing / rise + swing / fall
    time = numpy.arange(0, stop, STEP)
    phase = time % period
    difference = numpy.where(phase < swing / rise, -swing / 2 + rise * phase, swing / 2 - fall * (phase - swing / rise))
    return time, 0.8 + difference / 2, 0.8 - difference / 2


# EDGES

def test_slope_of_a_sine_is_two_pi_f_times_its_peak():
    time, plus, minus = ring_nodes(amplitude=0.5)
    assert noise.edge_slope(time, plus, minus) == pytest.approx(2 * math.pi * 1.2e9 * 0.5, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(6e9, 2e9), (2e9, 6e9)])
def test_rising_and_falling_slopes_both_count_as_positive(rise, fall):
    time, plus, minus = sawtooth(rise, fall)
    assert noise.edge_slope(time, plus, minus) == pytest.approx(4e9, rel=2e-3)
    assert noise.edge_slope(time, minus, plus) == pytest.approx(4e9, rel=2e-3)


def test_crossing_level_is_the_common_mode_at_the_crossings():
    time, plus, minus = ring_nodes(level=0.9)
    # A common mode that rises by 50 mV at twice the ring frequency is at its top at every crossing
    ripple = 0.025 * (1 + numpy.cos(4 * numpy.pi * 1.2e9 * time))
    assert noise.crossing_level(time, plus + ripple, minus + ripple) == pytest.approx(0.95, abs=1e-3)


def test_still_ring_has_no_slope():
    time = numpy.arange(0, 30e-9, STEP)
    with pytest.raises(MeasureError):
        noise.edge_slope(time, numpy.full_like(time, 0.9), numpy.full_like(time, 0.8))
    with pytest.raises(MeasureError):
        noise.crossing_level(time, numpy.full_like(time, 0.9), numpy.full_like(time, 0.8))


def test_too_few_crossings_is_an_error():
    time, plus, minus = ring_nodes(frequency=0.05e9)
    with pytest.raises(MeasureError):
        noise.edge_slope(time, plus, minus)


def test_records_of_different_lengths_fail():
    time, plus, minus = ring_nodes()
    with pytest.raises(MeasureError):
        noise.edge_slope(time, plus, minus[:-1])


# NOISE TO JITTER

FREQUENCY = numpy.logspace(6, 11, 101)


def one_pole(white, pole, frequency=FREQUENCY):
    return white / numpy.sqrt(1 + (frequency / pole) ** 2)


def test_one_pole_noise_is_its_white_power_over_the_noise_bandwidth():
    density = one_pole(50e-9, 1e9)
    expected = math.sqrt((50e-9) ** 2 * 1e9 * math.atan(100))
    assert noise.integrated_noise(FREQUENCY, density, 120e6) == pytest.approx(expected, rel=5e-3)


def test_noise_below_the_start_is_taken_as_white():
    density = one_pole(50e-9, 1e9) * numpy.where(FREQUENCY < 50e6, 10.0, 1.0)
    expected = math.sqrt((50e-9) ** 2 * 1e9 * math.atan(100))
    assert noise.integrated_noise(FREQUENCY, density, 120e6) == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("change", ["negative", "nan", "short", "order"])
def test_garbled_spectrum_fails(change):
    frequency, density = FREQUENCY.copy(), one_pole(50e-9, 1e9)
    if change == "negative":
        density[40] = -density[40]
    elif change == "nan":
        density[40] = numpy.nan
    elif change == "short":
        frequency, density = frequency[:1], density[:1]
    else:
        frequency[[40, 41]] = frequency[[41, 40]]
    with pytest.raises(MeasureError):
        noise.integrated_noise(frequency, density, 120e6)


def test_spectrum_that_has_not_fallen_by_its_end_fails():
    with pytest.raises(MeasureError):
        noise.integrated_noise(FREQUENCY, one_pole(50e-9, 30e9), 120e6)


def test_start_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        noise.integrated_noise(FREQUENCY[20:], one_pole(50e-9, 1e9)[20:], 1e6)


def test_period_jitter_adds_eight_transitions_of_a_four_stage_ring():
    # 1 mV over 5 V/ns is 200 fs an edge, and sqrt(8) edges a period
    assert noise.period_jitter(1e-3, 5e9) == pytest.approx(200e-15 * math.sqrt(8), rel=1e-9)
    assert noise.period_jitter(1e-3, 5e9, stages=2) == pytest.approx(400e-15, rel=1e-9)


@pytest.mark.parametrize("noise_rms, slope", [(1e-3, -5e9), (0.0, 5e9), (float("nan"), 5e9), (1e-3, 0.0)])
def test_period_jitter_needs_positive_inputs(noise_rms, slope):
    with pytest.raises(MeasureError):
        noise.period_jitter(noise_rms, slope)


@pytest.mark.parametrize("celsius", [-40.0, 26.85, 125.0])
def test_resistor_at_its_thermal_noise_reads_one(celsius):
    resistance, kelvin = 5e3, celsius + 273.15
    output = math.sqrt(4 * 1.380649e-23 * kelvin * resistance)
    assert noise.resistor_ratio(output, output / resistance, celsius) == pytest.approx(1.0, rel=1e-9)
    # Twice the noise power at the same gain raises the input-referred density as well
    louder = math.sqrt(2) * output
    assert noise.resistor_ratio(louder, louder / resistance, celsius) == pytest.approx(2.0, rel=1e-9)


def test_silent_resistor_fails():
    with pytest.raises(MeasureError):
        noise.resistor_ratio(0.0, 0.0, 27.0)


# OPENED RING

@pytest.mark.parametrize("case", ["core_extracted.spice", "core_schematic.spice"])
def test_stage_one_inputs_move_to_the_new_ports(case):
    lines = noise.open_core((CASES / case).read_text()).splitlines()
    assert lines[0].startswith(".subckt vco_core_open vdd vss vbp vbn rep ph0p ph0n")
    assert lines[0].endswith("ph3p ph3n ringinp ringinn")
    opened = [line for line in lines[1:] if "ringin" in line]
    assert opened and all("ph3p" not in line.split() and "ph3n" not in line.split() for line in opened)
    text = "\n".join(lines)
    if case == "core_extracted.spice":
        assert "Xmerged25 ph0p ringinp xstage1_tail vss" in text and "Xmerged18 ph0n ringinn xstage1_tail vss" in text
        # Wiring between the nets stays where it was, and stage 4 still drives ph3p and ph3n
        assert "Cw3 ph0n ph3n 2.8212e-16" in text and "Xmerged33 ph3p ph2n xstage4_tail" in text
    else:
        assert "xstage1 vdd vss ringinn ringinp ph0p ph0n vbp vbn vco_delay" in text


def test_core_without_stage_one_fails():
    text = (CASES / "core_schematic.spice").read_text().replace("xstage1 vdd vss ph3n ph3p", "xstage1 vdd vss ph2n ph2p")
    with pytest.raises(MeasureError):
        noise.open_core(text)
    with pytest.raises(MeasureError):
        noise.open_core("* no core here\n")


def test_top_uses_the_opened_core():
    text = noise.open_top((Path(__file__).resolve().parents[1] / "spice" / "vco.sp").read_text())
    assert text.splitlines()[0] == ".subckt vco_open vdd vss vctrl iref clk_out ringinp ringinn"
    assert "ph3p ph3n ringinp ringinn vco_core_open" in text
    with pytest.raises(MeasureError):
        noise.open_top(".subckt vco vdd vss\nx1 a b other\n.ends vco\n")


# WHOLE BENCH

@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in {"dir": tmp_path, "vdd": 1.2, "temp": 27, "vctrl_lo": 0.2, "vctrl_hi": 0.85,
                        "header": CASES / "core_schematic.spice", "netlist": CASES / "core_extracted.spice"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    return monkeypatch


def fake_ring(label, control, volts, step="2p", nodes=()):
    frequency = 2.4e9 * control
    time, plus, minus = ring_nodes(frequency, amplitude=0.5)
    clock = numpy.where(numpy.sin(2 * numpy.pi * frequency * time) > 0, volts, 0.0)
    shifted = {"xvco.ph0p": plus, "xvco.ph0n": minus, "xvco.ph3p": plus, "xvco.ph3n": minus}
    return time, clock, numpy.full_like(time, -1e-3), {node: shifted[node] for node in nodes}


def fake_noise(spectrum=True, log="dc stage_offset = 1.5e-06\ndc stage_level = 0.85\n", resistor=1.0):
    def run(folder, name, what):
        if spectrum is True:
            density = one_pole(50e-9, 1e9)
            (folder / "stage.dat").write_text("".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(FREQUENCY, density)))
        elif spectrum:
            (folder / "stage.dat").write_text(spectrum)
        output = math.sqrt(resistor * 4 * 1.380649e-23 * 300.15 * 5e3)
        for part in ("rppd", "rhigh"):
            (folder / f"{part}.dat").write_text(f"1e6 {output:.9e} 1e6 {output / 5e3:.9e}\n1e7 {output:.9e} 1e7 {output / 5e3:.9e}\n")
        (folder / f"{name}.log").write_text(log)

    return run


def test_bench_prints_the_jitter_of_its_noise_and_slope(corner, capsys, tmp_path):
    corner.setattr(noise, "simulate", fake_ring)
    corner.setattr(noise, "run_ngspice", fake_noise())
    assert noise.main(["noise.py", "noise"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("#"))
    rms = math.sqrt((50e-9) ** 2 * 1e9 * math.atan(100))
    slope = 2 * math.pi * 1.2e9 * 0.5
    assert float(printed["vctrl_v"]) == pytest.approx(0.5, abs=0.003)
    assert float(printed["slope_v_per_ns"]) == pytest.approx(slope * 1e-9, rel=6e-3)
    assert float(printed["stage_noise_uv"]) == pytest.approx(rms * 1e6, rel=5e-3)
    assert float(printed["period_jitter_fs"]) == pytest.approx(math.sqrt(8) * rms / slope * 1e15, rel=1e-2)
    assert float(printed["rppd_noise_ratio"]) == pytest.approx(1.0, rel=1e-6)
    assert float(printed["rhigh_kohm"]) == pytest.approx(5.0, rel=1e-6)
    deck = (tmp_path / "noise" / "noise.sp").read_text()
    assert "vringinp ringinp 0 dc 0.9 ac 1" in deck and "vringinn ringinn 0 dc 0.9\n" in deck


@pytest.mark.parametrize("spectrum, log", [
    (None, "dc stage_offset = 0\ndc stage_level = 0.85\n"),
    ("1e6 5e-8\n1e7 garbled\n", "dc stage_offset = 0\ndc stage_level = 0.85\n"),
    (True, "dc stage_level = 0.85\n"),
    (True, "dc stage_offset = nothing\ndc stage_level = 0.85\n"),
])
def test_missing_or_garbled_noise_output_fails_the_bench(corner, spectrum, log):
    corner.setattr(noise, "simulate", fake_ring)
    corner.setattr(noise, "run_ngspice", fake_noise(spectrum, log))
    assert noise.main(["noise.py", "noise"]) == 1


def test_stage_off_its_crossing_fails_the_bench(corner):
    corner.setattr(noise, "simulate", fake_ring)
    corner.setattr(noise, "run_ngspice", fake_noise(log="dc stage_offset = 0.2\ndc stage_level = 0.85\n"))
    assert noise.main(["noise.py", "noise"]) == 1


def test_search_that_loses_the_ring_gives_no_figure(corner, capsys):
    def still(label, control, volts, step="2p", nodes=()):
        time = numpy.arange(0, 30e-9, STEP)
        flat = numpy.full_like(time, 0.6)
        return time, flat, flat, {node: flat for node in nodes}

    corner.setattr(noise, "simulate", still)
    assert noise.main(["noise.py", "noise"]) == 0
    assert "period_jitter_fs =" not in capsys.readouterr().out


def test_simulate_saves_extra_nodes_only_when_asked(corner, tmp_path):
    def run(command, cwd, **keywords):
        vectors = 2 + (Path(cwd) / command[-1]).read_text().count("save v(clk_out) i(vsupply) v(")
        rows = "".join(" ".join([f"{time} 0.5"] * vectors) + "\n" for time in ("0", "1e-12"))
        (Path(cwd) / command[-1].replace(".sp", ".dat")).write_text(rows)
        return type("Done", (), {"returncode": 0, "stdout": "", "stderr": ""})()

    corner.setattr(vcobench.subprocess, "run", run)
    assert len(vcobench.simulate("plain", 0.5, 1.2)) == 3
    assert "save v(clk_out) i(vsupply)\n" in (tmp_path / "plain" / "plain.sp").read_text()
    time, clock, current, nodes = vcobench.simulate("nodes", 0.5, 1.2, nodes=("xvco.ph0p",))
    assert "save v(clk_out) i(vsupply) v(xvco.ph0p)\n" in (tmp_path / "nodes" / "nodes.sp").read_text()
    assert list(nodes) == ["xvco.ph0p"] and len(nodes["xvco.ph0p"]) == 2
