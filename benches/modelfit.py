import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
STAGES = 4
DIFFERENCE_UNIT = 10e-6  # A, the difference current at which the tail gain is quoted
SWING_UNIT = 100e-6  # A, the tail current at which the swing term is quoted
SLOPE_FACTOR_RANGE = (1.0, 1.5)
REFERENCE_SPAN = 0.03  # V, each side of the copy's own gate voltage
LAW_SHARE = 0.6  # of the largest control current, below which the headroom limit is left out of the EKV fit


class FitError(ValueError):
    """Block data that no law of the model can fit."""


@dataclass
class Parameters:
    """Fitted parameters at one corner, in SI units, with the names that model/vco.sv uses."""

    temp_fit: float  # C
    vdd_fit: float  # V
    v_threshold: float  # control device, EKV threshold
    slope_factor: float
    r_degeneration: float  # Ohm
    i_specific: float  # A
    i_headroom: float  # A, where the control stage leaves saturation
    headroom_sharpness: float
    v_reference: float  # V, gate of the copy device
    knee: float  # A, width of the one-way mirror's turn-on
    i_floor_tail: float  # A, tail current with the control below the reference
    tail_gain: float  # A of tail current at DIFFERENCE_UNIT of difference
    gain_exponent: float
    v_load_threshold: float  # V
    swing_term: float  # V at SWING_UNIT of tail current
    swing_exponent: float
    c_node: float  # F
    c_swing: float  # F/V
    t_offset: float  # s, stage delay that does not scale with current
    current_supply: float  # 1/V, d ln(tail current)/d vdd
    current_temp: float  # 1/K
    swing_supply: float  # V/V
    swing_temp: float  # V/K

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not math.isfinite(value):
                raise FitError(f"{field.name} is not finite")
        positive = ("slope_factor", "r_degeneration", "i_specific", "i_headroom", "headroom_sharpness", "v_reference",
                    "knee", "i_floor_tail", "tail_gain", "gain_exponent", "swing_term", "swing_exponent")
        for name in positive:
            if getattr(self, name) <= 0:
                raise FitError(f"{name} = {getattr(self, name):g} is not positive")
        return self


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


# CONTROL DEVICE

def gate_voltage(current, v_threshold, slope_factor, r_degeneration, i_specific, ut):
    """Gate voltage of the degenerated control device that carries current (EKV, forward saturation)."""
    inversion = np.sqrt(np.asarray(current, float) / i_specific)
    return v_threshold + slope_factor * (current * r_degeneration + 2 * ut * np.log(np.expm1(inversion)))


def headroom(current, i_headroom, sharpness):
    return current / (1 + (current / i_headroom) ** sharpness) ** (1 / sharpness)


def _invert_gate_voltage(vctrl, ut, v_threshold, slope_factor, r_degeneration, i_specific):
    """Current at each gate voltage, by bisection of gate_voltage in log current."""
    vctrl = np.atleast_1d(np.asarray(vctrl, float))
    low = np.full(vctrl.shape, math.log(1e-15))
    high = np.full(vctrl.shape, math.log(1e-2))
    for _ in range(70):
        middle = 0.5 * (low + high)
        above = gate_voltage(np.exp(middle), v_threshold, slope_factor, r_degeneration, i_specific, ut) < vctrl
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return np.exp(0.5 * (low + high))


def control_current(vctrl, p):
    unlimited = _invert_gate_voltage(vctrl, thermal_voltage(p.temp_fit), p.v_threshold, p.slope_factor,
                                     p.r_degeneration, p.i_specific)
    return headroom(unlimited, p.i_headroom, p.headroom_sharpness)


def one_way(x, width):
    """Current that the one-way mirror passes for a difference x, a hyperbola that turns on over width."""
    x = np.asarray(x, float)
    return 0.5 * (x + np.sqrt(x * x + 4 * width * width))


# TAIL AND SWING

def tail_from_difference(difference, i_floor_tail, tail_gain, gain_exponent):
    return i_floor_tail + tail_gain * (difference / DIFFERENCE_UNIT) ** gain_exponent


def tail_current(vctrl, p):
    difference = one_way(control_current(vctrl, p) - control_current(p.v_reference, p), p.knee)
    return tail_from_difference(difference, p.i_floor_tail, p.tail_gain, p.gain_exponent)


def swing(tail, p):
    return p.v_load_threshold + p.swing_term * (np.asarray(tail, float) / SWING_UNIT) ** p.swing_exponent


def frequency(vctrl, p, vdd=None, temp=None):
    """Ring frequency: each stage delays by (c_node + c_swing Vsw) Vsw / Itail + t_offset, and a period has 2N delays."""
    vdd = p.vdd_fit if vdd is None else vdd
    temp = p.temp_fit if temp is None else temp
    base = tail_current(vctrl, p)
    tail = base * np.exp(p.current_supply * (vdd - p.vdd_fit) + p.current_temp * (temp - p.temp_fit))
    volts = swing(base, p) + p.swing_supply * (vdd - p.vdd_fit) + p.swing_temp * (temp - p.temp_fit)
    return 1 / (2 * STAGES * ((p.c_node + p.c_swing * volts) * volts / tail + p.t_offset))


# FITS

def _require(condition, message):
    if not condition:
        raise FitError(message)


def _clean(name, *arrays):
    arrays = [np.asarray(a, float) for a in arrays]
    _require(all(a.ndim == 1 for a in arrays), f"{name}: data must be one-dimensional")
    _require(len({a.size for a in arrays}) == 1, f"{name}: data of unequal length")
    _require(arrays[0].size >= 8, f"{name}: {arrays[0].size} points, at least 8 needed")
    _require(all(np.all(np.isfinite(a)) for a in arrays), f"{name}: non-finite data")
    _require(np.all(np.diff(arrays[0]) > 0), f"{name}: control does not increase")
    return arrays


def fit_control_device(vctrl, current, temp):
    """EKV threshold, slope factor, degeneration and specific current, with the headroom limit at the top."""
    vctrl, current = _clean("control device", vctrl, current)
    _require(np.all(current > 0), "control device: current must be positive")
    _require(np.all(np.diff(current) > 0), "control device: current does not rise with control")
    ut = thermal_voltage(temp)

    # EKV law below the headroom limit, then the limit from the whole sweep. The slope factor is held to the
    # range of a bulk MOS device, since the fit alone trades it against the degeneration.
    low = current < LAW_SHARE * current.max()
    _require(low.sum() >= 5, "control device: too few points below the headroom limit")
    slope_factors = np.linspace(SLOPE_FACTOR_RANGE[0], SLOPE_FACTOR_RANGE[1], 51)
    best = None
    for i_specific in np.logspace(-8, -3, 201):
        drive = 2 * ut * np.log(np.expm1(np.sqrt(current[low] / i_specific)))
        # vctrl - n drive = Vt + (n R) I, one straight-line fit for each slope factor
        target = vctrl[low][None, :] - slope_factors[:, None] * drive[None, :]
        spread = current[low] - current[low].mean()
        slope = (target - target.mean(axis=1, keepdims=True)) @ spread / (spread @ spread)
        intercept = target.mean(axis=1) - slope * current[low].mean()
        error = target - intercept[:, None] - slope[:, None] * current[low][None, :]
        cost = np.einsum("ij,ij->i", error, error)
        cost[slope <= 0] = np.inf
        k = int(np.argmin(cost))
        if np.isfinite(cost[k]) and (best is None or cost[k] < best[0]):
            best = (float(cost[k]), float(intercept[k]), float(slope_factors[k]), float(slope[k] / slope_factors[k]), float(i_specific))
    _require(best is not None, "control device: no law with a positive degeneration fits")
    law = dict(zip(("v_threshold", "slope_factor", "r_degeneration", "i_specific"), best[1:]))

    unlimited = _invert_gate_voltage(vctrl, ut, **law)
    best = None
    for i_headroom in current.max() * np.logspace(np.log10(1.02), np.log10(30), 120):
        for sharpness in (1, 1.5, 2, 3, 4, 6, 8, 12, 16, 24, 32):
            error = headroom(unlimited, i_headroom, sharpness) / current - 1
            cost = float(error @ error)
            if best is None or cost < best[0]:
                best = (cost, float(i_headroom), float(sharpness))
    law.update(i_headroom=best[1], headroom_sharpness=best[2])
    return law


def fit_tail(vctrl, tail, p, i_copy):
    """Reference, knee, floor, gain and gain exponent of the tail current, given the control device's law in p.

    The reference is fitted near the gate voltage that gives the copy's measured current, because the copy is
    subtracted through the same law as the control device and an error of that law then cancels at the knee.
    """
    vctrl, tail = _clean("tail", vctrl, tail)
    _require(np.all(tail > 0), "tail: current must be positive")
    _require(i_copy > 0, "tail: copy current must be positive")
    ut = thermal_voltage(p.temp_fit)
    start = float(gate_voltage(i_copy, p.v_threshold, p.slope_factor, p.r_degeneration, p.i_specific, ut))
    _require(math.isfinite(start), "tail: no gate voltage for the copy current")
    control = control_current(vctrl, p)
    references = start + np.linspace(-REFERENCE_SPAN, REFERENCE_SPAN, 121)
    copies = control_current(references, p)
    exponents = np.linspace(0.75, 1.1, 71)
    best = None
    for reference, copy in zip(references, copies):
        for knee in np.logspace(-10, -5.5, 46):
            difference = one_way(control - copy, knee) / DIFFERENCE_UNIT
            # floor + gain d^e against the tail, in relative error: two normal equations for each exponent
            a = 1 / tail
            b = difference[None, :] ** exponents[:, None] / tail[None, :]
            aa, ab, bb = a @ a, b @ a, np.einsum("ij,ij->i", b, b)
            ay, by = a.sum(), b.sum(axis=1)
            determinant = aa * bb - ab * ab
            floor = (ay * bb - by * ab) / determinant
            gain = (aa * by - ab * ay) / determinant
            residual = floor[:, None] * a[None, :] + gain[:, None] * b - 1
            cost = np.einsum("ij,ij->i", residual, residual)
            cost[(floor <= 0) | (gain <= 0) | ~np.isfinite(cost)] = np.inf
            k = int(np.argmin(cost))
            if np.isfinite(cost[k]) and (best is None or cost[k] < best[0]):
                best = (float(cost[k]), float(reference), float(knee), float(floor[k]), float(gain[k]), float(exponents[k]))
    _require(best is not None, "tail: no law with a positive floor and gain fits")
    return dict(zip(("v_reference", "knee", "i_floor_tail", "tail_gain", "gain_exponent"), best[1:]))


def fit_swing(tail, volts):
    tail, volts = np.asarray(tail, float), np.asarray(volts, float)
    _require(tail.shape == volts.shape and tail.size >= 8, "swing: too few points")
    _require(np.all(tail > 0) and np.all(np.isfinite(volts)), "swing: bad data")
    best = None
    for exponent in np.linspace(0.2, 1.0, 161):
        matrix = np.column_stack([np.ones_like(tail), (tail / SWING_UNIT) ** exponent])
        solution, *_ = np.linalg.lstsq(matrix, volts, rcond=None)
        if solution[1] <= 0:
            continue
        error = matrix @ solution - volts
        cost = float(error @ error)
        if best is None or cost < best[0]:
            best = (cost, solution[0], solution[1], exponent)
    _require(best is not None, "swing: no law with a rising swing fits")
    return dict(zip(("v_load_threshold", "swing_term", "swing_exponent"), best[1:]))


def fit_delay(tails, swings, frequencies):
    """Node capacitance, its rise with swing and the delay offset from ring frequencies at three or more controls."""
    tails, swings, frequencies = (np.asarray(a, float) for a in (tails, swings, frequencies))
    _require(tails.size >= 3 and tails.shape == swings.shape == frequencies.shape, "delay: three ring runs are needed")
    _require(np.all(frequencies > 0) and np.all(tails > 0) and np.all(swings > 0), "delay: bad ring data")
    delay = 1 / (2 * STAGES * frequencies)
    matrix = np.column_stack([swings / tails, swings ** 2 / tails, np.ones_like(tails)])
    _require(np.linalg.matrix_rank(matrix, tol=1e-9 * np.abs(matrix).max()) == 3, "delay: the ring runs do not tell the three terms apart")
    solution, *_ = np.linalg.lstsq(matrix, delay, rcond=None)
    return {"c_node": float(solution[0]), "c_swing": float(solution[1]), "t_offset": float(solution[2])}


def sensitivity(low, high, step, relative):
    """Mean slope between two sweeps of the same controls, of the logarithm where relative."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    _require(low.shape == high.shape and low.size > 0, "sensitivity: sweeps differ in length")
    _require(step != 0, "sensitivity: the two sweeps are at the same condition")
    if relative:
        _require(np.all(low > 0) and np.all(high > 0), "sensitivity: current must be positive")
        return float(np.mean(np.log(high / low)) / step)
    return float(np.mean(high - low) / step)


def law_error(vctrl, tail, p):
    """Largest relative error of the tail-current law against the block sweep."""
    return float(np.max(np.abs(tail_current(vctrl, p) / np.asarray(tail, float) - 1)))
