# ==============================================================================
# test_model.py    Error-and-noise model and its fits
# ==============================================================================

import math

import numpy as np
import pytest

from camsi import fit, model
from camsi.spectrum import distortion

BIAS      = 100e-6
TONE      = 437.5e3
OMEGA     = 2 * math.pi * TONE
SAMPLES   = 64
CYCLES    = 7
INSTANTS  = 2.375e-6 + 250e-9 * np.arange(SAMPLES)


def parameters(**changes):
    base = dict(
        corner="test", bias=BIAS, static=(0.0, 0.0, 0.0, 0.0), delay=(0.0,),
        settling=0.0, droop_rate=0.0, noise_sigma=0.0,
    )
    base.update(changes)
    return model.Parameters(**base)


def full_scale(p):
    return distortion(model.held_samples(p, model.tone(BIAS, 0.5, TONE), INSTANTS), CYCLES)


# ------------------------------------------------------------------------------
# Harmonics of the static terms
# ------------------------------------------------------------------------------
# For u = (1 + sin)/2, e2 u^2 leaves 0.125 e2 at 2f and e3 u^3 leaves
# 0.03125 e3 at 3f, against a fundamental near 0.5.

def test_second_order_term_gives_known_hd2():
    result = full_scale(parameters(static=(0.0, 0.0, 4e-3, 0.0)))
    assert result.hd2_dbc == pytest.approx(20 * math.log10(0.125 * 4e-3 / 0.502), abs=0.05)
    assert result.hd3_dbc < -150


def test_third_order_term_gives_known_hd3():
    result = full_scale(parameters(static=(0.0, 0.0, 0.0, 8e-3)))
    fundamental = 0.5 + 8e-3 * 0.125 * 15 / 8
    assert result.hd3_dbc == pytest.approx(20 * math.log10(0.03125 * 8e-3 / fundamental), abs=0.05)
    assert result.hd2_dbc == pytest.approx(20 * math.log10(0.1875 * 8e-3 / fundamental), abs=0.05)


def test_offset_and_gain_leave_no_distortion():
    result = full_scale(parameters(static=(3e-3, -2e-3, 0.0, 0.0), delay=(8e-9,)))
    assert result.thd_dbc < -150


# ------------------------------------------------------------------------------
# Level-dependent delay
# ------------------------------------------------------------------------------
# tau = d1 u delays x by d1 (1 + sin)/2, which leaves 0.25 w d1 at 2f.

def test_delay_slope_gives_known_hd2():
    result = full_scale(parameters(delay=(5e-9, 2e-9)))
    assert result.hd2_dbc == pytest.approx(20 * math.log10(0.25 * OMEGA * 2e-9), abs=0.05)


def test_delay_sign_is_a_lag():
    p = parameters(delay=(10e-9,))
    held = model.held_samples(p, model.tone(BIAS, 0.05, TONE), INSTANTS)
    lag, _ = fit.delay(INSTANTS, held, TONE, input_phase=0.0)
    assert lag == pytest.approx(10e-9, rel=1e-4)


def test_sampled_input_follows_level_dependent_delay():
    p = parameters(delay=(4e-9, 6e-9))
    ramp = lambda time: BIAS * 1e5 * np.asarray(time)
    sampled = model.sampled_input(p, ramp, np.array([5e-6]))
    level = sampled[0] / BIAS
    assert level == pytest.approx(0.5 - 1e5 * (4e-9 + 6e-9 * level), rel=1e-9)


# ------------------------------------------------------------------------------
# Offset, settling, droop and noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [2e-3, -3e-3])
def test_offset_has_its_sign(offset):
    p = parameters(static=(offset, 0.0, 0.0, 0.0))
    held = model.held_samples(p, lambda time: np.full_like(np.asarray(time), 0.5 * BIAS), INSTANTS[:4])
    np.testing.assert_allclose(held - 0.5 * BIAS, offset * BIAS, rtol=1e-12)


def test_settling_leaves_share_of_step():
    p = parameters(settling=0.01)
    step = lambda time: np.where(np.asarray(time) < INSTANTS[1], 0.0, BIAS)
    held = model.held_samples(p, step, INSTANTS[:3])
    assert held[1] == pytest.approx(0.99 * BIAS, rel=1e-12)
    assert held[2] == pytest.approx(BIAS - 0.01 * 0.01 * BIAS, rel=1e-12)


def test_droop_grows_with_hold_time():
    p = parameters(droop_rate=-100.0)
    constant = lambda time: np.full_like(np.asarray(time), BIAS)
    held = model.held_samples(p, constant, INSTANTS[:1], hold_time=10e-6)
    assert held[0] - BIAS == pytest.approx(-1e-3 * BIAS, rel=1e-12)


def test_noise_has_its_sigma_and_repeats_with_seed():
    p = parameters(noise_sigma=50e-9)
    constant = lambda time: np.full_like(np.asarray(time), BIAS)
    instants = 250e-9 * np.arange(20000)
    first = model.held_samples(p, constant, instants, generator=np.random.default_rng(7))
    second = model.held_samples(p, constant, instants, generator=np.random.default_rng(7))
    np.testing.assert_array_equal(first, second)
    assert np.std(first) == pytest.approx(50e-9, rel=0.03)


def test_ktc_sigma_known_value():
    # 1 pF at 300 K holds 64.4 uV rms, 1 mS turns it into 64.4 nA
    assert model.ktc_sigma(300.0, 1e-12, 1e-3) == pytest.approx(64.36e-9, rel=1e-3)


def test_parameters_round_trip(tmp_path):
    p = parameters(static=(1e-3, 2e-3, 3e-3, 4e-3), delay=(7e-9, -1e-9, 2e-10), notes={"a": 1})
    p.save(tmp_path / "tt.json")
    assert model.Parameters.load(tmp_path / "tt.json") == p


# ------------------------------------------------------------------------------
# Fits recover known parameters
# ------------------------------------------------------------------------------

def test_fits_recover_model_parameters():
    truth = parameters(static=(1.5e-3, -2e-3, 1e-3, -2.5e-3), delay=(8e-9, -1.2e-9, 0.6e-9))

    # static transfer at 17 levels
    levels = np.arange(17) / 16
    held = model.static_error(truth, levels) / BIAS
    np.testing.assert_allclose(fit.polynomial(levels, held, 3), truth.static, atol=1e-12)

    # delay from a small tone at five levels
    found = []
    for level in (0.05, 0.275, 0.5, 0.725, 0.95):
        signal = lambda time, level=level: BIAS * (level + 0.05 * np.sin(OMEGA * np.asarray(time)))
        samples = model.held_samples(replace_static(truth), signal, INSTANTS[:24])
        lag, sine = fit.delay(INSTANTS[:24], samples, TONE)
        assert sine.amplitude == pytest.approx(0.05 * BIAS, rel=1e-3)
        found.append(lag)
    recovered = fit.polynomial([0.05, 0.275, 0.5, 0.725, 0.95], found, 2)
    np.testing.assert_allclose(recovered, truth.delay, atol=0.02e-9)


def replace_static(p):
    from dataclasses import replace
    return replace(p, static=(0.0, 0.0, 0.0, 0.0))


def test_sine_fit_recovers_phase_and_drift():
    times = np.linspace(0, 8e-6, 33)
    values = 3e-6 + 2e6 * 1e-12 * (times - 4e-6) + 1e-6 * np.sin(OMEGA * times - 0.4)
    sine = fit.sine(times, values, TONE)
    assert sine.offset == pytest.approx(3e-6, rel=1e-9)
    assert sine.slope == pytest.approx(2e-6, rel=1e-6)
    assert sine.amplitude == pytest.approx(1e-6, rel=1e-9)
    assert sine.phase == pytest.approx(-0.4, abs=1e-9)


def test_settling_fit_and_zero_step():
    assert fit.settling([0.0, 1.0], [0.99, 1.99], [1.0, 2.0]) == pytest.approx(0.01)
    with pytest.raises(ValueError, match="zero"):
        fit.settling([1.0], [1.0], [1.0])


def test_integrated_white_noise():
    frequency = np.logspace(3, 9, 121)
    density = np.full_like(frequency, 10e-12)
    assert fit.integrated_noise(frequency, density, 1e3, 1e8) == pytest.approx(
        10e-12 * math.sqrt(1e8 - 1e3), rel=1e-9
    )
    with pytest.raises(ValueError, match="outside"):
        fit.integrated_noise(frequency, density, 1e3, 1e10)


@pytest.mark.parametrize("bad", [[1.0, np.nan, 3.0], [1.0, 2.0]])
def test_fits_reject_bad_records(bad):
    with pytest.raises(ValueError):
        fit.polynomial([0.0, 0.5, 1.0][: len(bad)], bad, 2)
