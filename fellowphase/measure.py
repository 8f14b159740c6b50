"""Measurements on waveforms written by ngspice wrdata.

Times are in seconds on the simulator's variable step. Input that cannot be
measured raises ValueError rather than giving a zero or NaN.
"""
import numpy as np


def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric series") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _scalar(name, value):
    if value is None or np.ndim(value) != 0 or isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be a single number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a single number") from error
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite")
    return number


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


def _waveform(time, value, value_name="value"):
    time = _increasing("time", _series("time", time, minimum=2))
    value = _series(value_name, value, minimum=2)
    if value.size != time.size:
        raise ValueError(f"time has {time.size} points but {value_name} has {value.size}")
    return time, value


def _edges(name, edges, minimum=2):
    return _increasing(name, _series(name, edges, minimum=minimum))


def _window(time, start, stop):
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not start < stop:
        raise ValueError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    return start, stop


def _inside(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def _nearest(edges, targets, reach):
    """Edges within reach of the target record, and the offset to the nearest target of each."""
    edges = edges[(edges > targets[0] - reach) & (edges < targets[-1] + reach)]
    after = np.clip(np.searchsorted(targets, edges), 1, targets.size - 1)
    later = targets[after] - edges
    earlier = targets[after - 1] - edges
    return edges, np.where(np.abs(earlier) <= np.abs(later), earlier, later)


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, interpolated linearly between samples.

    A sample at or above level counts as high. The result can be empty.
    """
    time, value = _waveform(time, value)
    level = _scalar("level", level)
    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start, stop):
    """Mean frequency in Hz over the complete periods between start and stop."""
    time, value = _waveform(time, value)
    start, stop = _window(time, start, stop)
    rises = _inside(crossings(time, value, level, "rise"), start, stop)
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings in the window, a period needs 2")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def duty_pct(time, value, level, start, stop):
    """High time over period in percent, over the complete periods between start and stop."""
    time, value = _waveform(time, value)
    start, stop = _window(time, start, stop)
    rises = _inside(crossings(time, value, level, "rise"), start, stop)
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings in the window, a period needs 2")

    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return float(100.0 * high.sum() / (rises[-1] - rises[0]))


def phase_errors(ref_edges, fb_edges):
    """Error t_fb - t_ref of each reference edge against its nearest feedback edge.

    Positive when feedback lags. Reference edges more than half a reference
    period outside the feedback record are left out, and a cycle slip shows as
    an error wrapping at half a period. Mean periods that differ by half a
    reference period or more make the pairing ambiguous and raise. Returns the
    paired reference edge times and their errors in seconds.
    """
    ref_edges = _edges("ref_edges", ref_edges)
    fb_edges = _edges("fb_edges", fb_edges)
    ref_period = (ref_edges[-1] - ref_edges[0]) / (ref_edges.size - 1)
    fb_period = (fb_edges[-1] - fb_edges[0]) / (fb_edges.size - 1)
    if abs(fb_period - ref_period) >= 0.5 * ref_period:
        raise ValueError(f"feedback period {fb_period:g} s and reference period "
                         f"{ref_period:g} s differ by half a period or more, pairing is ambiguous")

    paired, errors = _nearest(ref_edges, fb_edges, 0.5 * ref_period)
    if paired.size == 0:
        raise ValueError("no reference edge lies within the feedback record")
    return paired, errors


def settled_time(edge_times, errors, limit=50e-12, hold_cycles=40, origin=None):
    """Time from origin to the first edge after which every |error| stays within limit.

    At least hold_cycles edges, that edge included, must follow to the end of
    the record. The origin defaults to the first edge time.
    """
    edge_times = _edges("edge_times", edge_times, minimum=1)
    errors = _series("errors", errors)
    if errors.size != edge_times.size:
        raise ValueError(f"{edge_times.size} edge times but {errors.size} errors")
    limit = _scalar("limit", limit)
    if limit <= 0:
        raise ValueError("limit must be positive")
    if isinstance(hold_cycles, bool) or not isinstance(hold_cycles, (int, np.integer)) or hold_cycles < 1:
        raise ValueError("hold_cycles must be a positive integer")
    origin = edge_times[0] if origin is None else _scalar("origin", origin)

    outside = np.flatnonzero(np.abs(errors) > limit)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first == edge_times.size:
        raise ValueError("the last error is outside the limit, the record never settles")
    if edge_times.size - first < hold_cycles:
        raise ValueError(f"settled for {edge_times.size - first} edges, fewer than {hold_cycles}")
    if edge_times[first] < origin:
        raise ValueError("the record is settled before the origin")
    return float(edge_times[first] - origin)


def average_power_mw(time, supply_current, vdd, start, stop):
    """Average of vdd * (-supply_current) in mW between start and stop.

    ngspice reports a source's current flowing into its positive node, so a
    supply that delivers power shows a negative current and gives a positive
    result here. The trapezoid rule follows the variable time step, and the
    window ends are interpolated.
    """
    time, current = _waveform(time, supply_current, "supply_current")
    vdd = _scalar("vdd", vdd)
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    start, stop = _window(time, start, stop)

    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(points, time, current)
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(1e3 * vdd * (-charge) / (stop - start))


def spacing_error_deg(i_edges, q_edges, period):
    """Worst I-to-Q spacing error from 90 degrees, sign kept.

    Each I edge is paired with its nearest Q edge of the same polarity, and the
    spacing is the magnitude of their separation in degrees of period, so a
    positive error means wider than quadrature whichever clock leads.
    """
    i_edges = _edges("i_edges", i_edges)
    q_edges = _edges("q_edges", q_edges)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    for name, edges in (("i_edges", i_edges), ("q_edges", q_edges)):
        mean = (edges[-1] - edges[0]) / (edges.size - 1)
        if abs(mean - period) > 0.25 * period:
            raise ValueError(f"{name} repeat every {mean:g} s, not the period {period:g} s")

    paired, offsets = _nearest(i_edges, q_edges, 0.5 * period)
    if paired.size == 0:
        raise ValueError("no I edge lies within the Q record")
    if np.any(offsets > 0) and np.any(offsets < 0):
        raise ValueError("Q leads I on some edges and lags on others")

    return worst_abs(360.0 * np.abs(offsets) / period - 90.0)


def worst_abs(values):
    """The value of largest magnitude, sign kept; the first one wins a tie."""
    values = _series("values", values)
    return float(values[np.argmax(np.abs(values))])


def worst_max(values):
    """The largest value."""
    return float(np.max(_series("values", values)))


def worst_min(values):
    """The smallest value."""
    return float(np.min(_series("values", values)))
