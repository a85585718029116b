# ==============================================================================
# model.py    Error-and-noise model of the held output
# ==============================================================================

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Parameters:
    """Fitted figures of one corner and range.

    Polynomials are in the level u = x / bias, lowest order first. Errors are
    fractions of the bias.
    """

    corner: str
    bias: float                   # A, the range's bias current I
    static: tuple                 # e0, e1, e2, e3 of the held error
    delay: tuple                  # s, delay of the track response against u
    settling: float               # share of the last step left at the sampling instant
    droop_rate: float             # 1/s, change of the held output a second of hold
    noise_sigma: float            # A rms, estimate of the held sample's noise
    period: float = 250e-9        # s
    track: float = 125e-9         # s
    notes: dict = field(default_factory=dict)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=2) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        for name in ("static", "delay"):
            data[name] = tuple(data[name])
        return cls(**data)


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def polynomial(coefficients, u):
    """Return sum_k c_k u^k."""
    return np.polynomial.polynomial.polyval(u, coefficients)


def delay(p, u):
    """tau(u) = d0 + d1 u + d2 u^2.

    The input pole C(G1) dVgs1/dI at I + x and the switches' 3 Ron C(G3),
    with Ron set by the switch overdrive at V(G1), both follow the level.
    The fit takes their sum from the transistors.
    """
    return polynomial(p.delay, u)


def sampled_input(p, signal, instants):
    """x_s = x(t_n - tau(x_s / I)), the input seen through the track delay.

    Solved by fixed-point iteration, which converges because
    |dtau/du * dx/dt / I| is far below 1.
    """
    instants = np.asarray(instants, dtype=float)
    level = signal(instants) / p.bias
    for _ in range(4):
        level = signal(instants - delay(p, level)) / p.bias
    return p.bias * level


def static_error(p, u):
    """e(u) I = (e0 + e1 u + e2 u^2 + e3 u^3) I.

    e0 is the offset, e1 the gain error, and e2 and e3 hold the second- and
    third-order residue of the injected charge.
    """
    return p.bias * polynomial(p.static, u)


def settling_error(p, previous, sampled):
    """eps (y_{n-1} - x_s): the part of the last step not yet tracked."""
    return p.settling * (previous - sampled)


def droop(p, hold_time):
    """r I t, the held output's drift t seconds after the regular window."""
    return p.droop_rate * p.bias * np.asarray(hold_time, dtype=float)


def noise(p, count, generator):
    """n ~ N(0, sigma^2), an estimate from .noise and kT/C."""
    return p.noise_sigma * generator.standard_normal(count)


def ktc_sigma(temperature, capacitance, transconductance):
    """gm sqrt(kT/C), the output current of a sampled switch noise."""
    return transconductance * np.sqrt(BOLTZMANN * temperature / capacitance)


# ------------------------------------------------------------------------------
# Held record
# ------------------------------------------------------------------------------

def held_samples(p, signal, instants, hold_time=0.0, generator=None):
    """y_n = x_s + eps (y_{n-1} - x_s) + e(u_s) I + droop(t) + n.

    signal(t) is the photocurrent in A, instants the sampling instants (ends
    of the track phases). Noise is added only when a generator is given.
    """
    sampled = sampled_input(p, signal, instants)
    static = static_error(p, sampled / p.bias)

    held = np.empty_like(sampled)
    previous = sampled[0]
    for index, value in enumerate(sampled):
        held[index] = value + settling_error(p, previous, value)
        previous = held[index]
    held += static + droop(p, hold_time)

    if generator is not None:
        held += noise(p, held.size, generator)
    return held


def tone(bias, amplitude, frequency, phase=0.0):
    """Return x(t) = I/2 + a I sin(2 pi f t + phase), a full-scale tone for a = 1/2."""
    def signal(time):
        return bias * (0.5 + amplitude * np.sin(2 * np.pi * frequency * np.asarray(time) + phase))
    return signal
