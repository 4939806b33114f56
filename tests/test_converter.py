import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import converter  # noqa: E402
from waveform import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = numpy.logspace(3, 11, 321)
PORTS = ["vdd", "vss", "inp", "inn", "vbn", "hold", "out"]
TOP = (ROOT / "spice/vco.sp").read_text()


def netlist():
    return (CASES / "d2s_subckt.spice").read_text()


# NETLISTS

def test_inverter_loop_moves_both_gates():
    text = converter.open_copy(converter.subcircuit(netlist(), "vco_d2s"), ("xinvp", "xinvn"), "vco_d2s_open")
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_d2s_open vdd vss inp inn vbn hold out forward gate"
    assert lines[-1] == ".ends vco_d2s_open"
    assert "xinvp sharp forward vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2" in lines
    assert "xinvn sharp forward foot vss sg13_lv_nmos w=2u l=0.13u ng=2" in lines
    assert "xfeedback sharp gate vss rhigh w=0.5u l=17u" in lines
    assert "xcouple gate amp cap_cmim w=6u l=6u" in lines
    assert any(line.startswith("xtail tail vbn vss vss") and "ng=8" in line for line in lines)
    assert not any("other" in line for line in lines)


def test_tail_on_a_port_has_no_loop_to_open():
    with pytest.raises(MeasureError, match="cannot be opened at vbn"):
        converter.open_copy(converter.subcircuit(netlist(), "vco_d2s"), ("xtail",), "vco_d2s_open")


def test_missing_device_or_split_gates_fail():
    lines = converter.subcircuit(netlist(), "vco_d2s")
    with pytest.raises(MeasureError):
        converter.open_copy(lines, ("xnothere",), "vco_d2s_open")
    with pytest.raises(MeasureError):
        converter.open_copy(lines, ("xinvp", "xoutp"), "vco_d2s_open")
    with pytest.raises(MeasureError):
        converter.subcircuit(netlist(), "vco_missing")
    with pytest.raises(MeasureError):
        converter.subcircuit(netlist() + netlist(), "vco_d2s")


def test_loop_top_holds_the_converter_running_and_opened():
    text = converter.top_copy(TOP, PORTS, "vco_loop", {"hold": "vss"}, cell="vco_d2s_open", added=("forward", "back"))
    lines = text.splitlines()
    assert ".subckt vco_loop vdd vss vctrl iref clk_out forward back" in lines
    assert "xd2s vdd vss ph3p ph3n vbn vss clk_out forward back vco_d2s_open" in lines
    assert ".ends vco_loop" in lines
    assert any(line.startswith("xwires ") for line in lines)


def test_still_top_gives_the_converter_its_own_supply_and_hold():
    text = converter.top_copy(TOP, PORTS, "vco_still", {"vdd": "vdd_converter", "hold": "hold"})
    lines = text.splitlines()
    assert ".subckt vco_still vdd vss vctrl iref clk_out vdd_converter hold" in lines
    assert "xd2s vdd_converter vss ph3p ph3n vbn hold clk_out vco_d2s" in lines
    assert any(line.startswith("xcore vdd vss") for line in lines)


def test_top_copy_refuses_a_wrong_top():
    with pytest.raises(MeasureError):
        converter.top_copy(TOP.replace("xd2s ", "* xd2s "), PORTS, "vco_still", {"hold": "hold"})
    with pytest.raises(MeasureError):
        converter.top_copy(TOP, PORTS[:-1], "vco_still", {"hold": "hold"})
    with pytest.raises(MeasureError):
        converter.top_copy(TOP, PORTS, "vco_still", {"enable": "hold"})


def test_joins_tie_every_ring_node_to_one():
    lines = converter.joins()
    assert len(lines) == 7
    assert "vjoinph3n xvco.ph0p xvco.ph3n 0" in lines
    assert len({line.split()[2] for line in lines}) == 7


# LOOP GAIN

def two_pole(gain, pole1, pole2):
    response = gain / ((1 + 1j * FREQUENCY / pole1) * (1 + 1j * FREQUENCY / pole2))
    return 20 * numpy.log10(abs(response)), numpy.degrees(numpy.unwrap(numpy.angle(response)))


def write(path, gain_db, phase_deg):
    path.write_text("".join(f"{f:.9e} {g:.9e} {f:.9e} {p:.9e}\n" for f, g, p in zip(FREQUENCY, gain_db, phase_deg)))


def write_all(folder, poles):
    for control, (gain, pole1, pole2) in zip(converter.CONTROLS, poles):
        write(folder / f"loop_{control}.dat", *two_pole(gain, pole1, pole2))


def margin(gain, pole1, pole2):
    crossover = FREQUENCY[numpy.argmin(abs(two_pole(gain, pole1, pole2)[0]))]
    return 180 - numpy.degrees(numpy.arctan(crossover / pole1) + numpy.arctan(crossover / pole2))


@pytest.mark.parametrize("worst", [0, 2])
def test_margin_is_the_least_over_the_controls(tmp_path, worst):
    poles = [(17, 2e7, 3e9)] * 3
    poles[worst] = (17, 2e7, 3e8)
    write_all(tmp_path, poles)
    found = converter.loop_figures(tmp_path)
    assert found["pm_deg"] == pytest.approx(margin(*poles[worst]), abs=1.0)
    assert 30 < found["pm_deg"] < 70
    assert found["pm_deg"] == found[f"pm_{converter.CONTROLS[worst]}_deg"]
    assert found[f"pm_{converter.CONTROLS[2 - worst]}_deg"] > 80
    assert found["gain_lo_db"] == pytest.approx(20 * numpy.log10(17), abs=0.01)
    assert found["f_unity_mid_mhz"] == pytest.approx(17 * 20, rel=0.05)


def test_loop_without_gain_gives_its_peak_and_no_margin(tmp_path, capsys):
    write_all(tmp_path, [(17, 2e7, 3e9), (0.8, 2e7, 3e9), (17, 2e7, 3e9)])
    found = converter.loop_figures(tmp_path)
    assert "pm_deg" not in found
    assert found["peak_gain_mid"] == pytest.approx(0.8, rel=1e-3)
    assert "pm_lo_deg" in found and "pm_hi_deg" in found
    assert "gain below 0 dB" in capsys.readouterr().out


def test_positive_feedback_is_not_a_margin(tmp_path):
    write_all(tmp_path, [(17, 2e7, 3e9)] * 3)
    gain_db, phase_deg = two_pole(17, 2e7, 3e9)
    write(tmp_path / "loop_hi.dat", gain_db, phase_deg - 180)
    found = converter.loop_figures(tmp_path)
    assert "pm_hi_deg" not in found and "pm_deg" not in found


def test_loop_that_never_falls_through_0_db_gives_no_margin(tmp_path, capsys):
    write_all(tmp_path, [(17, 2e7, 3e9)] * 3)
    write(tmp_path / "loop_lo.dat", numpy.full(len(FREQUENCY), 6.0), numpy.zeros(len(FREQUENCY)))
    found = converter.loop_figures(tmp_path)
    assert "pm_lo_deg" not in found and "pm_deg" not in found
    assert "never falls through 0 dB" in capsys.readouterr().out


def test_missing_or_garbled_file_fails(tmp_path):
    write_all(tmp_path, [(17, 2e7, 3e9)] * 3)
    (tmp_path / "loop_hi.dat").unlink()
    with pytest.raises(MeasureError):
        converter.loop_figures(tmp_path)
    write_all(tmp_path, [(17, 2e7, 3e9)] * 3)
    (tmp_path / "loop_lo.dat").write_text("1e3 nan 1e3 0\n1e4 1 1e4 0\n")
    with pytest.raises(MeasureError):
        converter.loop_figures(tmp_path)


def three_pole(gain, pole):
    response = gain / (1 + 1j * FREQUENCY / pole) ** 3
    return 20 * numpy.log10(abs(response)), numpy.degrees(numpy.unwrap(numpy.angle(response)))


def test_loop_below_0_db_gives_its_gain_margin(tmp_path):
    write_all(tmp_path, [(17, 2e7, 3e9)] * 3)
    write(tmp_path / "loop_mid.dat", *three_pole(0.5, 1e8))
    found = converter.loop_figures(tmp_path)
    # Three equal poles reach -180 degrees at sqrt(3) times the pole, where the gain has fallen by 8
    assert found["gm_mid_db"] == pytest.approx(20 * numpy.log10(16), abs=0.1)
    assert "pm_deg" not in found


@pytest.mark.parametrize("worst", [0, 2])
def test_least_return_is_the_least_over_the_controls(tmp_path, worst):
    flat = numpy.full(len(FREQUENCY), 20 * numpy.log10(0.5))
    for index, control in enumerate(converter.CONTROLS):
        write(tmp_path / f"loop_{control}.dat", flat, numpy.full(len(FREQUENCY), -150.0 if index == worst else 0.0))
    found = converter.loop_figures(tmp_path)
    # |1 + 0.5 exp(-j 150 deg)| against 1.5 at 0 degrees
    assert found["least_return"] == pytest.approx(abs(1 + 0.5 * numpy.exp(-1j * numpy.radians(150))), rel=1e-3)


def test_least_return_of_a_garbled_loop_fails():
    with pytest.raises(MeasureError):
        converter.least_return([0.0, float("nan")], [0.0, 0.0])
    with pytest.raises(MeasureError):
        converter.least_return([], [])


# OPERATING POINT

def log_of(values):
    return "\n".join(["Circuit: VCO converter loop gain", *(f"{name} = {value}" for name, value in values.items()), ""])


def operating(margin_lo, margin_hi):
    values = {}
    for control in converter.CONTROLS:
        for name, unit in converter.OPERATING:
            values[f"{name}_{control}_{unit}"] = 1.0
    values["tail_margin_lo_mv"], values["tail_margin_hi_mv"] = margin_lo, margin_hi
    return values


def test_echoed_figures_are_read_by_name():
    found = converter.echoed(log_of(operating(-12.5, 80.0)), converter.OPERATING)
    assert found["tail_margin_lo_mv"] == -12.5
    assert found["tail_margin_hi_mv"] == 80.0
    assert len(found) == 3 * len(converter.OPERATING)


def test_missing_repeated_or_garbled_echo_fails():
    values = operating(10.0, 20.0)
    del values["crossing_mid_v"]
    with pytest.raises(MeasureError):
        converter.echoed(log_of(values), converter.OPERATING)
    with pytest.raises(MeasureError):
        converter.echoed(log_of(operating(10.0, 20.0)) + "tail_lo_ua = 3\n", converter.OPERATING)
    with pytest.raises(MeasureError):
        converter.echoed(log_of(operating("nan", 20.0)), converter.OPERATING)
    with pytest.raises(MeasureError):
        converter.echoed(log_of(operating("1.0e", 20.0)), converter.OPERATING)


# STEP WHILE RUNNING

STEP = 6e-9
PERIOD = 1e-9


def running(shift, settle=None, ring=None, stop=20e-9):
    """A 1 GHz clock and a gate node that swings 0.3 V around 0.6 V and moves by shift after STEP."""
    time = numpy.arange(0, stop, 2e-12)
    clock = numpy.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    after = numpy.clip(time - STEP, 0, None)
    if ring is None:
        moved = shift * (1 - numpy.exp(-after / settle))
    else:
        moved = shift * (1 - numpy.exp(-after / ring[0]) * numpy.cos(2 * numpy.pi * after / ring[1]))
    gate = 0.6 + 0.3 * numpy.sin(2 * numpy.pi * time / PERIOD) + numpy.where(time > STEP, moved, 0.0)
    return time, gate, clock


@pytest.mark.parametrize("sign", [1, -1])
def test_step_gives_shift_and_settling_of_a_first_order_loop(sign):
    shift, overshoot, settle = converter.step_response(*running(sign * 0.04, settle=1.5e-9), 0.6, STEP)
    assert shift == pytest.approx(sign * 0.04, rel=0.02)
    assert overshoot < 1
    # Within 10% after 1.5 ns ln 10, read at the next period's end
    assert 1.5e-9 * numpy.log(10) < settle < 1.5e-9 * numpy.log(10) + 2 * PERIOD


def test_step_reads_the_overshoot_of_a_ringing_loop():
    # An envelope of 8 ns with a 16 ns ring peaks at exp(-1) above the final value after half a ring
    shift, overshoot, settle = converter.step_response(*running(0.04, ring=(8e-9, 16e-9), stop=60e-9), 0.6, STEP)
    assert overshoot == pytest.approx(100 * numpy.exp(-1), abs=3)
    assert settle > 10e-9


def test_step_still_moving_at_the_end_fails():
    # A ring of 30 ns is still 20% off its final value 10 ns after the step
    with pytest.raises(MeasureError, match="not settled"):
        converter.step_response(*running(0.04, ring=(30e-9, 200e-9), stop=16e-9), 0.6, STEP)


def test_step_that_moves_nothing_or_too_short_a_record_fails():
    with pytest.raises(MeasureError):
        converter.step_response(*running(0.0, settle=1e-9), 0.6, STEP)
    with pytest.raises(MeasureError):
        converter.step_response(*running(0.04, settle=1e-9, stop=9e-9), 0.6, STEP)
    time, gate, clock = running(0.04, settle=1e-9)
    with pytest.raises(MeasureError):
        converter.step_response(time, gate, numpy.zeros_like(clock), 0.6, STEP)


# HOLD RELEASE

def clock_with_shares(shares, period=1e-9, start=6.2e-9, step=1e-12, volts=1.2):
    """A clock low until start, then one period for each high share (percent) in turn."""
    time = numpy.arange(0, start + period * len(shares) + 0.5e-9, step)
    clock = numpy.zeros_like(time)
    for index, share in enumerate(shares):
        begin = start + index * period
        clock[(time >= begin) & (time < begin + share / 100 * period)] = volts
    return time, clock


def test_release_reads_the_time_to_steady_duty_and_the_shortest_pulse():
    time, clock = clock_with_shares([70, 10, 55, 50, 50, 50, 50])
    settle, least = converter.release_figures(time, clock, 0.6, 6e-9)
    assert settle == pytest.approx(3.2e-9, abs=2e-12)
    assert least == pytest.approx(10, abs=0.2)


def test_release_reads_a_short_low_pulse_as_well_as_a_short_high_one():
    time, clock = clock_with_shares([50, 92, 50, 50, 50, 50])
    settle, least = converter.release_figures(time, clock, 0.6, 6e-9)
    assert settle == pytest.approx(2.2e-9, abs=2e-12)
    assert least == pytest.approx(8, abs=0.2)


def test_release_settled_from_the_first_period_reads_its_start():
    time, clock = clock_with_shares([50, 50, 50, 50, 50])
    settle, least = converter.release_figures(time, clock, 0.6, 6e-9)
    assert settle == pytest.approx(0.2e-9, abs=2e-12)
    assert least == pytest.approx(50, abs=0.2)


def test_release_still_off_duty_at_the_end_or_too_short_fails():
    with pytest.raises(MeasureError):
        converter.release_figures(*clock_with_shares([50, 50, 50, 50, 60, 60]), 0.6, 6e-9)
    with pytest.raises(MeasureError):
        converter.release_figures(*clock_with_shares([50, 50]), 0.6, 6e-9)
