# ==============================================================================
# fit.py    Least-squares fits of the model's parameters
# ==============================================================================

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Sine:
    offset: float
    slope: float
    amplitude: float
    phase: float        # rad, of amplitude * sin(w t + phase)


def _checked(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"abscissa {x.shape} and values {y.shape} must be matching 1-D arrays")
    if x.size < least:
        raise ValueError(f"{x.size} points, at least {least} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("values hold NaN or infinite values")
    return x, y


def polynomial(x, y, order):
    """Return c_0..c_order of the least-squares polynomial, lowest first."""
    x, y = _checked(x, y, order + 1)
    if np.unique(x).size < order + 1:
        raise ValueError(f"order {order} needs {order + 1} distinct abscissae")
    return tuple(float(c) for c in np.polynomial.polynomial.polyfit(x, y, order))


def sine(times, values, frequency):
    """Fit y = c + s (t - t_mid) + A sin(w t + phi) at a known frequency.

    The slope term takes up a slow drift that is still settling.
    """
    times, values = _checked(times, values, 4)
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    omega = 2 * np.pi * frequency
    middle = 0.5 * (times[0] + times[-1])
    basis = np.column_stack([
        np.ones_like(times), times - middle, np.sin(omega * times), np.cos(omega * times)
    ])
    (offset, slope, in_phase, quadrature), *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = float(np.hypot(in_phase, quadrature))
    if amplitude == 0:
        raise ValueError("the record holds no tone at the given frequency")
    return Sine(float(offset), float(slope), amplitude, float(np.arctan2(quadrature, in_phase)))


def delay(times, values, frequency, input_phase=0.0):
    """Return the delay of a held tone against its input, in s.

    A held sample y_n = A sin(w (t_n - tau) + phi_in) gives tau = (phi_in - phi) / w,
    folded into one period about zero.
    """
    fitted = sine(times, values, frequency)
    lag = np.angle(np.exp(1j * (input_phase - fitted.phase)))
    return float(lag / (2 * np.pi * frequency)), fitted


def slope(times, values):
    """Return the least-squares slope dy/dt."""
    return polynomial(times, values, 1)[1]


def settling(previous, first, final):
    """Return the median share of a step left at the first hold.

    For each step from `previous` to `final`, (first - final) / (previous - final).
    """
    previous, first, final = (np.asarray(value, dtype=float) for value in (previous, first, final))
    if not previous.shape == first.shape == final.shape or previous.size == 0:
        raise ValueError("previous, first and final holds must be matching, non-empty arrays")
    step = previous - final
    if np.any(step == 0):
        raise ValueError("a level step of zero leaves the settling undefined")
    return float(np.median((first - final) / step))


def integrated_noise(frequency, density, low, high):
    """Return sqrt(integral of density^2 df) from low to high, trapezoidal on the grid."""
    frequency, density = _checked(frequency, density, 2)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not strictly increasing")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(
            f"band {low:g} to {high:g} Hz lies outside the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density**2)
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))
