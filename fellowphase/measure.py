"""Measurements on waveforms written by ngspice wrdata.

Times are in seconds on the simulator's variable step. Input that cannot be
measured raises ValueError rather than giving a zero or NaN.
"""
import numpy as np
from scipy import signal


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
    """Error t_fb - t_ref of each reference edge against the feedback edge of the same count.

    Positive when feedback lags. Edges more than half a reference period
    outside the other record are left out, and the rest are paired in order.
    The feedback must run at the reference rate: a different number of edges
    in the overlap, a feedback interval more than a quarter of a reference
    period from the reference period, or an error of half a period or more
    (a cycle slip) raises. Returns the paired reference edge times and their
    errors in seconds.
    """
    ref_edges = _edges("ref_edges", ref_edges)
    fb_edges = _edges("fb_edges", fb_edges)
    period = float(np.median(np.diff(ref_edges)))
    reach = 0.5 * period

    paired = ref_edges[(ref_edges >= fb_edges[0] - reach) & (ref_edges <= fb_edges[-1] + reach)]
    partners = fb_edges[(fb_edges >= ref_edges[0] - reach) & (fb_edges <= ref_edges[-1] + reach)]
    if paired.size == 0 or partners.size == 0:
        raise ValueError("no reference edge lies within the feedback record")
    if partners.size != paired.size:
        raise ValueError(f"{partners.size} feedback edges against {paired.size} reference edges "
                         "in the overlap, the rates differ")
    intervals = np.diff(partners)
    if np.any(np.abs(intervals - period) >= 0.25 * period):
        raise ValueError(f"feedback intervals from {intervals.min():g} to {intervals.max():g} s "
                         f"against a reference period of {period:g} s, the rates differ")

    errors = partners - paired
    if np.any(np.abs(errors) >= reach):
        raise ValueError(f"phase error reaches {worst_abs(errors):g} s, half a period or more, "
                         "the feedback has slipped a cycle")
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
    """Worst I-to-Q spacing error from 90 degrees, with Q a quarter period ahead of I.

    Each I edge is paired with the Q edge of the same polarity nearest a
    quarter period before it. A positive error means Q leads by more than 90
    degrees, and a swapped pair (Q lagging) reads about 180 degrees off. Every
    interval of either clock must lie within 2 % of period.
    """
    i_edges = _edges("i_edges", i_edges)
    q_edges = _edges("q_edges", q_edges)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    for name, edges in (("i_edges", i_edges), ("q_edges", q_edges)):
        intervals = np.diff(edges)
        if np.any(np.abs(intervals - period) > 0.02 * period):
            raise ValueError(f"{name} repeat every {intervals.min():g} to {intervals.max():g} s, "
                             f"not within 2 % of the period {period:g} s")

    targets = i_edges - 0.25 * period
    keep = (targets > q_edges[0] - 0.5 * period) & (targets < q_edges[-1] + 0.5 * period)
    if not np.any(keep):
        raise ValueError("no I edge lies within the Q record")
    targets, i_paired = targets[keep], i_edges[keep]
    after = np.clip(np.searchsorted(q_edges, targets), 1, q_edges.size - 1)
    earlier, later = q_edges[after - 1], q_edges[after]
    partners = np.where(targets - earlier <= later - targets, earlier, later)

    return worst_abs(360.0 * (i_paired - partners) / period - 90.0)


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


def phase_spectrum(edges, segment):
    """Frequencies (Hz) and one-sided spectrum (rad^2/Hz) of an oscillator's phase, read once a
    period at its rising crossings, and its mean frequency (Hz).

    The phase error is taken against a straight line fitted to the crossing times, so a
    constant frequency drops out. Its first difference goes through Welch's method (Hann
    window, half-overlapping segments of segment periods) and the difference's own response
    is divided out again. Without that step a 1/f^2 phase spectrum leaks through the window
    into the lowest bins. One sample a period puts every image of the phase spectrum into
    the band below half the oscillator frequency. The zero-frequency bin is left out.
    """
    edges = _edges("edges", edges)
    if isinstance(segment, bool) or not isinstance(segment, (int, np.integer)) or segment < 8:
        raise ValueError("segment must be an integer of at least 8 periods")
    if edges.size - 2 < segment:
        raise ValueError(f"{edges.size - 1} periods are too few for one segment of {segment}")

    count = np.arange(edges.size, dtype=float)
    offset = edges - edges[0]
    period, start = np.polyfit(count, offset, 1)
    if period <= 0:
        raise ValueError("the crossings do not advance")
    phase = -2 * np.pi * (offset - start - period * count) / period
    frequency, density = signal.welch(np.diff(phase), fs=1 / period, window="hann", nperseg=segment,
                                      noverlap=segment // 2, detrend="constant", scaling="density")
    frequency, density = frequency[1:], density[1:]
    return frequency, density / (2 * np.sin(np.pi * frequency * period)) ** 2, float(1 / period)


def band_mean(frequency, spectrum, low, high):
    """Mean of a spectrum over its bins from low (included) to high (excluded)."""
    frequency = _increasing("frequency", _series("frequency", frequency))
    spectrum = _series("spectrum", spectrum)
    if spectrum.size != frequency.size:
        raise ValueError(f"{frequency.size} frequencies but {spectrum.size} spectrum values")
    low, high = _scalar("low", low), _scalar("high", high)
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    inside = (frequency >= low) & (frequency < high)
    if not np.any(inside):
        raise ValueError(f"no bin lies from {low:g} to {high:g} Hz")
    return float(np.mean(spectrum[inside]))
