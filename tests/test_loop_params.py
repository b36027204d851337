import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import beta_bench  # noqa: E402
import divider_bench  # noqa: E402
import loop_params  # noqa: E402
import noise_bench  # noqa: E402
import pfd_bench  # noqa: E402
import pump_bench  # noqa: E402
from lynlock import model, spice  # noqa: E402

PS = 1e-12
POINTS = np.array([0.19, 0.23, 0.27])
TABLE = np.array([[9.0, 7.2, 5.6], [6.9, 5.5, 4.2], [5.4, 4.3, 3.3], [4.5, 3.6, 2.7], [3.8, 3.0, 2.3],
                  [3.3, 2.6, 2.0], [2.9, 2.3, 1.7], [2.6, 2.1, 1.6]])
CHANNELS = [{"n": 18, "band": 2, "vctrl": 0.2208, "trim": 7, "mode": "injection"},
            {"n": 16, "band": 2, "vctrl": 0.2398, "trim": 7, "mode": "fallback"}]


def presets_data():
    return {"trim": 7, "law": np.zeros((3, 3)), "table": (POINTS, TABLE)}


def case(n, band, slope=0.5, hold_early=5e-4):
    phase = np.array([-14, -9.7, -5.4, 0.0, 4.0, 7.9, 11.6]) * PS
    return {"n": n, "band": band, "null": -1.8 * PS, "pull_phase": phase, "pull_shift": -0.3 * phase,
            "beta_early_low": 0.12, "beta_late_low": 0.40, "hold_early": hold_early, "hold_late": 1.4e-3,
            "marker_slope": slope, "marker_intercept": -3 * PS}


@pytest.fixture()
def stubs(monkeypatch):
    calls = {"cases": [], "divider": [], "ends": [], "noise": []}

    def pump(folder, corner, data=None, model_only=False):
        calls["pump_model_only"] = model_only
        data.update({"preset_v": 0.232, "window_v": (0.185, 0.395), "icp_a": 1.9e-6,
                     "icp_vctrl_v": np.linspace(0.185, 0.395, 5), "icp_curve_a": np.full(5, 1.9e-6),
                     "prop_resistance_ohm": 24.8e3, "loop_cap_f": 5e-12, "droop_v_per_s": -1.5,
                     "ring_gain_vbp_ratio": 0.40})
        return {"pump_up_ua": 1.9}

    def pfd(folder, corner, phases):
        assert max(abs(p) for p in phases) <= 20
        return {"window_delta_early_ps": 5.0, "window_delta_late_ps": 6.0, "pfd_fb_to_dn_ps": 55.0}

    def divider(folder, corner, vctrl):
        calls["divider"].append(vctrl)
        return {"div_typical_counts_ok": 1.0, "div_in_to_fb_ps": 63.0}

    def channel_case(folder, corner, n, band, vctrl, trim, basin=()):
        calls["cases"].append((n, band, vctrl, trim))
        calls["basin"] = basin
        found = case(n, band)
        found["basin_phase"] = np.array([-20.0, 28.0, 40.0]) * PS
        found["basin_shift"] = np.array([-0.5, -8.0, -6.0]) * PS
        return found

    def fine_ends(folder, corner, law, band, vctrl, frequency):
        calls["ends"].append((band, vctrl))
        assert frequency == pytest.approx(np.interp(vctrl, POINTS, TABLE[band]) * 1e9)
        return np.array([4.4, 4.3, 4.2])

    monkeypatch.setattr(pump_bench, "measure", pump)
    monkeypatch.setattr(pfd_bench, "measure", pfd)
    monkeypatch.setattr(divider_bench, "path_delay", divider)
    monkeypatch.setattr(beta_bench, "channel_case", channel_case, raising=False)
    monkeypatch.setattr(loop_params, "fine_ends", fine_ends)
    def noise(folder, corner, ring, pump, coarse, channels_n):
        calls["noise"].append((ring, pump, coarse, channels_n))
        return {"ring_noise_white_coefficient": 100.0, "ring_noise_flicker_coefficient": 1e8,
                "ring_noise_vctrl_noise_v2_hz": 1e-17, "ring_noise_vctrl_flicker_v2": 1e-12}

    monkeypatch.setattr(noise_bench, "measure", noise)
    return calls


def test_inputs_are_corner_parameters_written_in_the_folder(stubs, tmp_path):
    inputs = loop_params.measure(tmp_path, "tt", CHANNELS, presets_data())
    params = model.CornerParameters.load(tmp_path / "model_inputs.json")
    assert json.loads((tmp_path / "model_inputs.json").read_text()) == inputs
    assert params.band_hz[2][1] == pytest.approx(4.3e9)
    assert params.loop_delay_s == pytest.approx(118 * PS)
    assert params.vctrl_window_v == (0.19, 0.27)
    assert params.divider_max_hz is None
    assert inputs["window_centre_s"] == pytest.approx(0.5 * PS)
    assert inputs["marker_slope"] == 0.5
    assert params.delta_s == pytest.approx(5.5 * PS / 0.5)
    assert inputs["ring_noise"]["white_coefficient"] == 100.0


def test_only_injection_channels_get_a_beta_case_and_the_presets_are_reused(stubs, tmp_path):
    loop_params.measure(tmp_path, "ss_hot", CHANNELS, presets_data())
    assert stubs["cases"] == [(18, 2, 0.2208, 7)]
    assert stubs["ends"] == [(2, 0.2208)]
    # the divider's delay at the preset vctrl
    assert stubs["divider"] == [0.232]


def test_the_noise_run_takes_the_presets_table_as_coarse_and_this_folders_pump(stubs, tmp_path):
    loop_params.measure(tmp_path, "tt", CHANNELS, presets_data())
    (ring, pump, coarse, channels_n), = stubs["noise"]
    assert coarse is True and channels_n == (18,)
    assert np.array_equal(ring["table_ghz"], TABLE) and np.array_equal(ring["vctrl"], POINTS)
    assert np.array_equal(ring["law"], presets_data()["law"])
    assert pump["window_v"] == (0.185, 0.395)


def test_a_divider_that_miscounts_fails_the_inputs(stubs, monkeypatch, tmp_path):
    monkeypatch.setattr(divider_bench, "path_delay", lambda folder, corner, vctrl: {"div_typical_counts_ok": 0.0,
                                                                                      "div_in_to_fb_ps": 63.0})
    with pytest.raises(spice.SimulationError, match="miscounted"):
        loop_params.measure(tmp_path, "tt", CHANNELS, presets_data())


def test_the_pump_is_measured_for_the_model_alone(stubs, tmp_path):
    loop_params.measure(tmp_path, "tt", CHANNELS, presets_data())
    assert stubs["pump_model_only"] is True


def test_noise_only_at_tt(stubs, tmp_path):
    assert "ring_noise" not in loop_params.measure(tmp_path, "ff_cold", CHANNELS, presets_data())


def test_fine_span_of_an_unmeasured_band_scales_with_frequency():
    spans, measured = loop_params.fine_table({2: np.array([4.4, 4.3, 4.2])}, POINTS, TABLE)
    assert measured == [2]
    assert spans[2] == pytest.approx(0.2 / 4.3)
    assert spans[0] == pytest.approx(0.2 / 4.3 * 7.2 / 4.3)
    assert spans[7] == pytest.approx(0.2 / 4.3 * 2.1 / 4.3)


def test_the_nearest_measured_band_serves_in_both_orders():
    ends = {1: np.array([6.0, 5.5, 5.0]), 4: np.array([3.1, 3.0, 2.9])}
    for order in (ends, dict(reversed(list(ends.items())))):
        spans, _ = loop_params.fine_table(order, POINTS, TABLE)
        assert spans[2] == pytest.approx(1.0 / 5.5 * 4.3 / 5.5)
        assert spans[3] == pytest.approx(0.2 / 3.0 * 3.6 / 3.0)


def test_the_pull_is_the_case_with_the_least_fast_side_hold():
    weak, strong = case(18, 2, slope=0.4, hold_early=3e-4), case(14, 4, slope=0.6, hold_early=6e-4)
    assert loop_params.pull_case([weak, strong]) is weak
    assert loop_params.pull_case([strong, weak]) is weak


@pytest.mark.parametrize("key", ["trim", "law", "table"])
def test_missing_presets_data_fails(stubs, tmp_path, key):
    data = presets_data()
    del data[key]
    with pytest.raises(ValueError, match=key):
        loop_params.measure(tmp_path, "tt", CHANNELS, data)


@pytest.mark.parametrize("key", loop_params.CHANNEL_KEYS)
def test_a_channel_without_a_key_fails(stubs, tmp_path, key):
    channels = [dict(CHANNELS[0]), CHANNELS[1]]
    del channels[0][key]
    with pytest.raises(ValueError, match=key):
        loop_params.measure(tmp_path, "tt", channels, presets_data())


def test_no_channel_or_no_injection_channel_fails(stubs, tmp_path):
    with pytest.raises(ValueError, match="no loop channels"):
        loop_params.measure(tmp_path, "tt", [], presets_data())
    with pytest.raises(ValueError, match="no injection channel"):
        loop_params.measure(tmp_path, "tt", [CHANNELS[1]], presets_data())


def test_a_garbled_band_table_fails(stubs, tmp_path):
    with pytest.raises(ValueError, match="band table"):
        loop_params.measure(tmp_path, "tt", CHANNELS, presets_data() | {"table": (POINTS, TABLE[:, ::-1])})
    with pytest.raises(ValueError, match="band table"):
        loop_params.measure(tmp_path, "tt", CHANNELS, presets_data() | {"table": (POINTS, TABLE[:7])})


def test_a_failed_bench_fails_the_inputs(stubs, monkeypatch, tmp_path):
    def broken(folder, corner, phases):
        raise spice.SimulationError("pfd_tt: ngspice failed (timestep too small)")
    monkeypatch.setattr(pfd_bench, "measure", broken)
    with pytest.raises(spice.SimulationError):
        loop_params.measure(tmp_path, "tt", CHANNELS, presets_data())
    assert not (tmp_path / "model_inputs.json").exists()


def test_fine_ends_run_the_codes_upward(monkeypatch):
    seen = {}

    def sized(folder, corner, name, vbps, vbns, bands, fines, guess):
        seen["fines"], seen["guess"] = list(fines), np.asarray(guess)
        return np.array([[4.6, 0.25, 1.0, 0.0], [4.5, 0.25, 1.0, 0.0], [4.4, 0.25, 1.0, 0.0]])

    monkeypatch.setattr(loop_params.ring_bench, "sized", sized)
    law = np.array([[0.17, 0.40, 1e-5], [0.29, 0.30, 2e-5]])
    ends = loop_params.fine_ends("/nonexistent", "tt", law, 2, 0.22, 4.5e9)
    assert seen["fines"] == [0, 64, 127] and list(ends) == [4.6, 4.5, 4.4]
    assert seen["guess"][0] > seen["guess"][1] > seen["guess"][2]


def test_the_pull_curve_reaches_across_the_basin(stubs, tmp_path):
    inputs = loop_params.measure(tmp_path, "tt", CHANNELS, presets_data())
    assert stubs["basin"] == beta_bench.BASIN_TARGETS
    phase = np.array(inputs["pull_phase_s"])
    assert np.all(np.diff(phase) > 0)
    assert phase[0] == pytest.approx(-20 * PS) and phase[-1] == pytest.approx(40 * PS)
    # the early basin edge turns the shift's sign
    assert inputs["pull_shift_s"][0] == pytest.approx(-0.5 * PS)


def test_a_basin_pulse_beside_a_case_pulse_is_left_out():
    found = case(18, 2)
    found["basin_phase"] = np.array([-14.2, 30.0]) * PS
    found["basin_shift"] = np.array([9.0, -9.0]) * PS
    phase, shift = beta_bench.pull_curve(found)
    assert phase.size == len(found["pull_phase"]) + 1
    assert 9.0 * PS not in shift
    assert phase[-1] == pytest.approx(30 * PS) and shift[-1] == pytest.approx(-9 * PS)


def test_a_garbled_basin_fails():
    found = case(18, 2)
    found["basin_phase"] = np.array([30.0]) * PS
    found["basin_shift"] = np.array([-9.0, -8.0]) * PS
    with pytest.raises(ValueError):
        beta_bench.pull_curve(found)


def test_anchored_table_passes_through_each_channel_frequency():
    points = np.array([0.19, 0.23, 0.27])
    table = np.array([[5.0 - 0.1 * b, 4.4 - 0.1 * b, 3.9 - 0.1 * b] for b in range(8)])
    channels = [{"band": 2, "vctrl": 0.2208, "frequency_hz": 4.5e9},
                {"band": 2, "vctrl": 0.2398, "frequency_hz": 4.0e9},
                {"band": 5, "vctrl": 0.25, "frequency_hz": 3.7e9},
                {"band": 6, "vctrl": 0.21}]
    grid, rows, offsets = loop_params.anchored_table(points, table, channels)
    assert list(grid) == [0.19, 0.2208, 0.23, 0.2398, 0.25, 0.27]
    for channel in channels[:3]:
        assert np.interp(channel["vctrl"], grid, rows[channel["band"]]) * 1e9 == pytest.approx(channel["frequency_hz"])
        before = np.interp(channel["vctrl"], points, table[channel["band"]]) * 1e9
        assert offsets[(channel["band"], channel["vctrl"])] == pytest.approx(before / channel["frequency_hz"] - 1)
    for band in (0, 6, 7):
        assert np.allclose(np.interp(grid, points, table[band]), rows[band])
    assert len(offsets) == 3


def test_anchored_table_without_anchors_and_outside_the_table():
    points = np.array([0.19, 0.23, 0.27])
    table = np.ones((8, 3)) * np.array([5.0, 4.4, 3.9])
    grid, rows, offsets = loop_params.anchored_table(points, table, [{"band": 1, "vctrl": 0.2}])
    assert offsets == {} and np.array_equal(grid, points) and np.array_equal(rows, table)
    with pytest.raises(ValueError, match="outside"):
        loop_params.anchored_table(points, table, [{"band": 1, "vctrl": 0.3, "frequency_hz": 3e9}])
