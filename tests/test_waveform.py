import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import numpy as np
import pytest

from waveform import (MeasureError, crossings, duty, frequency, mean_over_periods, read_wrdata,
                      settle_time, swing)

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1e-12
F_CLOCK = 1.25e9


def square(period, high_share, stop, edge=20e-12, low=0.0, high=1.2, delay=0.0):
    time = np.arange(0.0, stop, STEP)
    phase = np.mod(time - delay, period)
    value = np.interp(phase, [0.0, edge, high_share * period, high_share * period + edge, period],
                      [low, high, high, low, low])
    return time, value


# FILE INPUT

def test_read_pairs_with_and_without_names():
    for name in ("wrdata_pairs.txt", "wrdata_pairs_vecnames.txt"):
        time, vectors = read_wrdata(CASES / name, ["out", "supply"])
        assert np.allclose(time, [0.0, 1e-12, 2e-12], rtol=0, atol=1e-18)
        assert np.allclose(vectors["out"], [0.0, 0.6, 1.2])
        assert np.allclose(vectors["supply"], [-1.0e-3, -1.2e-3, -1.1e-3])


def test_read_single_scale():
    time, vectors = read_wrdata(CASES / "wrdata_single_vecnames.txt", ["out", "supply"], single_scale=True)
    assert len(time) == 3
    assert np.allclose(vectors["supply"], [-1.0e-3, -1.2e-3, -1.1e-3])


@pytest.mark.parametrize("name, names", [
    ("absent.txt", ["out", "supply"]),
    ("wrdata_empty.txt", ["out", "supply"]),
    ("wrdata_short_row.txt", ["out", "supply"]),
    ("wrdata_garbled.txt", ["out", "supply"]),
    ("wrdata_time_order.txt", ["out", "supply"]),
    ("wrdata_pairs.txt", ["out"]),
    ("wrdata_pairs.txt", ["out", "supply", "ctrl"]),
    ("wrdata_single_vecnames.txt", ["out", "supply"]),
])
def test_read_rejects_bad_files(name, names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, names)


# CROSSINGS

def test_crossings_interpolate_each_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, value, 0.25, "rise"), [0.25, 3.25])
    assert np.allclose(crossings(time, value, 0.25, "fall"), [2.75])
    with pytest.raises(ValueError):
        crossings(time, value, 0.25, "both")


# FREQUENCY AND DUTY

def test_frequency_of_sine_and_square():
    time = np.arange(0.0, 20e-9, STEP)
    sine = 0.6 + 0.5 * np.sin(2 * np.pi * F_CLOCK * time + 0.4)
    assert frequency(time, sine, 0.6, 10) == pytest.approx(F_CLOCK, rel=1e-3)

    time, clock = square(1 / F_CLOCK, 0.5, 20e-9, delay=123e-12)
    assert frequency(time, clock, 0.6, 10) == pytest.approx(F_CLOCK, rel=1e-3)


def test_frequency_needs_whole_periods():
    time, clock = square(1 / F_CLOCK, 0.5, 3.5 / F_CLOCK, delay=100e-12)
    assert frequency(time, clock, 0.6, 3) == pytest.approx(F_CLOCK, rel=1e-3)
    with pytest.raises(MeasureError):
        frequency(time, clock, 0.6, 4)


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_duty_reads_high_share(share):
    time, clock = square(1 / F_CLOCK, share, 20e-9, delay=57e-12)
    assert duty(time, clock, 0.6, 10) == pytest.approx(100 * share, abs=0.2)


# SWING

@pytest.mark.parametrize("amplitudes, least", [
    ([0.2, 0.5, 0.3, 0.45], 0.6),
    ([0.2, 0.45, 0.5, 0.3], 0.6),
    ([0.2, 0.3, 0.5, 0.45], 0.6),
])
def test_swing_takes_least_of_last_periods(amplitudes, least):
    period = 1 / F_CLOCK
    time = np.arange(-0.25 * period, (len(amplitudes) + 0.25) * period, STEP)
    index = np.clip(np.floor(time / period).astype(int), 0, len(amplitudes) - 1)
    value = 0.6 + np.array(amplitudes)[index] * np.sin(2 * np.pi * time / period)

    # The first, smallest period is outside the last three and must not count.
    assert swing(time, value, 3, 0.6) == pytest.approx(least, rel=1e-3)
    assert swing(time, value, 4, 0.6) == pytest.approx(0.4, rel=1e-3)


# SUPPLY CURRENT

def test_mean_over_periods_keeps_sign():
    frequency_hz = 1.3e9
    time = np.arange(0.0, 10e-9, STEP)
    clock = 0.6 + 0.5 * np.sin(2 * np.pi * frequency_hz * time)
    current = -1e-3 * (1 + 0.8 * np.sin(2 * np.pi * frequency_hz * time + 0.9))

    mean = mean_over_periods(time, current, clock, 0.6, 3)
    assert mean == pytest.approx(-1e-3, rel=1e-3)

    # A window of two and a half periods would be biased by the ripple.
    partial = time <= time[0] + 2.5 / frequency_hz
    assert abs(np.mean(current[partial]) + 1e-3) > 1e-5


# START-UP

def edges_to_sine(rises, stop):
    edges = np.concatenate(([2 * rises[0] - rises[1]], rises, [2 * rises[-1] - rises[-2]]))
    time = np.arange(0.0, stop, STEP)
    phase = np.interp(time, edges, np.arange(-1, len(rises) + 1))
    return time, 0.6 + 0.5 * np.sin(2 * np.pi * phase)


def test_settle_time_of_chirp():
    period = 1 / F_CLOCK
    periods = [2.0 * period, 1.6 * period, 1.3 * period, 1.1 * period, 1.05 * period, 1.03 * period]
    periods += [period] * 30
    rises = np.concatenate(([0.2e-9], 0.2e-9 + np.cumsum(periods)))
    time, value = edges_to_sine(rises, rises[-1] + 0.5 * period)

    # The first period within 2% is index 6, so ten of them end at rise 16.
    assert settle_time(time, value, 0.6) == pytest.approx(rises[16], abs=2e-12)
    assert settle_time(time, value, 0.6, count=5, tolerance=0.04) == pytest.approx(rises[10], abs=2e-12)


def test_settle_time_fails_without_steady_run():
    period = 1 / F_CLOCK
    periods = period * 1.05 ** np.arange(20, 0, -1)
    rises = np.concatenate(([0.2e-9], 0.2e-9 + np.cumsum(periods)))
    time, value = edges_to_sine(rises, rises[-1] + 0.5 * period)
    with pytest.raises(MeasureError):
        settle_time(time, value, 0.6)

    time, value = edges_to_sine(rises[:8], rises[7] + 0.5 * period)
    with pytest.raises(MeasureError):
        settle_time(time, value, 0.6)


def test_read_keeps_the_last_sample_of_a_repeated_stop_time():
    time, values = read_wrdata(CASES / "wrdata_repeated_end.txt", ["out"])
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert values["out"][-1] == pytest.approx(1.1)
