"""Transient figures"""

import math

import numpy as np


def crossing_times(t, v, level, rising=True):
    """Times of every crossing of ``level``, interpolated between samples.

    A rising crossing goes from below the level to at or above it, a falling
    one the other way. With ``rising`` None, both are returned in order.
    """
    t, v = _waveform(t, v)
    up = (v[:-1] < level) & (v[1:] >= level)
    down = (v[:-1] > level) & (v[1:] <= level)
    if rising is None:
        index = np.flatnonzero(up | down)
    else:
        index = np.flatnonzero(up if rising else down)
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def edge_time(t, v, level, rising=True, after=None):
    """Time of the first crossing of ``level`` at or after ``after``."""
    times = crossing_times(t, v, level, rising)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:.4g} after {after if after is not None else t[0]:.6g} s")
    return float(times[0])


def times_before_edges(t, clock, level, lead, after):
    """Times ``lead`` before every edge of ``clock``, both directions, that fall after ``after``."""
    edges = np.sort(crossing_times(t, clock, level, rising=None))
    times = edges - lead
    return times[times > after]


def toggles_per_period(t, clock, signal, level, after, rising=True):
    """Crossings of ``signal`` between each pair of ``clock`` edges of one direction after ``after``."""
    edges = crossing_times(t, clock, level, rising=rising)
    edges = edges[edges >= after]
    if edges.size < 2:
        direction = "rising" if rising else "falling"
        raise ValueError(f"fewer than two {direction} clock edges after {after:.6g} s")
    toggles = crossing_times(t, signal, level, rising=None)
    return np.histogram(toggles, bins=edges)[0]


def clock_to_output_delays(t, clock, output, level):
    """Delay of every crossing of ``output`` from the last rising ``clock`` edge before it.

    Crossings before the first rising clock edge are left out, because their
    edge lies outside the data.
    """
    edges = crossing_times(t, clock, level, rising=True)
    if edges.size == 0:
        raise ValueError(f"no rising clock edge through {level:.4g}")
    changes = crossing_times(t, output, level, rising=None)
    changes = changes[changes > edges[0]]
    launch = edges[np.searchsorted(edges, changes, side="right") - 1]
    return changes - launch


def charge_per_cycle(t, current, edges):
    """Charge of ``current`` over each interval between neighbouring ``edges``."""
    t, current = _waveform(t, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be two or more increasing times")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError(f"edges {edges[0]:.6g} to {edges[-1]:.6g} s not inside the data ({t[0]:.6g} to {t[-1]:.6g} s)")

    # integrate, then read the integral at each edge
    total = np.r_[0.0, np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)]
    return np.diff(np.interp(edges, t, total))


def settling_time(t, v, t_start, t_stop, tolerance=5e-4):
    """Time from t_start until v stays within tolerance of its final value.

    The final value is v at t_stop and the step is measured from v at
    t_start. The band is tolerance times the step, and the result ends at
    the last entry into the band before t_stop.
    """
    t, v = _waveform(t, v)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s not inside the data ({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance {tolerance} must lie between 0 and 1")

    # cut the window
    inside = (t > t_start) & (t < t_stop)
    times = np.r_[t_start, t[inside], t_stop]
    values = np.r_[np.interp(t_start, t, v), v[inside], np.interp(t_stop, t, v)]
    final = values[-1]
    step = final - values[0]
    if step == 0:
        raise ValueError("step is zero")
    band = tolerance * abs(step)

    # find the last sample outside the band
    outside = np.flatnonzero(np.abs(values - final) > band)
    last = outside[-1]

    # interpolate the entry into the band
    edge = final + math.copysign(band, values[last] - final)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - t_start)


def time_to_band(t, v, target, band, t_start):
    """Time from t_start until v stays within band of target to the end of the data.

    Returns 0 when v is already inside at t_start and never leaves. Raises
    ValueError when v ends outside the band, because it never settled.
    """
    t, v = _waveform(t, v)
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start:.6g} s not inside the data ({t[0]:.6g} to {t[-1]:.6g} s)")
    if not band > 0:
        raise ValueError(f"band {band} must be positive")

    # cut the record at the start
    inside = t > t_start
    times = np.r_[t_start, t[inside]]
    error = np.abs(np.r_[np.interp(t_start, t, v), v[inside]] - target)
    if error[-1] > band:
        raise ValueError(f"still {error[-1]:.4g} from {target:.4g} at the end of the data, outside {band:.4g}")

    # find the last sample outside the band
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_start)


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds values that are not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v
