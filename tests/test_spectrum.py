# ==============================================================================
# test_spectrum.py    Coherent distortion and the THD post script
# ==============================================================================

import math

import numpy as np
import pytest

from camsi import rawfile
from camsi.spectrum import distortion

SIZE      = 64
CYCLES    = 7
AMPLITUDE = 40e-6
OFFSET    = 100e-6


def tone(harmonics, size=SIZE, cycles=CYCLES):
    """Return a coherent record, harmonics given as {order: (dBc, phase)}."""
    phase = 2 * np.pi * cycles * np.arange(size) / size + 0.3
    record = OFFSET + AMPLITUDE * np.cos(phase)
    for order, (level, shift) in harmonics.items():
        record += AMPLITUDE * 10 ** (level / 20) * np.cos(order * phase + shift)
    return record


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

def test_known_harmonics_are_recovered():
    result = distortion(tone({2: (-55.0, 0.7), 3: (-62.0, -1.9)}), CYCLES)

    assert result.fundamental == pytest.approx(AMPLITUDE, rel=1e-9)
    assert result.hd2_dbc == pytest.approx(-55.0, abs=0.1)
    assert result.hd3_dbc == pytest.approx(-62.0, abs=0.1)
    assert result.thd_dbc == pytest.approx(10 * math.log10(10**-5.5 + 10**-6.2), abs=0.1)
    assert result.sfdr_db == pytest.approx(55.0, abs=0.1)
    assert result.bins[2] == 14 and result.bins[3] == 21


def test_aliased_harmonic_is_read_at_its_folded_bin():
    result = distortion(tone({5: (-70.0, 1.1), 9: (-58.0, 2.5)}), CYCLES)

    assert result.bins[5] == 29 and result.bins[9] == 1
    assert result.harmonics_dbc[5] == pytest.approx(-70.0, abs=0.1)
    assert result.harmonics_dbc[9] == pytest.approx(-58.0, abs=0.1)
    assert result.hd2_dbc < -200
    assert result.sfdr_db == pytest.approx(58.0, abs=0.1)


def test_pure_tone():
    result = distortion(tone({}), CYCLES)
    assert result.thd_dbc < -200
    assert result.sfdr_db > 200


@pytest.mark.parametrize(
    "samples, cycles, harmonics, message",
    [
        (tone({}, 64, 7), 8, 9, "not coprime"),
        (tone({}, 64, 7), 0, 9, "cycles must lie"),
        (tone({}, 64, 7), 32, 9, "cycles must lie"),
        (tone({}, 10, 3), 3, 9, "harmonic 9 folds onto the fundamental"),
        (tone({}, 6, 1), 1, 6, "harmonic 6 folds onto DC"),
        (tone({}, 16, 3), 3, 9, "harmonics 7 and 9 fold onto the same bin"),
        (np.array([]), 1, 9, "empty"),
        (np.ones(3), 1, 9, "too short"),
    ],
)
def test_unusable_record_raises(samples, cycles, harmonics, message):
    with pytest.raises(ValueError, match=message):
        distortion(samples, cycles, harmonics)


def test_nan_raises():
    samples = tone({})
    samples[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        distortion(samples, CYCLES)


# ------------------------------------------------------------------------------
# THD post script
# ------------------------------------------------------------------------------

FIRST_END = 2.25e-6
PERIOD    = 250e-9
ARGUMENTS = [
    "--signal", "iout", "--first-end", "2.25e-6", "--period", "250e-9",
    "--samples", "64", "--cycles", "7", "--window", "25e-9",
]


def test_thd_post_prints_distortion(tmp_path, stepped_record, post, printed):
    held = tone({2: (-55.0, 0.7), 3: (-62.0, -1.9)})
    time, signal = stepped_record(held, FIRST_END, PERIOD, 125e-9, track=0.0, settle=5e-6)
    rawfile.write(tmp_path / "thd.raw", {"time": time, "iout": signal})

    result = post("thd_post.py", ["--raw", "thd.raw", *ARGUMENTS], tmp_path)
    assert result.returncode == 0, result.stderr

    found = printed(result.stdout)
    assert set(found) == {"thd_dbc", "hd2_dbc", "hd3_dbc", "sfdr_db"}
    assert found["thd_dbc"] == pytest.approx(10 * math.log10(10**-5.5 + 10**-6.2), abs=0.1)
    assert found["hd2_dbc"] == pytest.approx(-55.0, abs=0.1)
    assert found["hd3_dbc"] == pytest.approx(-62.0, abs=0.1)
    assert found["sfdr_db"] == pytest.approx(55.0, abs=0.1)


def test_thd_post_missing_raw_fails(tmp_path, post):
    result = post("thd_post.py", ["--raw", "thd.raw", *ARGUMENTS], tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_thd_post_needs_signoff_dir(post):
    result = post("thd_post.py", ["--raw", "thd.raw", *ARGUMENTS], None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ------------------------------------------------------------------------------
# Noise of a coherent record
# ------------------------------------------------------------------------------

def test_white_noise_gives_known_snr():
    from camsi.spectrum import dynamic_range

    size, cycles, sigma = 1024, 113, 50e-9
    phase = 2 * np.pi * cycles * np.arange(size) / size
    record = OFFSET + AMPLITUDE * np.sin(phase) + sigma * np.random.default_rng(3).standard_normal(size)
    result = dynamic_range(record, cycles)

    expected = 10 * math.log10(AMPLITUDE**2 / 2 / sigma**2)
    assert result.snr_db == pytest.approx(expected, abs=0.5)
    assert result.enob == pytest.approx((result.sinad_db - 1.76) / 6.02, rel=1e-12)


def test_harmonic_counts_in_sinad_not_snr():
    from camsi.spectrum import dynamic_range

    size, cycles = 1024, 113
    phase = 2 * np.pi * cycles * np.arange(size) / size
    noise = 1e-9 * np.random.default_rng(5).standard_normal(size)
    clean = dynamic_range(OFFSET + AMPLITUDE * np.sin(phase) + noise, cycles)
    distorted = dynamic_range(OFFSET + AMPLITUDE * (np.sin(phase) + 1e-3 * np.sin(2 * phase)) + noise, cycles)
    assert distorted.snr_db == pytest.approx(clean.snr_db, abs=0.01)
    assert distorted.sinad_db == pytest.approx(-10 * math.log10(10 ** (-clean.snr_db / 10) + 0.5e-6 / 0.5), abs=0.05)
