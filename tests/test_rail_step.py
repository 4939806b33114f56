import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from waveform import MeasureError, step_response, step_time  # noqa: E402

STEP = 2e-12
STOP = 64e-9
START = 12e-9
F0 = 1e9


def ring(bursts, offset=0.0, stops=None):
    """Differential ring output at F0, with the frequency scaled by 1 + d over each burst (begin, length, d)."""
    time = numpy.arange(0, STOP, STEP)
    scale = numpy.ones_like(time)
    for begin, length, deviation in bursts:
        scale[(time >= begin) & (time < begin + length)] += deviation
    phase = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (scale[1:] + scale[:-1]) * STEP))) * F0
    value = 0.3 * numpy.sin(2 * numpy.pi * phase) + offset
    if stops is not None:
        value[time > stops] = 0.1
    return time, value


def supply(change=0.06, volts=1.08):
    time = numpy.arange(0, STOP, STEP)
    return time, volts + change * numpy.clip((time - START) / 100e-12, 0, 1)


def write(path, time, *columns):
    path.write_text("".join(" ".join(f"{value:.9e}" for pair in zip([t] * len(columns), row) for value in pair) + "\n"
                            for t, row in zip(time, zip(*columns))))


@pytest.fixture
def run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    return tmp_path


def write_run(run, bursts, change=0.06, **keywords):
    time, value = ring(bursts, **keywords)
    write(run / "rail_step.dat", time, 0.78 + value / 2, 0.78 - value / 2, supply(change)[1])


@pytest.mark.parametrize("deviation", [0.05, -0.03])
def test_known_step_and_displacement(deviation):
    time, value = ring([(START + 1e-9, 8e-9, deviation)])
    found = step_response(time, value, START, 50e-9)
    assert found["f_before"] == pytest.approx(F0, rel=1e-5)
    assert found["peak"] == pytest.approx(deviation, rel=0.01)
    assert START + 1e-9 < found["peak_at"] < START + 9e-9
    # a frequency raised by d over 8 ns brings every later edge forward by 8 ns times d
    assert found["shift"] == pytest.approx(-deviation * 8e-9, rel=0.01)
    assert found["spread_before"] < 1e-5


@pytest.mark.parametrize("bursts, peak, shift", [
    ([(14e-9, 5e-9, 0.04), (24e-9, 5e-9, -0.06)], -0.06, -200e-12),
    ([(14e-9, 5e-9, -0.06), (24e-9, 5e-9, 0.04)], -0.06, 300e-12),
    ([(14e-9, 5e-9, 0.06), (24e-9, 5e-9, -0.04)], 0.06, -300e-12),
])
def test_largest_abs_in_either_order(bursts, peak, shift):
    time, value = ring(bursts)
    found = step_response(time, value, START, 50e-9)
    assert found["peak"] == pytest.approx(peak, rel=0.01)
    assert found["shift"] == pytest.approx(shift, rel=0.01)


def test_duty_away_from_half_moves_nothing():
    time, value = ring([(START + 1e-9, 8e-9, 0.05)], offset=0.1)
    found = step_response(time, value, START, 50e-9)
    assert found["peak"] == pytest.approx(0.05, rel=0.01)
    assert found["shift"] == pytest.approx(-0.4e-9, rel=0.01)


def test_ring_still_drifting_before_the_start_shows_a_spread():
    time, value = ring([(7e-9, 3e-9, 0.02)])
    found = step_response(time, value, START, 50e-9, before=6)
    assert 0.005 < found["spread_before"] < 0.02


def test_step_time_finds_the_edge_of_either_sign():
    for change in (0.06, -0.06):
        time, volts = supply(change)
        start, found = step_time(time, volts)
        assert start == pytest.approx(START, abs=2 * STEP)
        assert found == pytest.approx(change)


def test_flat_supply_is_no_step():
    time, volts = supply(0.0)
    with pytest.raises(MeasureError):
        step_time(time, volts)


def test_too_few_edges_fail():
    time, value = ring([])
    with pytest.raises(MeasureError):
        step_response(time, value, 3e-9, 50e-9)
    with pytest.raises(MeasureError):
        step_response(time, value, START, 60e-9)


def test_bench_prints_positive_figures_with_signed_companions(run, capsys):
    write_run(run, [(START + 1e-9, 8e-9, -0.03)])
    assert post.main(["post.py", "rail_step"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["peak_pct"]) == pytest.approx(3, rel=0.01)
    assert float(printed["peak_signed_pct"]) == pytest.approx(-3, rel=0.01)
    assert float(printed["shift_ps"]) == pytest.approx(240, rel=0.01)
    assert float(printed["shift_signed_ps"]) == pytest.approx(240, rel=0.01)
    assert float(printed["step_mv"]) == pytest.approx(60)
    assert float(printed["f_before_ghz"]) == pytest.approx(1, rel=1e-4)


def test_ring_that_stops_gives_no_figure(run, capsys):
    write_run(run, [], stops=30e-9)
    assert post.main(["post.py", "rail_step"]) == 0
    assert "peak_pct" not in capsys.readouterr().out


def test_missing_garbled_or_stepless_file_fails(run):
    assert post.main(["post.py", "rail_step"]) == 1
    (run / "rail_step.dat").write_text("0 0.9 0 0.7\n1e-12 0.9 1e-12 0.7\n")
    assert post.main(["post.py", "rail_step"]) == 1
    write_run(run, [], change=0.0)
    assert post.main(["post.py", "rail_step"]) == 1
