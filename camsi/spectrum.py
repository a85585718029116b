# ==============================================================================
# spectrum.py    Coherent spectrum and distortion of held samples
# ==============================================================================

from dataclasses import dataclass
from math import gcd

import numpy as np


@dataclass(frozen=True)
class Distortion:
    fundamental: float
    hd2_dbc: float
    hd3_dbc: float
    thd_dbc: float
    sfdr_db: float
    harmonics_dbc: dict
    bins: dict


def folded_bin(harmonic, cycles, size):
    """Return the FFT bin, within 0..size/2, that a harmonic aliases into."""
    index = (harmonic * cycles) % size
    return min(index, size - index)


def amplitudes(samples):
    """Return the peak amplitude of every bin from DC to size/2, mean removed."""
    samples = np.asarray(samples, dtype=float)
    size = samples.size
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) * 2.0 / size
    if size % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def distortion(samples, cycles, harmonics=9):
    """Return the distortion of a coherent record holding `cycles` tone periods.

    Harmonics 2 to `harmonics` are read at their aliased bins and their powers
    summed for THD. Amplitudes are peak values in the unit of the samples.
    """
    samples = np.asarray(samples, dtype=float)
    size = samples.size

    # record checks
    if samples.ndim != 1:
        raise ValueError(f"samples must be 1-D, got shape {samples.shape}")
    if size == 0:
        raise ValueError("record is empty")
    if size < 4:
        raise ValueError(f"record of {size} samples is too short, at least 4 are needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold NaN or infinite values")
    if int(cycles) != cycles:
        raise ValueError(f"cycles must be a whole number, got {cycles}")
    cycles = int(cycles)
    if not 0 < cycles < size / 2:
        raise ValueError(f"cycles must lie in 1..{(size - 1) // 2} for {size} samples, got {cycles}")
    if gcd(size, cycles) != 1:
        raise ValueError(
            f"record length {size} and cycles {cycles} are not coprime, "
            f"so the samples repeat after {size // gcd(size, cycles)} points"
        )
    if harmonics < 3:
        raise ValueError(f"harmonics must be at least 3, got {harmonics}")

    # harmonic bins
    bins = {order: folded_bin(order, cycles, size) for order in range(2, harmonics + 1)}
    problems = []
    for order, index in bins.items():
        if index == 0:
            problems.append(f"harmonic {order} folds onto DC")
        elif index == cycles:
            problems.append(f"harmonic {order} folds onto the fundamental (bin {cycles})")
    for order, index in bins.items():
        for other in range(2, order):
            if bins[other] == index and index not in (0, cycles):
                problems.append(f"harmonics {other} and {order} fold onto the same bin {index}")
    if problems:
        raise ValueError(
            f"{size} samples with {cycles} cycles cannot separate {harmonics} harmonics: "
            + "; ".join(problems)
        )

    spectrum = amplitudes(samples)
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise ValueError(f"record holds no tone at bin {cycles}")

    ratios = {order: spectrum[index] / fundamental for order, index in bins.items()}
    spurs = np.delete(spectrum[1:], cycles - 1)
    with np.errstate(divide="ignore"):
        harmonics_dbc = {order: float(20 * np.log10(ratio)) for order, ratio in ratios.items()}
        thd_dbc = float(10 * np.log10(sum(ratio**2 for ratio in ratios.values())))
        sfdr_db = float(20 * np.log10(fundamental / np.max(spurs)))

    return Distortion(
        fundamental=float(fundamental),
        hd2_dbc=harmonics_dbc[2],
        hd3_dbc=harmonics_dbc[3],
        thd_dbc=thd_dbc,
        sfdr_db=sfdr_db,
        harmonics_dbc=harmonics_dbc,
        bins=bins,
    )


# ------------------------------------------------------------------------------
# Noise of a coherent record
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Dynamic:
    snr_db: float
    sinad_db: float
    enob: float


def dynamic_range(samples, cycles, harmonics=9):
    """Return SNR, SINAD and ENOB of a coherent record.

    Noise is every bin but DC, the fundamental and harmonics 2 to
    `harmonics`. ENOB = (SINAD - 1.76 dB) / 6.02 dB.
    """
    result = distortion(samples, cycles, harmonics)
    samples = np.asarray(samples, dtype=float)
    size = samples.size
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    if size % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0

    signal = power[cycles]
    harmonic = sum(power[index] for index in set(result.bins.values()))
    noise = np.sum(power) - signal - harmonic
    if noise <= 0:
        raise ValueError("the record holds no noise outside the tone and its harmonics")

    snr = 10 * np.log10(signal / noise)
    sinad = 10 * np.log10(signal / (noise + harmonic))
    return Dynamic(float(snr), float(sinad), float((sinad - 1.76) / 6.02))
