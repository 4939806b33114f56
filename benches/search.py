import math
from dataclasses import dataclass


class SearchError(RuntimeError):
    """The search could not place f within tolerance of the target."""

    def __init__(self, message, history=()):
        super().__init__(message)
        self.history = list(history)


@dataclass
class SearchResult:
    x: float            # last point evaluated (V for a control voltage)
    f: float            # f measured at x (Hz for a tuning curve)
    history: list       # (x, f) pairs, known ends first, then in evaluation order
    evaluations: int    # calls made to evaluate
    converged: bool     # f within tolerance of the target


def search_control(evaluate, target, lo, hi, runs=4, tolerance=0.005,
                   f_lo=None, f_hi=None, guess=None, strict=True):
    """Find x in [lo, hi] with evaluate(x) within tolerance of target.

    The function f = evaluate(x) must increase with x, as a VCO tuning curve
    does. The method is regula falsi with the Illinois modification, which
    keeps the root bracketed throughout.

    runs is the budget of calls to evaluate, and end evaluations count
    against it. Ends already simulated can be passed as f_lo and f_hi, which
    then cost nothing. guess, when given, must lie strictly inside the
    bracket and is evaluated first. tolerance is relative to target.

    The search stops at the first point within tolerance. When the budget
    runs out first, SearchError is raised (strict) or a result flagged
    converged=False is returned, holding the last point evaluated.
    SearchError is always raised when target lies outside f(lo)..f(hi).
    """
    if not lo < hi:
        raise ValueError(f"bracket must have lo < hi, got {lo!r}, {hi!r}")
    if not (tolerance > 0 and math.isfinite(target)):
        raise ValueError("tolerance must be positive and target finite")
    if guess is not None and not lo < guess < hi:
        raise ValueError(f"guess {guess!r} is not inside ({lo!r}, {hi!r})")
    missing = (f_lo is None) + (f_hi is None)
    if runs < missing:
        raise ValueError(f"runs={runs} cannot cover the {missing} end evaluations")

    history = []
    evaluations = 0
    band = tolerance * abs(target)

    def measure(x):
        nonlocal evaluations
        evaluations += 1
        f = float(evaluate(x))
        history.append((x, f))
        if not math.isfinite(f):
            raise SearchError(f"evaluation at x={x:.6g} returned {f}", history)
        return f

    def result(x, f, converged):
        return SearchResult(x, f, list(history), evaluations, converged)

    # BRACKET ENDS
    if f_lo is None:
        f_lo = measure(lo)
    else:
        history.append((lo, float(f_lo)))
    if f_hi is None:
        f_hi = measure(hi)
    else:
        history.append((hi, float(f_hi)))
    if not f_lo < f_hi:
        raise SearchError(f"f does not increase over the bracket: f({lo:.6g})={f_lo:.6g}, "
                          f"f({hi:.6g})={f_hi:.6g}", history)

    ends = sorted(((abs(f_lo - target), lo, f_lo), (abs(f_hi - target), hi, f_hi)))
    if ends[0][0] <= band:
        return result(ends[0][1], ends[0][2], True)
    if not f_lo < target < f_hi:
        raise SearchError(f"target {target:.6g} is outside f(lo)..f(hi) = {f_lo:.6g}..{f_hi:.6g}", history)

    # ILLINOIS REGULA FALSI
    low, g_low = lo, f_lo - target
    high, g_high = hi, f_hi - target
    kept = 0                       # -1 when low was kept last step, +1 for high
    x, f = None, None
    while evaluations < runs:
        if guess is not None:
            x, guess = guess, None
        else:
            x = low - g_low * (high - low) / (g_high - g_low)
            if not low < x < high:
                x = 0.5 * (low + high)

        f = measure(x)
        error = f - target
        if abs(error) <= band:
            return result(x, f, True)

        # The retained end's residual is halved when the same end survives
        # twice, to stop regula falsi creeping along a curved tuning law.
        if error < 0:
            low, g_low = x, error
            if kept == 1:
                g_high *= 0.5
            kept = 1
        else:
            high, g_high = x, error
            if kept == -1:
                g_low *= 0.5
            kept = -1

    message = f"no point within {100 * tolerance:g}% of {target:.6g} after {evaluations} runs"
    if x is not None:
        message += f", last f({x:.6g}) = {f:.6g} ({100 * (f / target - 1):+.2f}%)"
    message += f", bracket [{low:.6g}, {high:.6g}]"
    if strict:
        raise SearchError(message, history)
    if x is None:
        x, f = ends[0][1], ends[0][2]
    return result(x, f, False)
