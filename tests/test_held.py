# ==============================================================================
# test_held.py    Held-sample means, errors and the held post script
# ==============================================================================

import numpy as np
import pytest

from camsi import rawfile
from camsi.held import crossings, errors_pct, high_phases, hold_ends, window_means

REFERENCE = 50e-6
FIRST_END = 1.0e-6
PERIOD    = 250e-9
HOLD      = 125e-9
WINDOW    = 25e-9
COUNT     = 8


# ------------------------------------------------------------------------------
# Window means
# ------------------------------------------------------------------------------

def test_window_edges_are_interpolated():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])

    assert window_means(time, signal, [3.5], 3.0)[0] == pytest.approx(5.5 / 3.0, rel=1e-12)
    assert window_means(time, signal, [4.0], 1.0)[0] == pytest.approx(1.0, rel=1e-12)


def test_window_ends_at_the_given_time():
    time = np.array([0.0, 0.3, 1.1, 1.7, 2.9, 4.0])
    means = window_means(time, 2.0 * time, [2.0, 3.5], 0.5)
    np.testing.assert_allclose(means, [2.0 * 1.75, 2.0 * 3.25], rtol=1e-12)


def test_hold_ends():
    np.testing.assert_allclose(hold_ends(2.25e-6, 250e-9, 3), [2.25e-6, 2.5e-6, 2.75e-6])
    with pytest.raises(ValueError):
        hold_ends(2.25e-6, 250e-9, 0)


@pytest.mark.parametrize("gain, expected", [(1.003, 0.3), (0.997, -0.3)])
def test_offset_sign(stepped_record, gain, expected):
    time, signal = stepped_record(
        [gain * REFERENCE] * COUNT, FIRST_END, PERIOD, HOLD, track=0.0, settle=-0.05 * REFERENCE
    )
    ends = hold_ends(FIRST_END, PERIOD, COUNT)

    errors = errors_pct(window_means(time, signal, ends, WINDOW), REFERENCE, REFERENCE)
    np.testing.assert_allclose(errors, expected, atol=1e-9)

    # the record tells the end of hold from its start
    opening = errors_pct(window_means(time, signal, ends - HOLD + WINDOW, WINDOW), REFERENCE, REFERENCE)
    assert np.all(opening < expected - 2.0)


def test_window_outside_record_raises():
    time = np.linspace(0.0, 1e-6, 11)
    signal = np.ones_like(time)

    with pytest.raises(ValueError, match="outside the record"):
        window_means(time, signal, [1.05e-6], 0.1e-6)
    with pytest.raises(ValueError, match="outside the record"):
        window_means(time, signal, [0.05e-6], 0.1e-6)


@pytest.mark.parametrize(
    "time, signal",
    [
        ([0.0], [1.0]),
        ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
        ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0]),
    ],
)
def test_bad_record_raises(time, signal):
    with pytest.raises(ValueError):
        window_means(time, signal, [0.5], 0.1)


def test_errors_pct():
    np.testing.assert_allclose(errors_pct([101e-6, 99e-6], 100e-6, 25e-6), [4.0, -4.0])


# ------------------------------------------------------------------------------
# Error post script
# ------------------------------------------------------------------------------

SCALE      = 25e-6
LEVEL_STEP = 1.0e-6
ERROR_END  = 0.75e-6
TRACK_LEAD = 125e-9


def level_record(errors_percent):
    """Return vectors of nine-level-style records with known level errors.

    Each level lasts LEVEL_STEP. The input sits at the level's current, and
    the output at the level's current plus its error, except for the first
    half of each hold, which is left at a wrong value that only a window in
    the wrong place would see.
    """
    time, output, tracked = [0.0], [0.0], [0.0]
    for level, error in enumerate(errors_percent):
        start = level * LEVEL_STEP
        current = level * SCALE / 8
        held_value = current + error * SCALE / 100
        for period in range(4):
            track_start = start + period * PERIOD
            hold_start = track_start + 0.5 * PERIOD
            hold_end = track_start + PERIOD
            time += [track_start + 1e-9, hold_start - 1e-9, hold_start + 1e-9, hold_start + 0.5 * HOLD, hold_end]
            output += [current, current, 3 * SCALE, held_value, held_value]
            tracked += [current, current, current, current, current]
    time = np.array(time)
    return {"time": time, "iout": np.array(output), "iin": np.array(tracked), "scale": np.full(time.size, SCALE)}


def error_arguments(raw, levels):
    return [
        "--raw", raw, "--first-end", str(ERROR_END), "--level-step", str(LEVEL_STEP),
        "--levels", str(levels), "--period", str(PERIOD), "--track-offset", str(TRACK_LEAD),
        "--window", str(WINDOW),
    ]


@pytest.mark.parametrize(
    "errors, expected",
    [
        ([0.1, -0.3, 0.2], -0.3),
        ([0.2, -0.3, 0.1], -0.3),
        ([-0.2, 0.35, 0.1], 0.35),
        ([0.1, 0.35, -0.2], 0.35),
    ],
)
def test_error_post_prints_signed_worst_level(tmp_path, post, printed, errors, expected):
    rawfile.write(tmp_path / "error.raw", level_record(errors))

    result = post("error_post.py", error_arguments("error.raw", len(errors)), tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"held_error_pct": pytest.approx(expected, abs=1e-4)}


def test_error_post_missing_raw_fails(tmp_path, post):
    result = post("error_post.py", error_arguments("missing.raw", 3), tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_error_post_missing_vector_fails(tmp_path, post):
    vectors = level_record([0.1, 0.2, 0.3])
    del vectors["iin"]
    rawfile.write(tmp_path / "error.raw", vectors)

    result = post("error_post.py", error_arguments("error.raw", 3), tmp_path)
    assert result.returncode != 0
    assert "iin" in result.stderr


@pytest.mark.parametrize("errors", [[0.1, -0.3, 0.2], [0.2, 0.1, -0.3]])
def test_error_post_magnitude_under_own_name(tmp_path, post, printed, errors):
    rawfile.write(tmp_path / "typ.raw", level_record(errors))

    arguments = error_arguments("typ.raw", len(errors)) + ["--name", "worst_error_pct", "--magnitude"]
    result = post("error_post.py", arguments, tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"worst_error_pct": pytest.approx(0.3, abs=1e-4)}


# ------------------------------------------------------------------------------
# Clock edges
# ------------------------------------------------------------------------------

def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert crossings(time, signal, 1.0) == [(0.5, True), (2.5, False)]


def test_high_phases_leave_out_cut_stretches():
    time = np.linspace(0, 9, 901)
    signal = np.where((time % 4) < 2, 1.0, 0.0)
    phases = high_phases(time, signal, 0.5)
    assert phases == [pytest.approx((3.995, 5.995))]


def test_crossings_need_matching_arrays():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0], 0.5)
