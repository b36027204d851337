from collections.abc import Mapping

import numpy as np

MIN_REFERENCE_PERIODS = 4


def _vector(name, values, least=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype.kind not in "iuf" or array.ndim != 1:
        raise ValueError(f"{name} is not a numeric vector")
    if array.size < least:
        raise ValueError(f"{name} holds {array.size} values where {least} or more are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array.astype(float)


def _increasing(name, values, least=1):
    array = _vector(name, values, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _number(name, value, positive=False):
    array = None if value is None else np.asarray(value)
    if array is None or array.dtype.kind not in "iuf" or array.ndim != 0 or not np.isfinite(array):
        raise ValueError(f"{name} is not a finite number")
    if positive and array <= 0:
        raise ValueError(f"{name} must be positive")
    return float(array)


def _count(name, value, least=1):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}")
    return int(value)


def _sense(name, value):
    if not isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be True or False")
    return bool(value)


def _consecutive(edges, period):
    # an edge lost or doubled by a glitch shows as an interval far from the period
    ratio = np.diff(edges) / period
    if np.any(ratio < 0.5) or np.any(ratio > 1.5):
        raise ValueError("the edges are not consecutive cycles of one clock")


def _waveform(time, signal, level):
    time = _increasing("time", time, least=2)
    signal = _vector("signal", signal, least=2)
    if signal.size != time.size:
        raise ValueError(f"signal has {signal.size} samples and time {time.size}")
    return time, signal, _number("level", level)


def crossings(time, signal, level, rising=True):
    """Times at which `signal` crosses `level`, interpolated linearly between samples.

    A sample exactly at `level` counts as above it, so a waveform touching the
    level from below gives one rising crossing at that sample."""
    time, signal, level = _waveform(time, signal, level)
    rising = _sense("rising", rising)

    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise ValueError(f"the signal never crosses {level:g} {'rising' if rising else 'falling'}")

    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transitions(time, signal, level):
    """Crossings of `level` in either direction, in time order, counted as in crossings."""
    time, signal, level = _waveform(time, signal, level)

    above = signal >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise ValueError(f"the signal never crosses {level:g}")

    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def differential_crossings(time, p, n, rising=True):
    """Zero crossings of p - n, rising when p goes above n."""
    p = _vector("p", p, least=2)
    n = _vector("n", n, least=2)
    if p.size != n.size:
        raise ValueError(f"p has {p.size} samples and n {n.size}")
    return crossings(time, p - n, 0.0, rising)


def frequency(edges):
    """Mean frequency of consecutive edges, the inverse slope of a least-squares line through them."""
    edges = _increasing("edges", edges, least=3)
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    _consecutive(edges, period)
    return 1.0 / period


def following(edges, later):
    """Time from each edge to the first edge of `later` strictly after it.

    Edges that no edge of `later` follows, which can only be the last ones,
    are left out, so index k of the result is edge k."""
    edges = _increasing("edges", edges)
    later = _increasing("later", later)

    index = np.searchsorted(later, edges, side="right")
    keep = index < later.size
    if not np.any(keep):
        raise ValueError("no edge of later follows any edge")
    return later[index[keep]] - edges[keep]


def preceding(edges, earlier):
    """Time to each edge from the last edge of `earlier` strictly before it.

    Edges that no edge of `earlier` precedes, which can only be the first
    ones, are left out, so the result belongs to the last edges."""
    edges = _increasing("edges", edges)
    earlier = _increasing("earlier", earlier)

    index = np.searchsorted(earlier, edges, side="left") - 1
    keep = index >= 0
    if not np.any(keep):
        raise ValueError("no edge of earlier precedes any edge")
    return edges[keep] - earlier[index[keep]]


def duty_cycle(rising, falling):
    """High share of each cycle, from one rising edge to the next.

    Every cycle must hold exactly one falling edge, so a missed or doubled
    edge is refused. Falling edges outside the rising record are ignored."""
    rising = _increasing("rising", rising, least=2)
    falling = _increasing("falling", falling)

    first = np.searchsorted(falling, rising[:-1], side="right")
    after = np.searchsorted(falling, rising[1:], side="left")
    if np.any(after - first != 1):
        raise ValueError("a cycle does not hold exactly one falling edge")
    return (falling[first] - rising[:-1]) / np.diff(rising)


def ideal_grid_error(edges, period, t0=None):
    """Error t_k - (t0 + k * period) of consecutive edges against an ideal grid.

    Without `t0` the grid is placed by least squares, so the errors average zero."""
    edges = _increasing("edges", edges, least=1 if t0 is not None else 2)
    period = _number("period", period, positive=True)
    _consecutive(edges, period)

    grid = np.arange(edges.size) * period
    start = np.mean(edges - grid) if t0 is None else _number("t0", t0)
    return edges - (start + grid)


def phase_error(edges, reference_edges):
    """Feedback edge minus reference edge, in seconds, for each reference edge.

    Each reference edge is paired with the feedback edge nearest to it in
    time, so a negative error is an early feedback edge (ring phase ahead) and
    exchanging the two inputs gives the same errors with the opposite sign.
    The pairing assumes both run at the reference rate, and an error beyond
    half a feedback period reads as one of the other sign.  Reference edges
    before the feedback record starts pair with its first edge and read as
    late.  Those later than half a feedback period after its last edge are
    left out, so index k of the result is reference edge k."""
    edges = _increasing("edges", edges, least=2)
    reference = _increasing("reference_edges", reference_edges)

    reach = edges[-1] + 0.5 * np.median(np.diff(edges))
    reference = reference[reference <= reach]
    if reference.size == 0:
        raise ValueError("no reference edge falls within the feedback record")

    after = np.clip(np.searchsorted(edges, reference), 1, edges.size - 1)
    before = after - 1
    nearest = np.where(reference - edges[before] <= edges[after] - reference, before, after)
    return edges[nearest] - reference


def period_errors(edges, reference_edges, n=1):
    """Relative error of n output periods against each reference cycle.

    For the cycle from reference edge k to k + 1, the span of n output periods
    starting at the first output edge at or after reference edge k, divided by
    the reference period, minus one.  With the divider output and n = 1 this
    finds slipped cycles, with the ring output and n = N a loop locked at the
    wrong multiple.  Cycles at the end of the record that the output does not
    cover are left out, so index k is the cycle starting at reference edge k,
    as in phase_error."""
    n = _count("n", n)
    edges = _increasing("edges", edges, least=n + 1)
    reference = _increasing("reference_edges", reference_edges, least=2)

    first = np.searchsorted(edges, reference[:-1])
    first = first[first + n < edges.size]
    if first.size == 0:
        raise ValueError(f"the output record holds no {n} periods after a reference edge")

    span = edges[first + n] - edges[first]
    return span / np.diff(reference)[:first.size] - 1.0


def lock_state(phase_errors, window, consecutive=32, period_errors=None, count_tolerance=0.01):
    """Index of the reference cycle from which the loop holds lock to the end of the record, or None.

    A cycle is inside when its phase error is within plus or minus `window`
    and, if period errors are given, its relative period error is within
    `count_tolerance`.  The loop reaches and holds lock if the last run of
    cycles inside reaches the end of the record and is at least `consecutive`
    long; the index returned is the first cycle of that run.  The default
    tolerance of 1% is under a fifth of a miscount by one ring cycle at
    N = 18 (5.6%).  The two error vectors must both start at reference edge 0
    and be cut to the cycles they share."""
    errors = _vector("phase_errors", phase_errors)
    window = _number("window", window, positive=True)
    consecutive = _count("consecutive", consecutive)

    inside = np.abs(errors) < window
    if period_errors is not None:
        periods = _vector("period_errors", period_errors)
        if periods.size != errors.size:
            raise ValueError(f"period_errors has {periods.size} cycles and phase_errors {errors.size}")
        tolerance = _number("count_tolerance", count_tolerance, positive=True)
        inside &= np.abs(periods) <= tolerance

    outside = np.flatnonzero(~inside)
    start = outside[-1] + 1 if outside.size else 0
    return int(start) if errors.size - start >= consecutive else None


def spur_dbc(edges, f_ref, f_out=None):
    """Reference spur of a clock from its edge times, in dBc.

    The output phase is phi_k = 2*pi*f_out*(t_k - t0 - k*T), with the grid
    fitted by least squares.  A tone of peak phase deviation phi_p at f_ref
    puts each of its two sidebands at phi_p / 2 of the carrier when phi_p is
    small, so the spur is 20*log10(phi_p / 2).  phi_p comes from a
    least-squares sine fit at f_ref.  `f_out` scales time to phase and
    defaults to the fitted frequency, and a value more than 1% away from it
    is refused."""
    edges = _increasing("edges", edges, least=3)
    f_ref = _number("f_ref", f_ref, positive=True)
    fitted = frequency(edges)
    f_out = fitted if f_out is None else _number("f_out", f_out, positive=True)
    if abs(fitted / f_out - 1.0) > 0.01:
        raise ValueError(f"the edges run at {fitted:.6g} Hz, not at f_out = {f_out:.6g} Hz")
    if f_out < 4.0 * f_ref:
        raise ValueError("fewer than four output edges a reference period cannot resolve the spur")
    periods = (edges[-1] - edges[0]) * f_ref
    if periods < MIN_REFERENCE_PERIODS:
        raise ValueError(f"the record spans {periods:.2f} reference periods, {MIN_REFERENCE_PERIODS} are needed")

    # The grid is fitted together with every harmonic of f_ref below half the
    # output rate, because the harmonics of a sawtooth residual leak through a
    # fitted slope into the fundamental.
    time = edges - edges[0]
    columns = [np.ones(edges.size), np.arange(edges.size)]
    for harmonic in range(1, int(0.45 * f_out / f_ref) + 1):
        angle = 2.0 * np.pi * harmonic * f_ref * time
        columns += [np.cos(angle), np.sin(angle)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), time, rcond=None)[0]

    deviation = 2.0 * np.pi * f_out * np.hypot(coefficients[2], coefficients[3])
    return 20.0 * np.log10(deviation / 2.0)


def power(time, current, vdd, t_from, t_to):
    """Average power delivered by a supply source over [t_from, t_to].

    ngspice gives a source's current as flowing into its positive node, so a
    supply that delivers power has a negative current.  A window over which
    the source absorbs power is refused as a wrong vector or sign."""
    time = _increasing("time", time, least=2)
    current = _vector("current", current, least=2)
    if current.size != time.size:
        raise ValueError(f"current has {current.size} samples and time {time.size}")
    vdd = _number("vdd", vdd, positive=True)
    t_from = _number("t_from", t_from)
    t_to = _number("t_to", t_to)
    if not time[0] <= t_from < t_to <= time[-1]:
        raise ValueError(f"the window {t_from:g} to {t_to:g} s is not inside the record")

    inside = (time > t_from) & (time < t_to)
    grid = np.concatenate([[t_from], time[inside], [t_to]])
    delivered = -np.trapezoid(np.interp(grid, time, current), grid) / (t_to - t_from)
    if delivered <= 0:
        raise ValueError("the source absorbs power over the window, check the current vector and its sign")
    return vdd * delivered


def worst(values, sense):
    """Worst of several values, the largest for sense "max" and the smallest for "min".

    A mapping (corner name to value) gives the pair (name, value)."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    pick = np.argmax if sense == "max" else np.argmin

    if isinstance(values, Mapping):
        names = list(values)
        numbers = _vector("values", [values[name] for name in names])
        index = int(pick(numbers))
        return names[index], float(numbers[index])

    numbers = _vector("values", values)
    return float(numbers[pick(numbers)])
