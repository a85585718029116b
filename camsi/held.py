# ==============================================================================
# held.py    Held-sample means of a track-and-hold output
# ==============================================================================

import numpy as np


def hold_ends(first_end, period, count):
    """Return the end times of `count` hold phases spaced by `period`."""
    if count < 1:
        raise ValueError(f"hold count must be at least 1, got {count}")
    if not period > 0:
        raise ValueError(f"hold period must be positive, got {period}")
    return first_end + period * np.arange(count)


def window_means(time, signal, ends, window):
    """Return the mean of `signal` over [end - window, end] for every end time.

    The record is integrated with the trapezoidal rule on its own grid, and the
    window edges are interpolated linearly between grid points.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    ends = np.atleast_1d(np.asarray(ends, dtype=float))

    # record checks
    if time.ndim != 1 or signal.shape != time.shape:
        raise ValueError(f"time {time.shape} and signal {signal.shape} must be matching 1-D arrays")
    if time.size < 2:
        raise ValueError(f"record holds {time.size} point(s), at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    if ends.size == 0:
        raise ValueError("no hold end times given")

    means = np.empty(ends.size)
    for number, end in enumerate(ends):
        start = end - window
        if start < time[0] or end > time[-1]:
            raise ValueError(
                f"window [{start:.6g}, {end:.6g}] s lies outside the record "
                f"[{time[0]:.6g}, {time[-1]:.6g}] s"
            )

        inside = (time > start) & (time < end)
        points = np.concatenate(([start], time[inside], [end]))
        values = np.concatenate(
            ([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)])
        )
        area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
        means[number] = area / window
    return means


def errors_pct(held, reference, scale):
    """Return 100 * (held - reference) / scale, elementwise."""
    scale = np.asarray(scale, dtype=float)
    if np.any(scale == 0):
        raise ValueError("scale must not be zero")
    return 100.0 * (np.asarray(held, dtype=float) - reference) / scale


def crossings(time, signal, threshold):
    """Return (time, rising) of every crossing of `threshold`, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape or time.size < 2:
        raise ValueError(f"time {time.shape} and signal {signal.shape} must be matching 1-D arrays of 2 points or more")

    above = signal > threshold
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        edges.append((float(time[index] + fraction * (time[index + 1] - time[index])), bool(above[index + 1])))
    return edges


def high_phases(time, signal, threshold):
    """Return (start, end) of every stretch where `signal` lies above `threshold`.

    A stretch cut by either end of the record is left out.
    """
    phases = []
    start = None
    for moment, rising in crossings(time, signal, threshold):
        if rising:
            start = moment
        elif start is not None:
            phases.append((start, moment))
            start = None
    return phases
