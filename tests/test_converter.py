import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import converter  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = numpy.logspace(3, 11, 321)


def netlist():
    return (CASES / "d2s_subckt.spice").read_text()


def test_tail_loop_opens_at_the_tail_gate_only():
    text = converter.open_copy(converter.subcircuit(netlist(), "vco_d2s"), ("xtail",), "vco_d2s_open")
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_d2s_open vdd vss inp inn out forward mirror"
    assert lines[-1] == ".ends vco_d2s_open"
    assert "xtail tail forward vss vss sg13_lv_nmos w=16u l=0.5u ng=2" in lines
    assert any(line.startswith("xdiode mirror mirror vdd vdd") for line in lines)
    assert not any("other" in line for line in lines)


def test_inverter_loop_moves_both_gates():
    text = converter.open_copy(converter.subcircuit(netlist(), "vco_d2s"), ("xinvp", "xinvn"), "vco_d2s_open")
    assert text.splitlines()[0].endswith("out forward gate")
    assert "xinvp sharp forward vdd vdd" in text and "xinvn sharp forward vss vss" in text
    assert "xfeedback sharp gate vss rhigh" in text
    assert "xcouple gate amp cap_cmim" in text


def test_missing_device_or_split_gates_fail():
    lines = converter.subcircuit(netlist(), "vco_d2s")
    with pytest.raises(MeasureError):
        converter.open_copy(lines, ("xnothere",), "vco_d2s_open")
    with pytest.raises(MeasureError):
        converter.open_copy(lines, ("xtail", "xinvp"), "vco_d2s_open")
    with pytest.raises(MeasureError):
        converter.subcircuit(netlist(), "vco_missing")
    with pytest.raises(MeasureError):
        converter.subcircuit(netlist() + netlist(), "vco_d2s")


def two_pole(gain, pole1, pole2):
    response = gain / ((1 + 1j * FREQUENCY / pole1) * (1 + 1j * FREQUENCY / pole2))
    return 20 * numpy.log10(abs(response)), numpy.degrees(numpy.unwrap(numpy.angle(response)))


def write(path, gain_db, phase_deg):
    path.write_text("".join(f"{f:.9e} {g:.9e} {f:.9e} {p:.9e}\n" for f, g, p in zip(FREQUENCY, gain_db, phase_deg)))


def write_all(folder, bias, inverter):
    for loop, poles in (("bias", bias), ("inverter", inverter)):
        for control, (gain, pole1, pole2) in zip(converter.CONTROLS, poles):
            write(folder / f"{loop}_{control}.dat", *two_pole(gain, pole1, pole2))


def margin(gain, pole1, pole2):
    crossover = FREQUENCY[numpy.argmin(abs(two_pole(gain, pole1, pole2)[0]))]
    return 180 - numpy.degrees(numpy.arctan(crossover / pole1) + numpy.arctan(crossover / pole2))


@pytest.mark.parametrize("worst", [0, 2])
def test_bias_margin_is_the_least_over_the_controls(tmp_path, worst):
    bias = [(30, 1e7, 1e10)] * 3
    bias[worst] = (30, 1e7, 3e8)
    write_all(tmp_path, bias, [(20, 1e7, 1e11)] * 3)
    found = converter.figures(tmp_path)
    assert found["pm_deg"] == pytest.approx(margin(*bias[worst]), abs=1.0)
    assert 30 < found["pm_deg"] < 70
    assert found["pm_deg"] == found[f"pm_bias_{converter.CONTROLS[worst]}_deg"]
    assert found["pm_inverter_deg"] > 85
    assert found["gain_bias_lo_db"] == pytest.approx(20 * numpy.log10(30), abs=0.01)


def test_loop_without_gain_gives_its_peak_and_no_margin(tmp_path, capsys):
    write_all(tmp_path, [(0.5, 1e7, 1e10), (0.8, 1e7, 1e10), (30, 1e7, 1e10)], [(20, 1e7, 1e11)] * 3)
    found = converter.figures(tmp_path)
    assert "pm_deg" not in found
    assert found["peak_gain_bias_lo"] == pytest.approx(0.5, rel=1e-3)
    assert found["peak_gain_bias_mid"] == pytest.approx(0.8, rel=1e-3)
    assert "pm_bias_hi_deg" in found and "pm_inverter_deg" in found
    assert "gain below 0 dB" in capsys.readouterr().out


def test_positive_feedback_is_not_a_margin(tmp_path):
    write_all(tmp_path, [(30, 1e7, 1e10)] * 3, [(20, 1e7, 1e11)] * 3)
    gain_db, phase_deg = two_pole(30, 1e7, 1e10)
    write(tmp_path / "bias_mid.dat", gain_db, phase_deg - 180)
    found = converter.figures(tmp_path)
    assert found.get("pm_bias_mid_deg", 0) < 55 and found.get("pm_deg", 0) < 55


def test_loop_that_never_falls_through_0_db_gives_no_margin(tmp_path, capsys):
    write_all(tmp_path, [(30, 1e7, 1e10)] * 3, [(20, 1e7, 1e11)] * 3)
    write(tmp_path / "inverter_lo.dat", numpy.full(len(FREQUENCY), 6.0), numpy.zeros(len(FREQUENCY)))
    found = converter.figures(tmp_path)
    assert "pm_inverter_lo_deg" not in found and "pm_inverter_deg" not in found
    assert "pm_deg" in found
    assert "never falls through 0 dB" in capsys.readouterr().out


def test_missing_or_garbled_file_fails(tmp_path):
    write_all(tmp_path, [(30, 1e7, 1e10)] * 3, [(20, 1e7, 1e11)] * 3)
    (tmp_path / "inverter_hi.dat").unlink()
    with pytest.raises(MeasureError):
        converter.figures(tmp_path)
    write_all(tmp_path, [(30, 1e7, 1e10)] * 3, [(20, 1e7, 1e11)] * 3)
    (tmp_path / "bias_lo.dat").write_text("1e3 nan 1e3 0\n1e4 1 1e4 0\n")
    with pytest.raises(MeasureError):
        converter.figures(tmp_path)


def three_pole(gain, pole):
    response = gain / (1 + 1j * FREQUENCY / pole) ** 3
    return 20 * numpy.log10(abs(response)), numpy.degrees(numpy.unwrap(numpy.angle(response)))


def test_loop_below_0_db_gives_its_gain_margin(tmp_path, capsys):
    write_all(tmp_path, [(0.5, 1e7, 1e10)] * 3, [(20, 1e7, 1e11)] * 3)
    write(tmp_path / "bias_mid.dat", *three_pole(0.5, 1e8))
    found = converter.figures(tmp_path)
    # Three equal poles reach -180 degrees at sqrt(3) times the pole, where the gain has fallen by 8
    assert found["gm_bias_mid_db"] == pytest.approx(20 * numpy.log10(16), abs=0.1)
    assert found["f_180_bias_mid_mhz"] == pytest.approx(173.2, rel=0.02)
    assert "gm_bias_lo_db" not in found
    assert "phase never reaches -180 degrees" in capsys.readouterr().out


@pytest.mark.parametrize("worst", [0, 2])
def test_least_return_is_the_least_over_the_controls(tmp_path, worst):
    write_all(tmp_path, [(30, 1e7, 1e10)] * 3, [(20, 1e7, 1e11)] * 3)
    flat = numpy.full(len(FREQUENCY), 20 * numpy.log10(0.5))
    for index, control in enumerate(converter.CONTROLS):
        write(tmp_path / f"bias_{control}.dat", flat, numpy.full(len(FREQUENCY), -150.0 if index == worst else 0.0))
    found = converter.figures(tmp_path)
    # |1 + 0.5 exp(-j 150 deg)| against 1.5 at 0 degrees
    assert found["least_return_bias"] == pytest.approx(abs(1 + 0.5 * numpy.exp(-1j * numpy.radians(150))), rel=1e-3)
    assert found[f"return_bias_{converter.CONTROLS[2 - worst]}"] == pytest.approx(1.5, rel=1e-3)


def test_least_return_of_a_garbled_loop_fails():
    with pytest.raises(MeasureError):
        converter.least_return([0.0, float("nan")], [0.0, 0.0])
    with pytest.raises(MeasureError):
        converter.least_return([], [])
