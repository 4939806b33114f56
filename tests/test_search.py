import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pytest

from search import SearchError, search_control


class Curve:
    """Tuning curve that records every control voltage it is run at."""

    def __init__(self, law):
        self.law = law
        self.calls = []

    def __call__(self, x):
        self.calls.append(x)
        return self.law(x)


def saturating(x):
    # Flat below 0.3 V and saturating above 0.75 V, through 0.5 GHz at 0.20 V and 1.77 GHz at 0.73 V.
    center, width = 0.5, 0.187
    shape = lambda v: math.tanh((v - center) / width)
    scale = (1.77e9 - 0.5e9) / (shape(0.73) - shape(0.20))
    return 0.5e9 + scale * (shape(x) - shape(0.20))


def within(result, target, tolerance=0.005):
    return abs(result.f - target) <= tolerance * target


# TUNING LAWS

def test_linear_law_in_one_run():
    curve = Curve(lambda x: 1e9 * (1 + 2 * x))
    result = search_control(curve, 2.2e9, 0.0, 1.0, runs=4)
    assert result.converged and within(result, 2.2e9)
    assert result.x == pytest.approx(0.6, rel=1e-9)
    assert curve.calls[:2] == [0.0, 1.0] and result.evaluations == 3
    assert result.history == [(x, curve.law(x)) for x in curve.calls]


def test_sqrt_law():
    curve = Curve(lambda x: 1e9 * math.sqrt(x))
    result = search_control(curve, 0.7e9, 0.04, 1.0, runs=8)
    assert result.converged and within(result, 0.7e9)
    assert result.x == pytest.approx(0.49, rel=0.011)
    assert len(curve.calls) <= 8


@pytest.mark.parametrize("law, target", [
    (lambda x: 1e8 * math.exp(4 * x), 0.5e9),
    (lambda x: 5e9 - 4.9e9 * math.exp(-4 * x), 4e9),
])
def test_curved_laws_do_not_creep(law, target):
    # Plain regula falsi keeps one end and needs over ten runs on either law.
    result = search_control(law, target, 0.0, 1.0, runs=10)
    assert result.converged and within(result, target)


# SATURATING LAW

def test_saturating_law_lands_inside_the_bracket_in_four_runs():
    # One plain secant step from the ends lands more than 5% above 1.6 GHz on this law
    curve = Curve(saturating)
    result = search_control(curve, 1.6e9, 0.20, 0.85, runs=4, f_lo=saturating(0.20), f_hi=saturating(0.85))
    assert result.converged and within(result, 1.6e9)
    assert all(0.20 < x < 0.85 for x in curve.calls) and len(curve.calls) <= 4
    assert saturating(curve.calls[0]) / 1.6e9 - 1 > 0.05


@pytest.mark.parametrize("runs", range(1, 8))
def test_saturating_law_converges_or_fails(runs):
    curve = Curve(saturating)
    try:
        result = search_control(curve, 1.6e9, 0.20, 0.85, runs=runs,
                                f_lo=saturating(0.20), f_hi=saturating(0.85))
    except SearchError as error:
        assert not any(abs(f - 1.6e9) <= 0.005 * 1.6e9 for _, f in error.history)
        assert len(curve.calls) == runs
    else:
        assert result.converged and within(result, 1.6e9)
        assert result.x == curve.calls[-1]


def test_saturating_law_budget():
    ends = dict(f_lo=saturating(0.20), f_hi=saturating(0.85))
    with pytest.raises(SearchError):
        search_control(saturating, 1.6e9, 0.20, 0.85, runs=1, **ends)

    result = search_control(saturating, 1.6e9, 0.20, 0.85, runs=4, **ends)
    assert within(result, 1.6e9)

    # Ends that are simulated here count against the same budget.
    with pytest.raises(SearchError):
        search_control(saturating, 1.6e9, 0.20, 0.85, runs=4)


def test_failure_can_be_flagged():
    result = search_control(saturating, 1.6e9, 0.20, 0.85, runs=3, strict=False)
    assert not result.converged
    assert result.evaluations == 3 and result.f == saturating(result.x)


# ENDS AND GUESS

def test_known_ends_are_not_run_again():
    curve = Curve(lambda x: 1e9 * (1 + 2 * x))
    result = search_control(curve, 1.5e9, 0.0, 1.0, runs=2, f_lo=1e9, f_hi=3e9)
    assert 0.0 not in curve.calls and 1.0 not in curve.calls
    assert result.evaluations == 1 and result.history[:2] == [(0.0, 1e9), (1.0, 3e9)]


def test_guess_is_run_first():
    curve = Curve(saturating)
    result = search_control(curve, 1.6e9, 0.20, 0.85, runs=1, f_lo=saturating(0.20),
                            f_hi=saturating(0.85), guess=0.633)
    assert curve.calls == [0.633] and within(result, 1.6e9)
    with pytest.raises(ValueError):
        search_control(curve, 1.6e9, 0.20, 0.85, guess=0.9)


@pytest.mark.parametrize("target, x", [(1.0e9, 0.0), (3.0e9, 1.0), (2.995e9, 1.0)])
def test_target_at_an_end(target, x):
    curve = Curve(lambda v: 1e9 * (1 + 2 * v))
    result = search_control(curve, target, 0.0, 1.0, runs=2)
    assert result.x == x and result.converged and result.evaluations == 2


@pytest.mark.parametrize("target", [0.9e9, 3.1e9])
def test_target_outside_range_raises(target):
    curve = Curve(lambda v: 1e9 * (1 + 2 * v))
    with pytest.raises(SearchError):
        search_control(curve, target, 0.0, 1.0, runs=4, strict=False)
    assert curve.calls == [0.0, 1.0]


def test_falling_curve_raises():
    with pytest.raises(SearchError):
        search_control(lambda v: 1e9 * (3 - 2 * v), 2e9, 0.0, 1.0, runs=4)
