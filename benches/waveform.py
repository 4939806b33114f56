from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A record or data file that cannot give the requested figure."""


# FILE INPUT

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file holding the vectors in names, in order.

    By default every vector has its own time column, as ngspice writes it.
    Pass single_scale=True for a file written under set wr_singlescale. A
    header line written under set wr_vecnames is skipped. Returns
    (time, {name: values}), with time in seconds.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if rows and not any(_is_number(token) for token in rows[0][1]):
        header_number, header = rows.pop(0)
    else:
        header_number, header = None, None
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    columns = len(names) + 1 if single_scale else 2 * len(names)
    if header is not None and len(header) != columns:
        raise MeasureError(f"{path}:{header_number}: header has {len(header)} names for {columns} columns")

    # values
    data = np.empty((len(rows), columns))
    for row, (number, tokens) in enumerate(rows):
        if len(tokens) != columns:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            data[row] = [float(token) for token in tokens]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not np.all(np.isfinite(data[row])):
            raise MeasureError(f"{path}:{number}: non-finite value")

    time = data[:, 0].copy()
    if not single_scale:
        values = data[:, 1::2]
        if not np.allclose(data[:, 0::2], time[:, None], rtol=1e-12, atol=0.0):
            raise MeasureError(f"{path}: vectors are written on different time scales")
    else:
        values = data[:, 1:]
    steps = np.diff(time)
    if np.any(steps < 0):
        bad = rows[int(np.argmax(steps < 0)) + 1][0]
        raise MeasureError(f"{path}:{bad}: time does not increase")

    # ngspice writes the stop time twice at the end of a transient. A repeated time keeps its last sample.
    kept = np.append(steps > 0, True)
    return time[kept], {name: values[kept, column].copy() for column, name in enumerate(names)}


# EDGES AND PERIODS

def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time {time.shape} and value {value.shape} do not match")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    return time, value


def crossings(time, value, level, edge):
    """Times (s) where value crosses level on the given edge ("rise" or "fall").

    A sample exactly at level counts as high, so rising and falling
    crossings always alternate. Times are linearly interpolated.
    """
    time, value = _series(time, value)
    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    before, after = value[index], value[index + 1]
    start, stop = time[index], time[index + 1]
    return start + (level - before) * (stop - start) / (after - before)


def _last_rises(time, value, level, cycles):
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles!r}")
    cycles = int(cycles)
    rises = crossings(time, value, level, "rise")
    if len(rises) < cycles + 1:
        raise MeasureError(f"{len(rises)} rising crossings of {level:g}, need {cycles + 1}")
    return rises[-cycles - 1:]


# MEASUREMENTS

def frequency(time, value, level, cycles):
    """Mean frequency (Hz) over the last cycles whole periods."""
    rises = _last_rises(time, value, level, cycles)
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def duty(time, value, level, cycles):
    """High time over the last cycles whole periods, in percent of the span."""
    rises = _last_rises(time, value, level, cycles)
    falls = crossings(time, value, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise MeasureError(f"{len(falls)} falling crossings in {len(rises) - 1} periods")
    return float(100.0 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def swing(time, value, cycles, level):
    """Least peak-to-peak value over each of the last cycles periods.

    Periods run between rising crossings of level. The result is in the
    unit of value (V for a node voltage).
    """
    time, value = _series(time, value)
    rises = _last_rises(time, value, level, cycles)
    spans = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = value[(time >= start) & (time <= stop)]
        spans.append(np.ptp(inside))
    return float(min(spans))


def _integrate(time, value, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def mean_over_periods(time, signal, clock, level, cycles):
    """Mean of signal over the last cycles whole periods of clock.

    Periods run between rising crossings of level on clock, and both
    records share the same time array. The mean is a trapezoidal integral
    divided by the span, and keeps the sign of the record. Note that an
    ngspice source current such as i(vdd) is negative while the source
    delivers power, so the caller negates it to print a positive supply
    current (A for a current record).
    """
    time, signal = _series(time, signal)
    time, clock = _series(time, clock)
    rises = _last_rises(time, clock, level, cycles)
    return _integrate(time, signal, rises[0], rises[-1]) / (rises[-1] - rises[0])


def settle_time(time, value, level, count=10, tolerance=0.02):
    """Start-up time (s) of an oscillator record.

    Periods run between successive rising crossings of level, and the final
    period is the last whole one in the record. The result is the time at
    the end of the first run of count consecutive periods that each lie
    within tolerance (relative) of the final period.
    """
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, not {count!r}")
    count = int(count)
    rises = crossings(time, value, level, "rise")
    if len(rises) < count + 1:
        raise MeasureError(f"{len(rises)} rising crossings of {level:g}, need {count + 1}")

    periods = np.diff(rises)
    close = np.abs(periods - periods[-1]) <= tolerance * periods[-1]
    run = 0
    for index, within in enumerate(close):
        run = run + 1 if within else 0
        if run == count:
            return float(rises[index + 1])
    raise MeasureError(f"no {count} consecutive periods within {100 * tolerance:g}% of the final "
                       f"period ({periods[-1]:.4g} s)")


def running_since(time, value, count=10, tolerance=0.02, longest=None):
    """Time (s) from which a differential oscillator record runs steadily.

    Edges are the rising crossings of zero. The result is the first edge of the first run of count
    consecutive periods that each lie within tolerance (relative) of the final period, the last whole one
    in the record. A final period longer than longest (s) is no oscillation.
    """
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, not {count!r}")
    count = int(count)
    rises = crossings(time, value, 0.0, "rise")
    if len(rises) < count + 1:
        raise MeasureError(f"{len(rises)} rising crossings of zero, need {count + 1}")

    periods = np.diff(rises)
    if longest is not None and periods[-1] > longest:
        raise MeasureError(f"final period {periods[-1]:.4g} s is longer than {longest:.4g} s")
    close = np.abs(periods - periods[-1]) <= tolerance * periods[-1]
    run = 0
    for index, within in enumerate(close):
        run = run + 1 if within else 0
        if run == count:
            return float(rises[index + 1 - count])
    raise MeasureError(f"no {count} consecutive periods within {100 * tolerance:g}% of the final "
                       f"period ({periods[-1]:.4g} s)")


def pulses_after(time, value, level, start):
    """Number of rising crossings of level after start (s)."""
    return int(np.count_nonzero(crossings(time, value, level, "rise") > start))

# STEP RESPONSE

def step_time(time, value, least=0.01):
    """Start time (s) and size of a step in a record that is flat before it, such as a supply.

    The step starts at the first sample that leaves the first one by more than 1% of the final change.
    A change smaller than least (in the unit of value) is no step.
    """
    time, value = _series(time, value)
    change = value[-1] - value[0]
    if abs(change) < least:
        raise MeasureError(f"no step: the record ends {change:.3g} from where it starts")
    moved = np.flatnonzero(np.abs(value - value[0]) > 0.01 * abs(change))
    return float(time[moved[0] - 1] if moved[0] else time[0]), float(change)


def _edge_fit(edges, rising):
    """Least-squares line through alternating edges: a common half period and one offset for each edge sense."""
    count = np.arange(len(edges), dtype=float)
    sense = np.where(rising, 0.5, -0.5)
    design = np.column_stack([np.ones_like(count), count, sense])
    solution, *_ = np.linalg.lstsq(design, edges, rcond=None)
    return solution


def step_response(time, value, start, span, periods=2, before=5):
    """Frequency deviation and edge displacement of an oscillator after a disturbance at start.

    value is a differential record, such as ph3p - ph3n, and its crossings of zero in both senses are
    the edges. The reference is a line through the edges of the last before periods ahead of start,
    with one half period for both senses and its own offset for each, so a duty away from 50% moves
    neither figure. Frequencies are read over windows of periods whole periods that start at each edge
    from start on and end by start + span. The displacement is each edge's time less the time that the
    reference puts it at, in s, positive for a late edge. Returns a dict with f_before (Hz), the
    deviation of largest abs value as peak (a fraction, signed) and peak_at (s, the window's middle),
    the displacement of largest abs value as shift (s, signed) and shift_at (s), and spread_before,
    the largest abs deviation of the windows that end by start (a fraction).
    """
    time, value = _series(time, value)
    if int(periods) != periods or periods < 1 or int(before) != before or before < periods:
        raise ValueError(f"periods {periods!r} and before {before!r} must be whole numbers, before >= periods >= 1")
    periods, before = int(periods), int(before)
    rises, falls = crossings(time, value, 0.0, "rise"), crossings(time, value, 0.0, "fall")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(edges)
    edges, rising = edges[order], rising[order]

    # reference before the step
    ahead = np.flatnonzero(edges < start)
    if len(ahead) < 2 * before + 1:
        raise MeasureError(f"{len(ahead)} edges before the step at {start:.4g} s, need {2 * before + 1}")
    first = ahead[-1] - 2 * before
    offset, half, skew = _edge_fit(edges[first:ahead[-1] + 1] - edges[first], rising[first:ahead[-1] + 1])
    if half <= 0:
        raise MeasureError("edges before the step do not advance")
    f_before = 1 / (2 * half)

    # windows of whole periods
    stop = start + span
    if edges[-1] < stop:
        raise MeasureError(f"edges end at {edges[-1]:.4g} s, before the end of the span at {stop:.4g} s")
    low, high = edges[:-2 * periods], edges[2 * periods:]
    deviation = periods / (high - low) / f_before - 1
    after = (low >= start) & (high <= stop)
    settled = (low >= edges[first]) & (high <= start)
    if not after.any():
        raise MeasureError(f"no window of {periods} periods between {start:.4g} and {stop:.4g} s")
    worst = np.flatnonzero(after)[np.argmax(np.abs(deviation[after]))]

    # displacement against the reference
    index = np.arange(len(edges))
    reference = edges[first] + offset + (index - first) * half + np.where(rising, 0.5, -0.5) * skew
    shift = edges - reference
    inside = (edges >= start) & (edges <= stop)
    late = np.flatnonzero(inside)[np.argmax(np.abs(shift[inside]))]
    return {
        "f_before": float(f_before),
        "peak": float(deviation[worst]),
        "peak_at": float((low[worst] + high[worst]) / 2),
        "shift": float(shift[late]),
        "shift_at": float(edges[late]),
        "spread_before": float(np.max(np.abs(deviation[settled]))),
    }
