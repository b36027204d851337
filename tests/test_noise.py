import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from lynlock import noise  # noqa: E402

POINTS = 256
THETA = np.arange(POINTS) / POINTS


# impulse sensitivity

def test_sinusoidal_isf_has_its_known_rms_and_dc():
    gamma = 0.3 + 0.8 * np.cos(2 * np.pi * THETA) + 0.2 * np.sin(4 * np.pi * THETA)
    assert noise.gamma_rms(gamma) == pytest.approx(np.sqrt(0.09 + 0.32 + 0.02), rel=1e-9)
    assert noise.gamma_dc(gamma) == pytest.approx(0.3, rel=1e-9)


def test_isf_from_kicks_recovers_gamma_with_its_sign():
    # Gamma = 0.5 with T = 200 ps, dq = 1 fC and q_max = 2 fC moves the crossings 7.958 ps earlier
    gamma = noise.isf_from_kicks([-7.9577e-12, 7.9577e-12], 1e-15, 200e-12, 2e-15)
    assert gamma == pytest.approx([0.5, -0.5], rel=1e-4)


def test_on_cycle_wraps_scattered_phases():
    phases = np.array([0.05, 1.3, -0.45, 0.8, 2.6, 0.93])
    values = np.sin(2 * np.pi * phases)
    grid = noise.on_cycle(phases, values, 8)
    assert grid.size == 8
    assert grid[0] == pytest.approx(np.interp(1.0, [0.93, 1.05], np.sin(2 * np.pi * np.array([0.93, 1.05]))))
    assert grid[2] == pytest.approx(np.interp(0.25, [0.05, 0.3], np.sin(2 * np.pi * np.array([0.05, 0.3]))))


# white noise

def test_white_noise_gives_the_hand_computed_phase_noise():
    # Gamma = cos, q_max = 100 fC, 1e-22 A^2/Hz: 0.5 * 1e-22 / (2 * 1e-26 * (2 pi 1 MHz)^2)
    gamma = np.cos(2 * np.pi * THETA)
    white = noise.white_coefficient(gamma, np.full(POINTS, 1e-22), 1e-13)
    assert noise.phase_noise(1e6, white) == pytest.approx(6.3326e-11, rel=1e-4)
    assert noise.dbc(noise.phase_noise(1e6, white)) == pytest.approx(-101.98, abs=0.01)


def test_white_coefficient_matches_a_time_domain_random_walk():
    # excess delay accumulated over one cycle by white current noise through h(theta) in s/C
    rng = np.random.default_rng(5)
    frequency, density, q_max = 4e9, 1e-22, 1e-14
    gamma = 0.2 + np.cos(2 * np.pi * THETA)
    delay_per_charge = gamma / (2 * np.pi * frequency * q_max)
    step = 1 / (frequency * POINTS)
    current = rng.normal(0.0, np.sqrt(density / 2 / step), size=(20000, POINTS))
    variance = np.var((current * delay_per_charge).sum(axis=1) * step)
    white = noise.white_coefficient(gamma, np.full(POINTS, density), q_max)
    assert noise.period_jitter(frequency, white) ** 2 == pytest.approx(variance, rel=0.05)


def test_modulated_white_noise_counts_only_where_it_flows():
    gamma = np.ones(POINTS)
    full = noise.white_coefficient(gamma, np.full(POINTS, 1e-22), 1e-14)
    half = noise.white_coefficient(gamma, np.where(THETA < 0.5, 1e-22, 0.0), 1e-14)
    assert half == pytest.approx(full / 2, rel=1e-9)


# flicker noise

def test_flicker_upconverts_through_the_dc_part_only():
    offset = noise.flicker_coefficient(0.25 + np.cos(2 * np.pi * THETA), np.full(POINTS, 1e-16), 1e-14)
    assert offset == pytest.approx(0.25 ** 2 * 1e-16 / 1e-28 / (8 * np.pi ** 2), rel=1e-9)
    pure = noise.flicker_coefficient(np.cos(2 * np.pi * THETA), np.full(POINTS, 1e-16), 1e-14)
    assert pure < 1e-12 * offset


def test_modulated_flicker_keeps_the_dc_of_the_effective_isf():
    gamma = np.ones(POINTS)
    full = noise.flicker_coefficient(gamma, np.full(POINTS, 1e-16), 1e-14)
    half = noise.flicker_coefficient(gamma, np.where(THETA < 0.5, 1e-16, 0.0), 1e-14)
    assert half == pytest.approx(full / 4, rel=1e-9)


# control voltage

def test_control_noise_through_the_ring_gain():
    # 20 GHz/V and 1e-16 V^2/Hz: S_phi(1 MHz) = 4e-8 and L = 2e-8
    white, flicker = noise.control_coefficients(20e9, 1e-16, 0.0)
    assert noise.phase_noise(1e6, white, flicker) == pytest.approx(2e-8, rel=1e-9)
    white, flicker = noise.control_coefficients(-20e9, 0.0, 1e-12)
    assert noise.phase_noise(1e6, white, flicker) == pytest.approx(2e-10, rel=1e-9)


# period jitter

def test_period_jitter_of_the_specification_oscillator():
    # 10 GHz at -140 dBc/Hz at 10 MHz gives 1 fs
    white = 1e-14 * 1e7 ** 2
    assert noise.period_jitter(10e9, white) == pytest.approx(1e-15, rel=1e-6)


def test_flicker_period_jitter_follows_its_log_law():
    # integral of sin^2 x / x^3 from x0 is ln(1/x0) + 3/2 - Euler's gamma - ln 2 for small x0
    frequency, flicker, low = 4e9, 1e3, 1e4
    expected = 2 * flicker / frequency ** 4 * (np.log(frequency / (np.pi * low)) + 1.5 - np.euler_gamma - np.log(2))
    assert noise.period_jitter(frequency, 0.0, flicker, low) ** 2 == pytest.approx(expected, rel=1e-4)


def test_corner_offset():
    assert noise.corner_offset(1e3, 2e9) == pytest.approx(2e6)


# fitting

def test_fit_recovers_white_and_flicker():
    frequency = np.geomspace(1e3, 1e10, 36)
    white, flicker = noise.fit_white_flicker(frequency, 2e-23 + 4e-17 / frequency, 1e4, 1e9)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(4e-17, rel=1e-6)


def test_fit_refuses_a_rising_density():
    frequency = np.geomspace(1e3, 1e9, 19)
    with pytest.raises(ValueError):
        noise.fit_white_flicker(frequency, 1e-23 * frequency)


# worst of several

def test_worst_picks_the_largest_in_both_orders():
    low, high = {"jitter": 1e-13}, {"jitter": 3e-13}
    assert noise.worst({"a": low, "b": high}, "jitter")[0] == "b"
    assert noise.worst({"b": high, "a": low}, "jitter")[0] == "b"
    assert noise.worst({"a": high, "b": low}, "jitter")[0] == "a"


# garbled inputs

@pytest.mark.parametrize("call", [
    lambda: noise.gamma_rms([0.1, np.nan, 0.3]),
    lambda: noise.gamma_dc(None),
    lambda: noise.gamma_rms(["a", "b"]),
    lambda: noise.isf_from_kicks([1e-12], 0.0, 200e-12, 1e-15),
    lambda: noise.isf_from_kicks([1e-12], 1e-15, -200e-12, 1e-15),
    lambda: noise.on_cycle([0.1, 1.1], [1.0, 2.0], 16),
    lambda: noise.on_cycle([0.1, 0.2, 0.3], [1.0, 2.0], 16),
    lambda: noise.white_coefficient(np.ones(8), np.ones(7), 1e-15),
    lambda: noise.white_coefficient(np.ones(8), -np.ones(8), 1e-15),
    lambda: noise.white_coefficient(np.ones(8), np.ones(8), 0.0),
    lambda: noise.flicker_coefficient(np.ones(8), np.full(8, np.inf), 1e-15),
    lambda: noise.control_coefficients(20e9, -1e-16, 0.0),
    lambda: noise.fit_white_flicker([1e3, 1e4], [1e-20, np.nan]),
    lambda: noise.fit_white_flicker([1e3, 1e4, 1e5], [1e-20, 1e-21], 1e2, 1e6),
    lambda: noise.period_jitter(0.0, 1.0),
    lambda: noise.phase_noise(1e6, None),
    lambda: noise.worst({}, "jitter"),
    lambda: noise.worst({"a": {"other": 1.0}}, "jitter"),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(ValueError):
        call()
