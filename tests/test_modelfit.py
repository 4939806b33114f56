import sys
from dataclasses import fields
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
import modelfit  # noqa: E402
from modelfit import FitError, Parameters  # noqa: E402
from waveform import MeasureError  # noqa: E402

CONTROLS = np.round(np.arange(0.20, 0.855, 0.01), 6)


def parameters(**changes):
    """A typical corner, close to the fit at tt."""
    values = dict(
        temp_fit=27.0, vdd_fit=1.2, v_threshold=0.20, slope_factor=1.1, r_degeneration=18.5e3, i_specific=9e-6,
        i_headroom=26e-6, headroom_sharpness=16.0, v_reference=0.265, knee=0.13e-6, i_floor_tail=24e-6,
        tail_gain=142e-6, gain_exponent=0.925, v_load_threshold=0.31, swing_term=0.225, swing_exponent=0.355,
        c_node=14.6e-15, c_swing=13.6e-15, t_offset=2e-12, current_supply=0.0, current_temp=0.0, swing_supply=0.0, swing_temp=0.0)
    values.update(changes)
    return Parameters(**values)


# LAWS

def test_control_current_inverts_gate_voltage():
    p = parameters(i_headroom=1.0)
    current = np.array([0.5e-6, 5e-6, 25e-6])
    volts = modelfit.gate_voltage(current, p.v_threshold, p.slope_factor, p.r_degeneration, p.i_specific,
                                  modelfit.thermal_voltage(p.temp_fit))
    assert np.allclose(modelfit.control_current(volts, p), current, rtol=1e-6)


def test_degeneration_sets_the_slope_at_high_current():
    # Far above the specific current the slope tends to 1 / (n R), less the gate drive's own share.
    p = parameters(i_headroom=1.0)
    low, high = modelfit.control_current(np.array([0.60, 0.61]), p)
    assert 0.6 / (p.slope_factor * p.r_degeneration) < (high - low) / 0.01 < 1 / (p.slope_factor * p.r_degeneration)


def test_known_frequency():
    # Control far below the copy: the tail carries its floor, 100 uA, and the swing is 0.35 + 0.1 V.
    p = parameters(v_reference=0.85, i_floor_tail=100e-6, v_load_threshold=0.35, swing_term=0.1, c_node=20e-15,
                   c_swing=0.0, t_offset=0.0, knee=1e-12)
    expected = 100e-6 / (8 * 20e-15 * 0.45)
    assert modelfit.frequency(0.2, p)[0] == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(1.388889e9, rel=1e-6)


def test_supply_and_temperature_terms_have_their_sign():
    p = parameters(current_supply=0.1, t_offset=0.0)
    assert modelfit.frequency(0.5, p, vdd=1.3)[0] / modelfit.frequency(0.5, p)[0] == pytest.approx(np.exp(0.01), rel=1e-9)
    wider = parameters(swing_supply=0.05)
    assert modelfit.frequency(0.5, wider, vdd=1.3)[0] < modelfit.frequency(0.5, wider)[0]
    colder = parameters(current_temp=-1e-3, t_offset=0.0)
    assert modelfit.frequency(0.5, colder, temp=37.0)[0] == pytest.approx(np.exp(-0.01) * modelfit.frequency(0.5, colder)[0])


def test_frequency_rises_with_control():
    f = modelfit.frequency(CONTROLS, parameters())
    assert np.all(np.diff(f) > 0)


# FITS

def _synthetic(p):
    control = modelfit.control_current(CONTROLS, p)
    tail = modelfit.tail_current(CONTROLS, p)
    return control, tail, modelfit.swing(tail, p)


def test_control_device_fit_recovers_its_law():
    p = parameters()
    control, _, _ = _synthetic(p)
    law = modelfit.fit_control_device(CONTROLS, control, p.temp_fit)
    assert law["r_degeneration"] == pytest.approx(p.r_degeneration, rel=0.03)
    assert law["v_threshold"] == pytest.approx(p.v_threshold, abs=0.01)
    fitted = parameters(**law)
    assert np.max(np.abs(modelfit.control_current(CONTROLS, fitted) / control - 1)) < 0.005


def test_control_device_fit_sees_a_doubled_resistor():
    p = parameters(r_degeneration=37e3)
    control, _, _ = _synthetic(p)
    law = modelfit.fit_control_device(CONTROLS, control, p.temp_fit)
    assert law["r_degeneration"] == pytest.approx(37e3, rel=0.03)


def test_tail_fit_recovers_floor_and_gain():
    p = parameters()
    control, tail, _ = _synthetic(p)
    found = modelfit.fit_tail(CONTROLS, tail, p, float(modelfit.control_current(p.v_reference, p)[0]))
    assert found["v_reference"] == pytest.approx(p.v_reference, abs=0.002)
    assert found["i_floor_tail"] == pytest.approx(p.i_floor_tail, rel=0.01)
    assert found["tail_gain"] == pytest.approx(p.tail_gain, rel=0.02)
    assert found["gain_exponent"] == pytest.approx(p.gain_exponent, abs=0.006)


def test_swing_fit_recovers_its_law():
    p = parameters()
    _, tail, volts = _synthetic(p)
    found = modelfit.fit_swing(tail, volts)
    assert found["v_load_threshold"] == pytest.approx(p.v_load_threshold, abs=0.005)
    assert found["swing_exponent"] == pytest.approx(p.swing_exponent, abs=0.006)


def test_delay_fit_is_exact_on_its_own_law():
    p = parameters()
    controls = np.array([0.25, 0.5, 0.75])
    tails = modelfit.tail_current(controls, p)
    swings = modelfit.swing(tails, p)
    found = modelfit.fit_delay(tails, swings, modelfit.frequency(controls, p))
    assert found["c_node"] == pytest.approx(p.c_node, rel=1e-6)
    assert found["c_swing"] == pytest.approx(p.c_swing, rel=1e-6)
    assert found["t_offset"] == pytest.approx(p.t_offset, rel=1e-6)


def test_delay_fit_halves_the_capacitance_for_a_doubled_frequency():
    p = parameters()
    controls = np.array([0.25, 0.5, 0.75])
    tails = modelfit.tail_current(controls, p)
    found = modelfit.fit_delay(tails, modelfit.swing(tails, p), 2 * modelfit.frequency(controls, p))
    assert found["c_node"] == pytest.approx(p.c_node / 2, rel=1e-6)
    assert found["t_offset"] == pytest.approx(p.t_offset / 2, rel=1e-6)


@pytest.mark.parametrize("low, high, expected", [(1.0, 1.1, 1.0), (1.1, 1.0, -1.0)])
def test_sensitivity_in_both_orders(low, high, expected):
    slope = modelfit.sensitivity([low, low], [high, high], 0.1, False)
    assert slope == pytest.approx(expected)
    assert modelfit.sensitivity([low], [high], 0.1, True) == pytest.approx(np.log(high / low) / 0.1)


def _sweep(p):
    control, tail, volts = _synthetic(p)
    copy = float(modelfit.control_current(p.v_reference, p)[0])
    return {"vctrl": CONTROLS, "vdd": 1.2, "temp": 27.0, "tail": tail, "swing": volts, "control": control,
            "copy": np.full_like(CONTROLS, copy)}


def test_whole_fit_reproduces_the_frequency():
    p = parameters()
    sweep = _sweep(p)
    tail, volts = sweep["tail"], sweep["swing"]
    shifted = dict(sweep, vdd=1.32, tail=tail * 1.012)
    warm = dict(sweep, temp=52.0, swing=volts + 0.005)
    sweeps = {"nominal": sweep, "supply_low": sweep, "supply_high": shifted, "temp_low": sweep, "temp_high": warm}
    ring = [(control, float(modelfit.frequency(control, p)[0])) for control in (0.25, 0.5, 0.75)]
    fitted = model.fit(sweeps, ring)
    assert fitted.current_supply == pytest.approx(np.log(1.012) / 0.12)
    assert fitted.swing_temp == pytest.approx(0.005 / 25)
    check = np.array([0.2, 0.3, 0.45, 0.6, 0.75, 0.85])
    assert np.max(np.abs(modelfit.frequency(check, fitted) / modelfit.frequency(check, p) - 1)) < 0.01


# BAD INPUT

def test_too_few_points_fail():
    with pytest.raises(FitError):
        modelfit.fit_control_device(CONTROLS[:5], np.linspace(1e-6, 5e-6, 5), 27.0)


def test_garbled_sweep_fails():
    control, tail, _ = _synthetic(parameters())
    broken = control.copy()
    broken[10] = np.nan
    with pytest.raises(FitError):
        modelfit.fit_control_device(CONTROLS, broken, 27.0)
    with pytest.raises(FitError):
        modelfit.fit_tail(CONTROLS[::-1], tail, parameters(), 3.5e-6)


def test_falling_control_current_fails():
    control, _, _ = _synthetic(parameters())
    with pytest.raises(FitError):
        modelfit.fit_control_device(CONTROLS, control[::-1], 27.0)


def test_same_swing_twice_fails():
    with pytest.raises(FitError):
        modelfit.fit_delay([1e-4, 1e-4, 1e-4], [0.5, 0.5, 0.5], [1e9, 1e9, 1e9])
    with pytest.raises(FitError):
        modelfit.fit_delay([1e-4, 2e-4], [0.5, 0.6], [1e9, 2e9])


def test_negative_delay_fails_the_fit():
    sweep = _sweep(parameters())
    sweeps = {name: dict(sweep, vdd=1.2 + 0.1 * (name == "supply_high"), temp=27.0 + 10 * (name == "temp_high"))
              for name in model.SWEEPS}
    # A ring that slows as its current rises has no law of positive delays.
    ring = [(0.25, 2.0e9), (0.5, 1.0e9), (0.75, 0.2e9)]
    with pytest.raises(FitError):
        model.fit(sweeps, ring)


def test_negative_floor_fails_the_check():
    with pytest.raises(FitError):
        parameters(i_floor_tail=-1e-6).check()
    assert all(hasattr(parameters(), field.name) for field in fields(Parameters))


# MODEL OUTPUT

GOOD = """frequency 0.200000 3.3e+08
frequency 0.850000 2.6e+09
target 0.4150 1.2e+09
supply 1.08 1.199e+09
supply 1.14 1.1995e+09
supply 1.20 1.2e+09
supply 1.26 1.2005e+09
supply 1.32 1.201e+09
ramp 10.000 1.198e+09 1.202e+09
"""


def test_model_output_is_read():
    found = model.parse_model_output(GOOD, 2)
    assert found["frequency"][1] == [0.85, 2.6e9]
    assert found["ramp"][0][2] == 1.202e9


def test_model_output_with_a_missing_line_fails():
    with pytest.raises(MeasureError):
        model.parse_model_output(GOOD.replace("ramp 10.000 1.198e+09 1.202e+09\n", ""), 2)
    with pytest.raises(MeasureError):
        model.parse_model_output(GOOD, 3)


def test_garbled_model_output_fails():
    with pytest.raises(MeasureError):
        model.parse_model_output(GOOD.replace("2.6e+09", "2.6e+0x"), 2)
    with pytest.raises(MeasureError):
        model.parse_model_output(GOOD.replace("2.6e+09", "-2.6e+09"), 2)


@pytest.mark.parametrize("temp, expected", [(27.0, (2.0, 52.0)), (-40.0, (-40.0, -15.0)), (125.0, (100.0, 125.0))])
def test_temperature_pair_stays_in_range(temp, expected):
    assert model.temperatures(temp) == expected


# SHIPPED PARAMETERS

def test_largest_error_has_its_sign_and_scale():
    transistor = {0.2: 1.0e9, 0.5: 2.0e9}
    assert model.largest_error_pct(transistor, {0.2: 1.02e9, 0.5: 1.9e9}) == pytest.approx(5.0)
    assert model.largest_error_pct(transistor, {0.2: 0.95e9, 0.5: 2.02e9}) == pytest.approx(5.0)
    # A model at twice the frequency is 100% off, and one at half is 50% off, each at its own control.
    assert model.largest_error_pct(transistor, {0.2: 2.0e9, 0.5: 2.0e9}) == pytest.approx(100.0)
    assert model.largest_error_pct(transistor, {0.2: 1.0e9, 0.5: 1.0e9}) == pytest.approx(50.0)


def test_largest_error_in_both_orders():
    transistor = {0.2: 1.0e9, 0.5: 2.0e9, 0.85: 3.0e9}
    shipped = {0.2: 1.01e9, 0.5: 2.1e9, 0.85: 3.03e9}
    backwards = dict(reversed(list(transistor.items())))
    assert model.largest_error_pct(transistor, shipped) == pytest.approx(5.0)
    assert model.largest_error_pct(backwards, shipped) == pytest.approx(5.0)


def test_largest_error_with_a_missing_or_bad_frequency_fails():
    with pytest.raises(MeasureError):
        model.largest_error_pct({0.2: 1e9, 0.5: 2e9}, {0.2: 1e9})
    with pytest.raises(MeasureError):
        model.largest_error_pct({0.2: 1e9}, {0.2: float("nan")})
    with pytest.raises(MeasureError):
        model.largest_error_pct({0.2: 0.0}, {0.2: 1e9})
    with pytest.raises(MeasureError):
        model.largest_error_pct({}, {0.2: 1e9})


def test_shipped_parameters_name_their_corner(tmp_path):
    text, corner = model.shipped_parameters()
    assert corner == "tt" and "`define VCO_PARAMETERS" in text
    written = tmp_path / "vco_params.svh"
    model.write_parameters(written, parameters(), "ss_cold")
    assert model.shipped_parameters(written)[1] == "ss_cold"


def test_shipped_parameters_missing_or_garbled_fail(tmp_path):
    with pytest.raises(model.SimulationFailed):
        model.shipped_parameters(tmp_path / "missing.svh")
    with pytest.raises(model.SimulationFailed):
        model.shipped_parameters(Path(__file__).parent / "cases/model/params_no_corner.svh")
