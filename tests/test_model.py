import copy
import dataclasses
import functools
import json
import math
import pathlib

import numpy as np
import pytest
from scipy import signal

from lynlock import model

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "model_tt.json"
PS = 1e-12
# pytest.approx alone accepts anything within 1e-12, which is a whole picosecond here
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)
NOISE = model.RingNoise(white_coefficient=100.0, flicker_coefficient=1e8,
                        vctrl_noise_v2_hz=1e-17, vctrl_flicker_v2=1e-12)


@pytest.fixture(scope="module")
def data():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def params(data):
    return model.CornerParameters.from_dict(data)


def on_frequency(params, n):
    band = params.channel_band(n)
    return band, params.vctrl_for(band, n * params.f_ref_hz)


# corner parameters

def test_band_table_interpolation_and_fine_code(params):
    assert params.frequency(2, 0.23) == approx(4.33e9)
    assert params.frequency(2, 0.24) == approx(0.5 * (4.33e9 + 3.80e9))
    assert params.frequency(2, 0.23, 65) == approx(4.33e9 * (1 - 0.0002047))
    assert params.frequency(2, 0.23, 54) == approx(4.33e9 * (1 + 10 * 0.0002047))


def test_ring_gain_is_negative_and_the_table_slope(params):
    assert params.kvco(2, 0.235) == approx((3.80e9 - 4.33e9) / 0.02)
    assert params.kvco(7, 0.20) == approx((2.33e9 - 2.62e9) / 0.02)


def test_vctrl_for_inverts_the_table_inside_the_window(params):
    vctrl = params.vctrl_for(2, 4.5e9)
    assert 0.21 < vctrl < 0.23
    assert params.frequency(2, vctrl) == approx(4.5e9)
    assert params.frequency(2, params.vctrl_for(2, 4.5e9, 80), 80) == approx(4.5e9)
    assert params.vctrl_for(0, 3.5e9) is None
    assert params.vctrl_for(7, 4.5e9) is None


def test_channel_band_keeps_the_vctrl_nearest_the_centre(params):
    # band 3 also reaches 4.5 GHz, at 0.192 V, but band 2 needs 0.224 V
    assert params.vctrl_for(3, 4.5e9) is not None
    assert params.channel_band(18) == 2
    assert params.channel_band(14) == 3


def test_pump_current_constant_or_from_its_curve(data):
    assert model.CornerParameters.from_dict(data).icp(0.25) == 1.9e-6
    curved = dict(data, icp_vctrl_v=[0.19, 0.27], icp_curve_a=[1.5e-6, 2.5e-6])
    assert model.CornerParameters.from_dict(curved).icp(0.21) == approx(1.75e-6)


def test_pull_curve_interpolates_and_is_zero_outside(params):
    assert params.pull(7.5 * PS) == approx(-2.625 * PS)
    assert params.pull(-7.5 * PS) == approx(1.125 * PS)
    assert params.pull(-40 * PS) == 0.0


def test_load_reads_the_case_file(params):
    loaded = model.CornerParameters.load(CASE)
    assert loaded.corner == "tt"
    assert np.array_equal(loaded.band_hz, params.band_hz)


REQUIRED = ["corner", "f_ref_hz", "vctrl_points_v", "band_hz", "fine_step", "fine_range", "vctrl_preset_v",
            "vctrl_window_v", "icp_a", "prop_resistance_ohm", "loop_cap_f", "loop_delay_s",
            "droop_v_per_s", "delta_s", "t_off_s", "pull_phase_s", "pull_shift_s", "beta_early",
            "beta_late", "hold_early", "hold_late"]


def test_synchroniser_depth_defaults_to_the_logic(data):
    without = {name: value for name, value in data.items() if name != "sync_cycles"}
    assert model.CornerParameters.from_dict(without).sync_cycles == model.SYNC_CYCLES == 2


def test_a_divider_that_drops_counts_needs_its_limit(data):
    without = model.CornerParameters.from_dict({name: value for name, value in data.items()
                                                if name != "divider_max_hz"})
    assert without.divider_max_hz is None
    with pytest.raises(ValueError, match="divider_max_hz"):
        model.Plant(without, 18)
    model.Plant(without, 18, divider_drops=False)


@pytest.mark.parametrize("key", REQUIRED)
def test_a_missing_key_is_named(data, key):
    broken = {name: value for name, value in data.items() if name != key}
    with pytest.raises(ValueError, match=key):
        model.CornerParameters.from_dict(broken)


@pytest.mark.parametrize("key, value", [
    ("f_ref_hz", "250e6"),
    ("f_ref_hz", float("nan")),
    ("icp_a", -1e-6),
    ("sync_cycles", True),
    ("sync_cycles", 2.0),
    ("vctrl_points_v", [0.19, 0.21, 0.21, 0.25, 0.27]),
    ("band_hz", [[1e9] * 5] * 7),
    ("band_hz", [[5e9, 6e9, 4e9, 3e9, 2e9]] * 8),
    ("band_hz", [[5e9, 4e9, 3e9, 2e9]] * 8),
    ("fine_step", [1e-4] * 7),
    ("vctrl_window_v", [0.27, 0.19]),
    ("pull_phase_s", [1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12, 7e-12, 8e-12, 9e-12, 10e-12, 11e-12]),
    ("pull_shift_s", [0.0] * 10),
    ("ring_noise", [1.0]),
    ("corner", ""),
])
def test_a_garbled_key_is_named(data, key, value):
    broken = dict(copy.deepcopy(data), **{key: value})
    with pytest.raises(ValueError, match=key):
        model.CornerParameters.from_dict(broken)


def test_half_a_pump_curve_and_bad_json_fail(data, tmp_path):
    with pytest.raises(ValueError, match="icp_curve_a"):
        model.CornerParameters.from_dict(dict(data, icp_vctrl_v=[0.19, 0.27]))
    path = tmp_path / "broken.json"
    path.write_text(CASE.read_text()[:-10])
    with pytest.raises(ValueError):
        model.CornerParameters.load(path)


def test_ring_noise_keys_are_required():
    good = {"white_coefficient": 1.0, "flicker_coefficient": 0.0, "vctrl_noise_v2_hz": 0.0, "vctrl_flicker_v2": 0.0}
    assert model.RingNoise.from_dict(good).free_running(10.0) == approx(0.01)
    for key in good:
        with pytest.raises(ValueError, match=key):
            model.RingNoise.from_dict({name: value for name, value in good.items() if name != key})
    with pytest.raises(ValueError, match="white_coefficient"):
        model.RingNoise.from_dict(dict(good, white_coefficient="1"))


# worst corner

@pytest.mark.parametrize("order", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
def test_worst_corner_in_both_orders(order):
    jitter = {"tt": 1.1e-12, "ss_hot": 2.4e-12, "ff_cold": 0.9e-12}
    values = {corner: jitter[corner] for corner in order}
    assert model.worst_corner(values, "max") == ("ss_hot", 2.4e-12)
    assert model.worst_corner(values, "min") == ("ff_cold", 0.9e-12)
    with pytest.raises(ValueError):
        model.worst_corner(list(values.values()), "max")
    with pytest.raises(ValueError):
        model.worst_corner(values, "largest")


# known answers

def test_period_jitter_of_a_10_ghz_oscillator():
    # -140 dBc/Hz at 10 MHz on a 1/f^2 slope is 1 fs of period jitter
    assert model.period_jitter(-140, 10e6, 10e9) == approx(1e-15, rel=1e-3)
    assert model.period_jitter(-140 + 20 * math.log10(2), 10e6, 10e9) == approx(2e-15, rel=1e-3)


def test_reference_jitter_of_a_200_mhz_floor():
    # The known answer is the variance of a white sequence at f_ref, so the
    # floor is integrated over both sidebands from zero to f_ref / 2.  The
    # integrator needs a positive lower end, and 1 Hz leaves out 1e-8 of it.
    freqs = np.logspace(0, math.log10(100e6), 50)
    jitter = model.integrate_jitter(freqs, np.full(freqs.size, -160.0), 200e6, 1.0, 100e6)
    assert jitter == approx(112.5e-15, rel=1e-3)
    assert model.reference_jitter(-160, 200e6) == approx(112.5e-15, rel=1e-3)


# jitter integrator

def test_integrator_on_a_flat_spectrum():
    freqs = np.array([1e3, 1e6, 1e9])
    jitter = model.integrate_jitter(freqs, [-120.0] * 3, 4e9, 10e3, 100e6)
    assert jitter == approx(math.sqrt(2 * 1e-12 * (100e6 - 10e3)) / (2 * math.pi * 4e9), rel=1e-9)


def test_integrator_on_a_1_over_f2_spectrum():
    # L = c / f^2 integrates to c (1/f_low - 1/f_high), exact on any grid
    c = 100.0
    for freqs in (np.logspace(3, 10, 8), np.logspace(3, 10, 2000)):
        level = 10 * np.log10(c / freqs**2)
        jitter = model.integrate_jitter(freqs, level, 4.5e9, 10e3, 2e9)
        expected = math.sqrt(2 * c * (1 / 10e3 - 1 / 2e9)) / (2 * math.pi * 4.5e9)
        assert jitter == approx(expected, rel=1e-9)


def test_integrator_on_a_1_over_f_spectrum():
    freqs = np.array([1e3, 1e9])
    jitter = model.integrate_jitter(freqs, 10 * np.log10(1e-6 / freqs), 1e9, 1e4, 1e8)
    assert jitter == approx(math.sqrt(2 * 1e-6 * math.log(1e4)) / (2 * math.pi * 1e9), rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda f, l: model.integrate_jitter(f, l, 4e9, 1e2, 1e8),
    lambda f, l: model.integrate_jitter(f, l, 4e9, 1e4, 1e11),
    lambda f, l: model.integrate_jitter(f, l, 4e9, 1e8, 1e4),
    lambda f, l: model.integrate_jitter(f, l[:-1], 4e9, 1e4, 1e8),
    lambda f, l: model.integrate_jitter(f[::-1], l, 4e9, 1e4, 1e8),
    lambda f, l: model.integrate_jitter(f, np.where(f > 1e6, np.nan, l), 4e9, 1e4, 1e8),
    lambda f, l: model.integrate_jitter(f, l, -4e9, 1e4, 1e8),
    lambda f, l: model.integrate_jitter(f, None, 4e9, 1e4, 1e8),
    lambda f, l: model.integrate_jitter(f - 1e3, l, 4e9, 1e4, 1e8),
])
def test_integrator_refuses_bad_input(call):
    freqs = np.logspace(3, 10, 20)
    with pytest.raises(ValueError):
        call(freqs, np.full(freqs.size, -120.0))


def test_figure_of_merit():
    assert model.figure_of_merit(1e-12, 1e-3) == approx(-240.0)
    assert model.figure_of_merit(100e-15, 10e-3) == approx(-250.0)


# loop figures

@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.5])
def test_bandwidth_and_peaking_of_a_textbook_second_order_loop(zeta):
    f_n = 4e6
    w_n = 2 * math.pi * f_n
    freqs = np.logspace(4, 9, 20000)
    s = 2j * math.pi * freqs
    transfer = (2 * zeta * w_n * s + w_n**2) / (s**2 + 2 * zeta * w_n * s + w_n**2)

    b = 1 + 2 * zeta**2
    assert model.bandwidth(freqs, transfer) == approx(f_n * math.sqrt(b + math.sqrt(b**2 + 1)), rel=1e-3)
    x = (math.sqrt(1 + 8 * zeta**2) - 1) / (4 * zeta**2)
    peak = (1 + 4 * zeta**2 * x) / ((1 - x) ** 2 + 4 * zeta**2 * x)
    assert model.peaking_db(transfer) == approx(10 * math.log10(peak), abs=1e-3)


def test_bandwidth_needs_the_transfer_to_fall_inside_the_grid():
    freqs = np.logspace(4, 6, 100)
    with pytest.raises(ValueError):
        model.bandwidth(freqs, np.ones(freqs.size))
    with pytest.raises(ValueError):
        model.bandwidth(freqs, np.ones(freqs.size - 1))


def test_pll_transfer_follows_the_reference_in_band_and_the_ring_out_of_band(params):
    ch = model.channel(params, 16)
    assert abs(model.pll_reference_transfer(ch, 10e3)) == approx(1.0, abs=1e-3)
    assert abs(model.pll_oscillator_transfer(ch, 10e3)) < 1e-3
    assert abs(model.pll_oscillator_transfer(ch, 100e6)) == approx(1.0, abs=0.1)


def test_pll_figures_use_each_channel_own_band(params):
    low, high = model.pll_figures(params, 14), model.pll_figures(params, 18)
    assert (low["band"], high["band"]) == (3, 2)
    assert low["kvco_hz_per_v"] == approx(-22.0e9)
    assert high["kvco_hz_per_v"] == approx(-28.0e9)
    assert low["bandwidth_hz"] != approx(high["bandwidth_hz"], rel=1e-3)
    # the proportional path alone crosses unity at alpha_p f_ref / 2 pi
    for figures in (low, high):
        crossover = model.crossover_bandwidth(figures["alpha_p"], params.f_ref_hz)
        assert crossover < figures["bandwidth_hz"] < 2 * crossover
        assert 0 < figures["peaking_db"] < 1.5
        assert figures["alpha_max"] > 5 * figures["alpha_p"]


def test_a_channel_without_band_fails(data):
    slow = dict(data, band_hz=[[0.4 * f for f in row] for row in data["band_hz"]])
    with pytest.raises(ValueError, match="no band"):
        model.channel(model.CornerParameters.from_dict(slow), 18)


# stability boundary

@pytest.mark.parametrize("n, delay", [(14, 1), (14, 4), (16, 6), (18, 7), (18, 12), (18, 18)])
def test_stability_boundary_matches_the_closed_form(params, n, delay):
    ch = model.channel(params, 16)
    numeric = model.stability_boundary(n, delay, ch.alpha_i / ch.alpha_p)
    closed = model.stability_boundary_closed_form(n, delay)
    assert model.crossover_bandwidth(numeric, params.f_ref_hz) == approx(
        model.crossover_bandwidth(closed, params.f_ref_hz), rel=0.05)


def test_closed_form_boundary_known_values():
    # one ring cycle of delay: e[n+1] = (1 - alpha) e[n], stable below 2
    assert model.stability_boundary_closed_form(16, 1) == 2.0
    assert model.stability_boundary_closed_form(16, 5) == 4.0
    assert model.stability_boundary_closed_form(16, 9) == 2.0
    with pytest.raises(ValueError):
        model.stability_boundary_closed_form(16, 17)


# noise transfer against the time-domain model

def band_average(freqs, spectrum, edges):
    return np.array([spectrum[(freqs >= low) & (freqs < high)].mean() for low, high in zip(edges[:-1], edges[1:])])


@pytest.mark.parametrize("mode", ["pll", "injection"])
def test_closed_form_noise_transfer_matches_a_time_domain_run(params, mode):
    # white reference jitter and white ring period jitter, run separately, with
    # the output spectrum compared with the closed form in eight bands from
    # 2 MHz to f_ref / 2; 1 dB holds the scatter of 64 averaged segments
    ch = model.channel(params, 16)
    N, f_ref, f_osc = ch.N, ch.f_ref, ch.f_osc
    cycles = 2**14
    rng = np.random.default_rng(11)
    sigma_ref, sigma_period = 1e-12, 10e-15
    reference = sigma_ref * rng.standard_normal(cycles)
    period = sigma_period * rng.standard_normal(cycles * N)
    beta = model.injection_beta(params)

    if mode == "pll":
        def run(ref, per):
            return model.pll_timestamps(N, ch.L, ch.alpha_p, ch.alpha_i, ref, per)
    else:
        def run(ref, per):
            return model.injection_timestamps(N, beta, ref, per)

    def transfer(f):
        if mode == "pll":
            return model.pll_reference_transfer(ch, f)
        return model.injection_reference_transfer(beta, N, f_ref, f)

    freqs, from_reference = signal.welch(run(reference, np.zeros(cycles * N)), fs=f_osc, nperseg=256 * N,
                                         detrend="linear")
    _, from_ring = signal.welch(run(np.zeros(cycles), period), fs=f_osc, nperseg=256 * N, detrend="linear")
    freqs, from_reference, from_ring = freqs[1:], from_reference[1:], from_ring[1:]

    J = transfer(freqs)
    z_osc = np.exp(2j * np.pi * freqs / f_osc)
    reference_input = 2 * sigma_ref**2 / f_ref
    ring_input = 2 * sigma_period**2 / f_osc / np.abs(1 - 1 / z_osc) ** 2

    edges = np.logspace(math.log10(2e6), math.log10(0.5 * f_ref), 9)
    reference_db = 10 * np.log10(band_average(freqs, from_reference, edges)
                                 / band_average(freqs, np.abs(J) ** 2 * reference_input, edges))
    ring_db = 10 * np.log10(band_average(freqs, from_ring, edges)
                            / band_average(freqs, np.abs(1 - J) ** 2 * ring_input, edges))
    assert np.all(np.abs(reference_db) < 1.0), reference_db
    assert np.all(np.abs(ring_db) < 1.0), ring_db


def test_injection_transfer_suppresses_the_ring_by_beta(params):
    # far in band 1 - J is 2 pi f / f_ref times (1 - beta) / beta from the
    # pulse, plus (N - 1) / 2N from holding the correction for N ring edges
    f, N, f_ref = 100e3, 18, params.f_ref_hz
    for beta in (0.15, 0.35):
        suppression = abs(model.injection_oscillator_transfer(beta, N, f_ref, f))
        expected = 2 * math.pi * f / f_ref * ((1 - beta) / beta + (N - 1) / (2 * N))
        assert suppression == approx(expected, rel=0.01)
        assert abs(model.injection_reference_transfer(beta, N, f_ref, 1e3)) == approx(1.0, abs=1e-4)


def test_time_domain_runs_refuse_short_jitter():
    with pytest.raises(ValueError):
        model.pll_timestamps(16, 3, 0.3, 0.01, np.zeros(10), np.zeros(150))
    with pytest.raises(ValueError):
        model.injection_timestamps(16, 0.3, np.zeros(10), np.zeros(161))
    with pytest.raises(ValueError):
        model.pll_timestamps(16, 0, 0.3, 0.01, np.zeros(10), np.zeros(160))


# phase noise and jitter

def test_phase_noise_needs_ring_noise(params):
    with pytest.raises(ValueError, match="ring noise"):
        model.phase_noise(params, 18, "injection", np.logspace(4, 9, 10))
    with pytest.raises(ValueError, match="mode"):
        model.phase_noise(params, 18, "fallback", np.logspace(4, 9, 10), NOISE)


def test_vctrl_noise_through_the_ring_gain():
    # 10 GHz/V and 1e-16 V^2/Hz give 1e4 Hz^2/Hz of frequency noise, L = 5e-9 at 1 MHz
    assert model.vctrl_phase_noise(1e6, 1e-16, -10e9) == approx(5e-9)
    assert model.vctrl_phase_noise(2e6, 1e-16, 10e9) == approx(1.25e-9)


@pytest.mark.parametrize("mode", ["pll", "injection"])
def test_phase_noise_by_source(params, mode):
    freqs = np.logspace(4, 9, 200)
    sources = model.phase_noise(params, 18, mode, freqs, NOISE)
    assert np.allclose(sources["total"], sources["reference"] + sources["ring"] + sources["vctrl"])
    # in band the output follows the reference floor raised by N^2
    assert model.dbc(sources["reference"][0]) == approx(-150 + 20 * math.log10(18), abs=0.1)
    # in band the loop suppresses the ring, out of band it leaves it alone
    assert sources["ring"][0] < 1e-3 * NOISE.free_running(freqs[0])
    assert sources["ring"][-1] == approx(NOISE.free_running(freqs[-1]), rel=0.2)


def test_random_jitter_is_labelled_an_estimate(params):
    result = model.random_jitter(params, 18, "injection", NOISE)
    assert result["estimate"] is True
    assert result["band_hz"] == (10e3, 2e9)
    parts = result["by_source_s"]
    assert set(parts) == {"reference", "ring", "vctrl"}
    assert result["total_s"] == approx(math.sqrt(sum(value**2 for value in parts.values())), rel=1e-3)


def test_a_silent_source_gives_no_jitter(params):
    quiet = model.RingNoise(white_coefficient=100.0, flicker_coefficient=0.0, vctrl_noise_v2_hz=0.0,
                            vctrl_flicker_v2=0.0)
    result = model.random_jitter(params, 18, "pll", quiet)
    assert result["by_source_s"]["vctrl"] == 0.0
    assert result["by_source_s"]["ring"] > 0


def test_random_jitter_reads_ring_noise_from_the_parameters(data):
    with_noise = dict(data, ring_noise={"white_coefficient": 100.0, "flicker_coefficient": 1e8,
                                        "vctrl_noise_v2_hz": 1e-17, "vctrl_flicker_v2": 1e-12})
    params = model.CornerParameters.from_dict(with_noise)
    assert model.random_jitter(params, 16, "pll")["total_s"] == approx(
        model.random_jitter(params, 16, "pll", NOISE)["total_s"])


# integral path

def test_integral_path_votes_after_the_synchroniser_and_rests_in_the_dead_zone():
    path = model.IntegralPath(dead_zone=2, fine=64, sync_cycles=2)
    codes = [path.clock(early=True, late=False) for _ in range(6)]
    # votes arrive two cycles late, and the third one passes a dead zone of 2
    assert codes == [64, 64, 64, 64, 65, 65]
    path = model.IntegralPath(dead_zone=0, fine=1, sync_cycles=0)
    assert [path.clock(early=False, late=True) for _ in range(3)] == [0, 0, 0]
    path = model.IntegralPath(dead_zone=0, fine=126, sync_cycles=0)
    assert [path.clock(early=True, late=True) for _ in range(2)] == [126, 126]
    with pytest.raises(ValueError):
        model.IntegralPath(dead_zone=16)


# plant

@pytest.mark.parametrize("start, beta", [(10 * PS, 0.35), (-8 * PS, 0.15)])
def test_plant_injection_on_frequency_settles_by_beta(params, start, beta):
    band, vctrl = on_frequency(params, 18)
    plant = model.Plant(params, 18, start={"vctrl_v": vctrl, "phase_error_s": start})
    errors = np.array([plant.step(band, 64, False, False, True).phase_error_s for _ in range(6)])
    assert errors[0] == approx(start)
    assert np.allclose(errors[1:] / errors[:-1], 1 - beta, atol=0.01)


def test_plant_window_detector_both_edges(params):
    band, vctrl = on_frequency(params, 18)
    window = {"early": params.t_off_s - params.delta_s, "late": params.t_off_s + params.delta_s}

    def first(error):
        plant = model.Plant(params, 18, start={"vctrl_v": vctrl, "phase_error_s": error})
        result = plant.step(band, 64, False, False, True)
        return result.early, result.late

    assert first(window["late"] + 0.5 * PS) == (False, True)
    assert first(window["late"] - 0.5 * PS) == (False, False)
    assert first(window["early"] + 0.5 * PS) == (False, False)
    assert first(window["early"] - 0.5 * PS) == (True, False)


def count_edges(plant, band, cycles=64):
    return sum(len(plant.step(band, 64, False, True, False).fb_edges) for _ in range(cycles))


def test_plant_divider_drops_edges_above_its_limit(params):
    f = params.frequency(0, params.vctrl_preset_v)
    assert f > params.divider_max_hz
    expected = 64 * f / (14 * params.f_ref_hz)
    assert count_edges(model.Plant(params, 14, divider_drops=False), 0) == approx(expected, abs=1)
    dropped = count_edges(model.Plant(params, 14), 0)
    assert dropped < 0.8 * expected
    # below the limit nothing is dropped
    slow = 64 * params.frequency(4, params.vctrl_preset_v) / (14 * params.f_ref_hz)
    assert count_edges(model.Plant(params, 14), 4) == approx(slow, abs=1)


def test_plant_is_deterministic_for_a_seed(params):
    def edges(seed):
        plant = model.Plant(params, 14, seed=seed)
        return [plant.step(0, 64, False, True, False).fb_edges for _ in range(32)]

    assert edges(3) == edges(3)
    assert edges(3) != edges(4)


def test_plant_pll_first_cycle_known_answer(params):
    # a late ring raises up from the PFD's mark, t_off after the null, until its
    # own crossing, which the proportional path brings in by |Kvco| Icp R; the
    # capacitor takes Icp over that time
    band, vctrl = on_frequency(params, 18)
    f = 18 * params.f_ref_hz
    plant = model.Plant(params, 18, divider_drops=False, start={"vctrl_v": vctrl, "phase_error_s": 10 * PS})
    plant.step(band, 64, True, False, False)
    second = plant.step(band, 64, True, False, False)

    Icp, R, C = params.icp_a, params.prop_resistance_ohm, params.loop_cap_f
    pulse = (10 * PS - params.t_off_s) * f / (f - params.kvco(band, vctrl) * Icp * R)
    assert second.vctrl_v == approx(vctrl - Icp * pulse / C)
    assert second.phase_error_s == approx(f * (params.t_off_s + pulse) / params.frequency(band, second.vctrl_v))


@pytest.mark.parametrize("t_off", [6 * PS, -6 * PS])
def test_plant_pll_rests_at_the_window_centre(params, t_off):
    # the window is centred on the PFD's zero, so a PLL at rest reads inside
    # even when the centre sits further than delta from the null
    shifted = dataclasses.replace(params, t_off_s=t_off)
    assert abs(t_off) > params.delta_s
    band, vctrl = on_frequency(params, 18)
    plant = model.Plant(shifted, 18, divider_drops=False, start={"vctrl_v": vctrl})
    results = [plant.step(band, 64, True, False, False) for _ in range(300)]
    assert results[-1].phase_error_s == approx(t_off, rel=0.02)
    assert all(not r.early and not r.late for r in results[-32:])


def test_plant_divider_reset_clears_the_pfd_and_restarts_the_count(params):
    # the PFD is held cleared with the divider, so the pump gives no pulse without feedback edges
    plant = model.Plant(params, 18, divider_drops=False)
    plant.step(7, 64, True, False, False, divider_reset=True)
    first = plant.step(7, 64, True, False, False, divider_reset=True)
    second = plant.step(7, 64, True, False, False, divider_reset=True)
    assert first.fb_edges == [] and second.fb_edges == []
    assert first.vctrl_v == second.vctrl_v
    for _ in range(200):
        plant.step(7, 64, True, False, False, divider_reset=True)
    assert plant.vctrl == second.vctrl_v

    # released, the divider's first edge comes N crossings later
    f = params.frequency(7, plant.vctrl)
    theta = plant.theta
    edges = []
    cycle = 0
    while not edges:
        edges = plant.step(7, 64, False, False, False).fb_edges
        cycle += 1
    crossing = (cycle - 1) * plant.T_ref + edges[0] - params.loop_delay_s
    expected = (math.floor(theta + 0.5) + 18 - theta) / f
    assert crossing == approx(expected, rel=1e-3)


def test_plant_release_pairs_the_first_edge_with_the_next_mark(params):
    # a warm entry with the pump on: the releasing cycle's mark must give no up pulse that lasts until the
    # divider's first edge, a reference period later
    band, vctrl = on_frequency(params, 18)
    plant = model.Plant(params, 18, divider_drops=False, start={"vctrl_v": vctrl, "phase_error_s": params.t_off_s})
    for _ in range(3):
        plant.step(band, 64, False, False, False, divider_reset=True)
    errors = [plant.step(band, 64, True, False, False).phase_error_s for _ in range(8)]
    assert max(abs(error) for error in errors[1:]) < 20e-12
    assert abs(plant.vctrl - vctrl) < 2e-3


def test_plant_pll_acquires_from_the_preset(params):
    band, vctrl = on_frequency(params, 18)
    plant = model.Plant(params, 18)
    results = [plant.step(band, 64, True, False, False) for _ in range(500)]
    assert results[0].vctrl_v == params.vctrl_preset_v
    assert results[-1].vctrl_v == approx(vctrl, abs=1e-4)
    assert all(not r.early and not r.late for r in results[-32:])
    assert all(len(r.fb_edges) == 1 for r in results[-32:])


def test_plant_parked_droop_and_preset(params):
    plant = model.Plant(params, 18)
    first = plant.step(2, 64, False, False, False).vctrl_v
    second = plant.step(2, 64, False, False, False).vctrl_v
    assert second - first == approx(params.droop_v_per_s / params.f_ref_hz)
    assert plant.step(2, 64, False, True, False).vctrl_v == params.vctrl_preset_v


def test_plant_refuses_unknown_start_keys(params):
    with pytest.raises(ValueError):
        model.Plant(params, 18, start={"phase_error": 1e-12})
    with pytest.raises(ValueError):
        model.Plant(params, 19)


# phase-step response

@pytest.mark.parametrize("mode", ["pll", "injection"])
@pytest.mark.parametrize("step", [20 * PS, -6 * PS])
def test_step_response_settles_inside_the_window(params, mode, step):
    band, vctrl = on_frequency(params, 18)
    start = {"band": band, "fine": 64, "vctrl_v": vctrl, "phase_error_s": step}
    errors = model.step_response(params, 18, mode, start, 150)
    assert errors[0] == approx(step)
    assert np.all(np.abs(errors[-20:] - params.t_off_s) <= params.delta_s)


def test_dead_zone_limit_cycle_search(params):
    # with three cycles of latency a dead zone of 2 still hunts at beta = 0.2, 3 rests,
    # and beta = 0.5 rests even with none
    assert model.limit_cycles(params, 18, 0.2, 2)
    assert not model.limit_cycles(params, 18, 0.2, 3)
    assert not model.limit_cycles(params, 18, 0.5, 0)
    assert model.least_stable_dead_zone(params, 18, 0.5) == 0


def test_step_response_refuses_a_missing_start_key(params):
    with pytest.raises(ValueError, match="vctrl_v"):
        model.step_response(params, 18, "pll", {"band": 2, "fine": 64, "phase_error_s": 1e-11}, 10)


def test_step_error_metric():
    measured = np.array([20.0, 10.0, 5.0, 2.5]) * PS
    assert model.step_error_pct(measured + 2 * PS, measured) == approx(10.0)
    assert model.step_error_pct(measured, measured) == 0.0
    with pytest.raises(ValueError):
        model.step_error_pct(measured[:-1], measured)
    with pytest.raises(ValueError):
        model.step_error_pct(measured, np.zeros(4))
    with pytest.raises(ValueError):
        model.step_error_pct(measured, np.array([20.0, np.nan, 5.0, 2.5]) * PS)


# reference steps mid-run

@pytest.mark.parametrize("step", [-6 * PS, 6 * PS])
@pytest.mark.parametrize("mode", ["injection", "pll"])
def test_a_reference_step_moves_the_error_read_at_its_cycle_by_exactly_the_step(params, mode, step):
    band, vctrl = on_frequency(params, 16)
    start = {"band": band, "fine": 64, "vctrl_v": vctrl, "phase_error_s": params.t_off_s}
    still = model.step_run(params, 16, mode, start, 6)["phase_error_s"]
    moved = model.step_run(params, 16, mode, start, 6, steps=[(3, step)])["phase_error_s"]
    assert list(moved[:3]) == list(still[:3])
    assert moved[3] - still[3] == approx(-step)
    # the loop then takes back part of the step, from the side it landed on
    assert abs(moved[5] - still[5]) < abs(step)
    assert np.sign(moved[5] - still[5]) == np.sign(-step)


def test_a_reference_step_outside_the_run_fails(params):
    band, vctrl = on_frequency(params, 16)
    start = {"band": band, "fine": 64, "vctrl_v": vctrl, "phase_error_s": 0.0}
    with pytest.raises(ValueError, match="outside"):
        model.step_run(params, 16, "pll", start, 6, steps=[(6, 1 * PS)])


@pytest.mark.parametrize("t_off", [6 * PS, -6 * PS])
def test_a_step_that_takes_back_a_crossing_takes_back_its_down_pulse(data, t_off):
    # an early ring whose reference moves 30 ps earlier lands late, and the
    # next cycle must remove a share of that near alpha_p, not a whole period of down pulse
    params = model.CornerParameters.from_dict({**data, "t_off_s": t_off})
    band, vctrl = on_frequency(params, 16)
    start = {"band": band, "fine": 64, "vctrl_v": vctrl, "phase_error_s": -20 * PS}
    errors = model.step_run(params, 16, "pll", start, 6, steps=[(1, -30 * PS)])["phase_error_s"]
    alpha = model.channel(params, 16).alpha_p
    landed, after = errors[1] - t_off, errors[2] - t_off
    assert landed > 8 * PS
    assert 0.5 * alpha * landed < landed - after < 2 * alpha * landed


def test_a_negative_t_off_start_rests_at_the_mark(data):
    params = model.CornerParameters.from_dict({**data, "t_off_s": -6 * PS})
    band, vctrl = on_frequency(params, 16)
    for error in (-6 * PS, 0.0, 4 * PS):
        start = {"band": band, "fine": 64, "vctrl_v": vctrl, "phase_error_s": error}
        errors = model.step_run(params, 16, "pll", start, 40)["phase_error_s"]
        assert np.max(np.abs(np.diff(errors))) < abs(error + 6 * PS) + 0.5 * PS
        assert errors[-1] == pytest.approx(-6 * PS, abs=0.5 * PS)


def test_a_later_reference_ends_the_up_pulse_of_a_negative_t_off(data):
    # with the mark before the null a late ring has up on at the edge; a reference that
    # moves later past its crossing ends that pulse and starts no down pulse
    params = model.CornerParameters.from_dict({**data, "t_off_s": -6 * PS})
    band, vctrl = on_frequency(params, 16)
    start = {"band": band, "fine": 64, "vctrl_v": vctrl, "phase_error_s": 3 * PS}
    errors = model.step_run(params, 16, "pll", start, 8, steps=[(1, 8 * PS)])["phase_error_s"]
    assert np.all(np.abs(errors) < 20 * PS)
    assert errors[-1] == pytest.approx(-6 * PS, abs=2 * PS)


# gains fitted to a record

def synthetic_record(alpha_p, alpha_i, drift, walk, cycles=30, start=25 * PS):
    reference = np.cumsum(np.concatenate([[0.0], walk * np.ones(cycles - 1)]))
    ring = np.empty(cycles)
    ring[0] = start
    total = 0.0
    for k in range(cycles - 1):
        error = ring[k] - reference[k]
        ring[k + 1] = ring[k] - alpha_p * error - alpha_i * total + drift
        total += error
    return ring, reference


def test_fitted_gains_recover_a_known_loop():
    ring, reference = synthetic_record(0.25, 0.01, 0.3 * PS, 1.5 * PS)
    fit = model.fit_pll_gains(ring, reference)
    assert fit["alpha_p"] == pytest.approx(0.25, rel=1e-4)
    assert fit["alpha_i"] == pytest.approx(0.01, rel=1e-4)
    assert fit["drift_s"] == pytest.approx(0.3 * PS, rel=1e-4)
    assert fit["cycles"] == 26
    doubled = model.fit_pll_gains(*synthetic_record(0.5, 0.01, 0.3 * PS, 1.5 * PS))
    assert doubled["alpha_p"] == pytest.approx(0.5, rel=1e-4)


def test_grid_offsets_of_a_walking_reference():
    edges = 1e-9 + np.arange(6) * 4e-9 + np.array([0, 2, 3, 3, 5, 8]) * PS
    assert model.grid_offsets(edges, 250e6) == approx(np.array([0, 2, 3, 3, 5, 8]) * PS)
    with pytest.raises(ValueError):
        model.grid_offsets(edges[::-1], 250e6)


@pytest.mark.parametrize("ring, reference, skip", [
    (np.zeros(6), np.zeros(6), 3),
    (np.zeros(30), np.zeros(29), 3),
    (np.r_[np.zeros(29), np.nan], np.zeros(30), 3),
    (np.zeros(30), np.zeros(30), -1),
])
def test_fitted_gains_refuse_a_short_or_garbled_record(ring, reference, skip):
    with pytest.raises(ValueError):
        model.fit_pll_gains(ring, reference, skip)


# plant noise

WHITE_ONLY = {"white_coefficient": 1e4, "flicker_coefficient": 0.0, "vctrl_noise_v2_hz": 0.0, "vctrl_flicker_v2": 0.0}
NOISE_CYCLES = 10000


def free_running_steps(params, n, noise, seed=1, cycles=NOISE_CYCLES):
    """Cycle-to-cycle change of the phase error of a free-running ring on frequency, s."""
    params = dataclasses.replace(params, droop_v_per_s=0.0)
    band, vctrl = on_frequency(params, n)
    plant = model.Plant(params, n, seed=seed, divider_drops=False, start={"vctrl_v": vctrl}, noise=noise)
    errors = np.array([plant.step(band, 64, False, False, False).phase_error_s for _ in range(cycles)])
    return np.diff(errors)


def test_plant_noise_has_the_rms_asked_for(data):
    # white frequency noise L = W / f^2 moves the crossing by sqrt(W T_ref) / f0 rms a reference cycle,
    # and the bias lines add Kvco^2 S_v / 2 to W
    params = model.CornerParameters.from_dict(dict(data, ring_noise=WHITE_ONLY))
    f0 = 18 * params.f_ref_hz
    expected = math.sqrt(WHITE_ONLY["white_coefficient"] / params.f_ref_hz) / f0
    steps = free_running_steps(params, 18, 1.0)
    assert np.std(steps) == pytest.approx(expected, rel=0.03)

    band, vctrl = on_frequency(params, 18)
    kvco = params.kvco(band, vctrl)
    lines = dict(WHITE_ONLY, white_coefficient=1e-9, vctrl_noise_v2_hz=2 * 1e4 / kvco**2)
    params = model.CornerParameters.from_dict(dict(data, ring_noise=lines))
    assert np.std(free_running_steps(params, 18, 1.0)) == pytest.approx(expected, rel=0.03)


def test_plant_noise_scale_doubles_the_rms(data):
    params = model.CornerParameters.from_dict(dict(data, ring_noise=WHITE_ONLY))
    single = np.std(free_running_steps(params, 18, 1.0))
    assert np.std(free_running_steps(params, 18, 2.0)) == pytest.approx(2 * single, rel=0.03)
    # a scale by mode takes the injection's with the pulse on, and the PLL's otherwise
    by_mode = np.std(free_running_steps(params, 18, {"pll": 2.0, "injection": 0.5}))
    assert by_mode == pytest.approx(2 * single, rel=0.03)
    assert np.all(free_running_steps(params, 18, 0.0, cycles=100) == 0)


def test_plant_noise_seeded(data):
    params = model.CornerParameters.from_dict(dict(data, ring_noise=WHITE_ONLY))
    first = free_running_steps(params, 18, 1.0, seed=3, cycles=200)
    assert np.array_equal(first, free_running_steps(params, 18, 1.0, seed=3, cycles=200))
    assert not np.allclose(first, free_running_steps(params, 18, 1.0, seed=4, cycles=200), rtol=0.01, atol=0)


def test_ring_noise_source_flicker_follows_one_over_f(data):
    # S_f = 2 F / f between the generator's corners, checked over 50 kHz to 2 MHz
    flicker = dict(WHITE_ONLY, white_coefficient=1e-12, flicker_coefficient=1e9)
    source = model.RingNoiseSource(flicker, 250e6, seed=5)
    samples = np.array([source.draw()[0] for _ in range(2**17)])
    freqs, density = signal.welch(samples, fs=250e6, nperseg=2**13)
    band = (freqs >= 50e3) & (freqs <= 2e6)
    assert np.mean(density[band] * freqs[band]) == pytest.approx(2 * flicker["flicker_coefficient"], rel=0.15)


@pytest.mark.parametrize("ring_noise, message", [
    (None, "ring noise"),
    ({"white_coefficient": 1e4, "flicker_coefficient": 0.0, "vctrl_noise_v2_hz": 0.0}, "vctrl_flicker_v2"),
    (dict(WHITE_ONLY, white_coefficient="1e4"), "white_coefficient"),
    (dict(WHITE_ONLY, vctrl_noise_v2_hz=-1e-17), "negative"),
])
def test_plant_noise_needs_a_whole_ring_noise(data, ring_noise, message):
    source = dict(data) if ring_noise is None else dict(data, ring_noise=ring_noise)
    params = model.CornerParameters.from_dict(source)
    with pytest.raises(ValueError, match=message):
        model.Plant(params, 18, divider_drops=False, noise=1.0)
    # without noise the plant needs none
    model.Plant(params, 18, divider_drops=False)


@pytest.mark.parametrize("noise", [-1.0, "1", float("nan"), {"pll": 1.0}, {"pll": 1.0, "injection": 1.0, "search": 0}])
def test_plant_refuses_a_garbled_noise_scale(data, noise):
    params = model.CornerParameters.from_dict(dict(data, ring_noise=WHITE_ONLY))
    with pytest.raises(ValueError):
        model.Plant(params, 18, divider_drops=False, noise=noise)


def test_plant_pump_uses_the_pfd_window(data):
    # the pump's window is the PFD's own, centred on the PFD's zero plus its offset; the pulse keeps
    # the injection's window in the ring's phase
    params = model.CornerParameters.from_dict(dict(data, pfd_delta_s=3e-12, pfd_window_offset_s=1e-12))
    band, vctrl = on_frequency(params, 18)

    def first(error, pump):
        plant = model.Plant(params, 18, divider_drops=False, start={"vctrl_v": vctrl, "phase_error_s": error})
        result = plant.step(band, 64, pump, False, not pump)
        return result.early, result.late

    centre = params.t_off_s + 1e-12
    assert first(centre + 3.5 * PS, True) == (False, True)
    assert first(centre + 2.5 * PS, True) == (False, False)
    assert first(centre - 2.5 * PS, True) == (False, False)
    assert first(centre - 3.5 * PS, True) == (True, False)
    assert first(params.t_off_s + params.delta_s - 0.5 * PS, False) == (False, False)
    with pytest.raises(ValueError, match="pfd_window_offset_s"):
        model.CornerParameters.from_dict(dict(data, pfd_delta_s=3e-12))
    with pytest.raises(ValueError, match="pfd_delta_s"):
        model.CornerParameters.from_dict(dict(data, pfd_delta_s=0.0, pfd_window_offset_s=0.0))


def test_noise_scale_reaches_the_jitter_asked_for(data):
    params = model.CornerParameters.from_dict(dict(data, ring_noise=dataclasses.asdict(NOISE)))
    for mode, target in (("pll", 6e-12), ("injection", 3.5e-12)):
        scale = model.noise_scale(params, 16, mode, target)
        scaled = model.RingNoise(**{key: value * scale**2 for key, value in dataclasses.asdict(NOISE).items()})
        assert model.random_jitter(params, 16, mode, scaled)["total_s"] == approx(target, rel=1e-3)
    with pytest.raises(ValueError):
        model.noise_scale(params, 16, "pll", 1e-16)


@pytest.mark.parametrize("scale", [1.0, 0.5])
def test_plant_pll_phase_error_has_the_model_jitter(scale):
    # the PLL's error at the PFD is the ring's noise through the oscillator transfer, which the model
    # integrates. the plant runs about 5% above the model at tt, so 10% is allowed.
    params = model.CornerParameters.load(CASE.parent / "corners" / "tt.json")
    band, vctrl = on_frequency(params, 16)
    plant = model.Plant(params, 16, seed=2, divider_drops=False, start={"vctrl_v": vctrl}, noise=scale)
    errors = np.array([plant.step(band, 64, True, False, False).phase_error_s for _ in range(6000)])[500:]
    sources = model.random_jitter(params, 16, "pll")["by_source_s"]
    expected = scale * math.hypot(sources["ring"], sources["vctrl"])
    assert np.std(errors) == pytest.approx(expected, rel=0.10)
