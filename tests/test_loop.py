import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from loop import phase_margin  # noqa: E402
from waveform import MeasureError  # noqa: E402


def two_pole(frequency, gain, pole1, pole2):
    response = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    return 20 * numpy.log10(abs(response)), numpy.degrees(numpy.unwrap(numpy.angle(response)))


FREQUENCY = numpy.logspace(3, 10, 701)


def test_two_pole_loop_matches_closed_form():
    gain_db, phase = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    margin, crossover = phase_margin(FREQUENCY, gain_db, phase)
    # Unity gain where |T| = 1, solved on the same two-pole response
    exact = FREQUENCY[numpy.argmin(abs(gain_db))]
    expected = 180 - numpy.degrees(numpy.arctan(crossover / 1e4) + numpy.arctan(crossover / 1e7))
    assert crossover == pytest.approx(exact, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 45 < margin < 60


def test_second_pole_closer_gives_less_margin():
    near = phase_margin(FREQUENCY, *two_pole(FREQUENCY, 1000, 1e4, 2e6))[0]
    far = phase_margin(FREQUENCY, *two_pole(FREQUENCY, 1000, 1e4, 2e8))[0]
    assert near < 40 < 80 < far


def test_single_pole_has_about_ninety_degrees():
    gain_db, phase = two_pole(FREQUENCY, 100, 1e4, 1e15)
    crossover = 1e4 * numpy.sqrt(100**2 - 1)
    assert phase_margin(FREQUENCY, gain_db, phase)[0] == pytest.approx(180 - numpy.degrees(numpy.arctan(crossover / 1e4)), abs=0.05)


@pytest.mark.parametrize("offset", [180, -180, 360])
def test_loop_not_near_zero_phase_at_low_frequency_fails(offset):
    # Wired as positive feedback, +180 degrees read as 231.9 degrees of margin before this check
    gain_db, phase = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    with pytest.raises(MeasureError, match="not near 0"):
        phase_margin(FREQUENCY, gain_db, phase + offset)


@pytest.mark.parametrize("offset", [-30, 40])
def test_small_low_frequency_phase_is_still_read(offset):
    gain_db, phase = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    plain = phase_margin(FREQUENCY, gain_db, phase)[0]
    assert phase_margin(FREQUENCY, gain_db, phase + offset)[0] == pytest.approx(plain + offset, abs=1e-9)


def test_no_gain_or_no_crossover_fails():
    gain_db, phase = two_pole(FREQUENCY, 0.5, 1e4, 1e7)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, gain_db, phase)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[:100], *two_pole(FREQUENCY[:100], 1e6, 1e9, 1e10))


def test_garbled_input_fails():
    gain_db, phase = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    gain_db[5] = numpy.nan
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, gain_db, phase)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[:3], gain_db[:2], phase[:3])
