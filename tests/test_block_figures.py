import json
import math
import re
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import beta_bench  # noqa: E402
import blocks  # noqa: E402
import channels  # noqa: E402
import divider_bench  # noqa: E402
import pfd_bench  # noqa: E402
import ring_bench  # noqa: E402
from lynlock import spice  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS


# fine range in every band

def test_fine_ranges_known_answer():
    spans, below, above = ring_bench.fine_ranges([[4.12, 4.0, 3.9], [2.02, 2.0, 1.99]])
    assert spans == pytest.approx([0.055, 0.015])
    assert below == pytest.approx([0.03, 0.01])
    assert above == pytest.approx([0.025, 0.005])


@pytest.mark.parametrize("ends", [[[3.9, 4.0, 4.12]], [[4.1, 4.0, 4.05]], [[4.1, np.nan, 3.9]], [[4.1, 4.0]], []])
def test_fine_ranges_refuses_swapped_or_garbled_ends(ends):
    with pytest.raises(ValueError):
        ring_bench.fine_ranges(ends)


def test_segment_lengths_from_one_value_or_a_list():
    assert ring_bench.holds_for(1e-9, 4) == [1e-9] * 3
    assert ring_bench.holds_for([1e-9, 2e-9], 3) == [1e-9, 2e-9]
    with pytest.raises(ValueError):
        ring_bench.holds_for([1e-9], 3)


# span and relative gain of a band

def test_band_shape_of_a_straight_band_known_answer():
    points = np.array(ring_bench.VCTRL)
    span, gain = ring_bench.band_shape(points, 5.0 - 10.0 * points)
    assert span == pytest.approx(3.1 / 2.3 - 1)
    assert gain == pytest.approx(10.0 / 2.7)


def test_band_shape_reads_an_exponential_band_at_its_own_gain():
    points = np.array(ring_bench.VCTRL)
    span, gain = ring_bench.band_shape(points, 3.5 * np.exp(-6.4 * (points - 0.23)))
    assert gain == pytest.approx(6.4, rel=0.005)
    assert span == pytest.approx(np.exp(6.4 * 0.08) - 1)


def test_band_shape_gives_a_band_that_speeds_up_a_negative_gain():
    points = np.array(ring_bench.VCTRL)
    assert ring_bench.band_shape(points, 1.0 + 10.0 * points)[1] == pytest.approx(-10.0 / 3.3)


@pytest.mark.parametrize("row", [[4.5, 4.0, 3.5, 3.0], [4.5, 4.0, np.nan, 3.0, 2.7], [4.5, 4.0, 0.0, 3.0, 2.7]])
def test_band_shape_refuses_a_garbled_band(row):
    with pytest.raises(ValueError):
        ring_bench.band_shape(ring_bench.VCTRL, row)


# injection pull

def pull(phase, null=-2.5 * PS, early=0.15, late=0.35):
    error = np.asarray(phase) - null
    return np.where(error < 0, -early * error, -late * error)


def pulses(targets, null=-2.5 * PS, early=0.15, late=0.35, offset=0.0):
    # the first pulse at the null plus `offset`, then each pulse at its target from the null
    phases = [null + offset + target * PERIOD for target in targets]
    return [{"index": k, "target": target, "phase": phase, "shift": float(pull(phase, null, early, late)),
             "period": PERIOD} for k, (target, phase) in enumerate(zip(targets, phases))]


def test_null_found_between_the_pulses_that_change_sign():
    phase = np.array([-20, -10, -1, 4, 12]) * PS
    assert beta_bench.null_of(phase, pull(phase, late=0.15)) == pytest.approx(-2.5 * PS)
    # an unequal pull bends at the null, so the line between its neighbours misses it
    assert beta_bench.null_of(phase, pull(phase)) == pytest.approx((-10 + 9 * 1.125 / (1.125 + 0.525)) * PS)


def test_null_does_not_depend_on_the_order_of_the_pulses():
    phase = np.array([12, -1, -20, 4, -10]) * PS
    expected = beta_bench.null_of(np.sort(phase), pull(np.sort(phase)))
    assert beta_bench.null_of(phase, pull(phase)) == pytest.approx(expected)
    assert beta_bench.null_of(phase[::-1], pull(phase[::-1])) == pytest.approx(expected)


def test_null_skips_the_unstable_reversal_on_the_early_side():
    phase = np.array([-40, -30, -10, 5]) * PS
    shift = np.array([-2, 1.5, 1.5, -3]) * PS
    null = beta_bench.null_of(phase, shift)
    assert -10 * PS < null < 5 * PS


@pytest.mark.parametrize("shift", [[1, 2, 3], [-1, -2, -3], [-1, 0.5, 2]])
def test_a_pull_without_a_stable_null_is_refused(shift):
    with pytest.raises(ValueError):
        beta_bench.null_of(np.array([-10, 0, 10]) * PS, np.array(shift) * PS)


@pytest.mark.parametrize("phase, shift", [([0.0], [0.0]), ([0.0, np.nan], [1.0, -1.0]), ([0.0, 1.0], [1.0])])
def test_a_garbled_pull_is_refused(phase, shift):
    with pytest.raises(ValueError):
        beta_bench.null_of(np.array(phase), np.array(shift))


def test_pull_figures_give_each_side_its_own_beta_and_hold():
    rows = pulses(beta_bench.CASE_TARGETS)
    figures = beta_bench.pull_figures(rows, 18)
    assert figures["null"] == pytest.approx(-2.5 * PS)
    assert figures["beta_early_low"] == pytest.approx(0.15)
    assert figures["beta_late_low"] == pytest.approx(0.35)
    early_hold = 0.15 * (PERIOD / 16) / (18 * PERIOD)
    late_hold = 0.35 * (PERIOD / 16) / (18 * PERIOD)
    assert figures["hold_early"] == pytest.approx(early_hold)
    assert figures["hold_late"] == pytest.approx(late_hold)


def test_pull_figures_follow_a_swapped_side():
    figures = beta_bench.pull_figures(pulses(beta_bench.CASE_TARGETS, early=0.4, late=0.1), 14)
    assert figures["beta_early_low"] == pytest.approx(0.4)
    assert figures["beta_late_low"] == pytest.approx(0.1)
    assert figures["hold_early"] > figures["hold_late"]


def test_pull_figures_refuse_a_missing_side():
    with pytest.raises(ValueError):
        beta_bench.pull_figures(pulses((0.0, 1 / 24, 1 / 16)), 18)


def test_pull_figures_refuse_a_pulse_beyond_an_eighth_of_a_period():
    with pytest.raises(ValueError):
        beta_bench.pull_figures(pulses((0.0, -1 / 24, 1 / 24, 1 / 6)), 18)


def test_planned_offsets_put_each_pulse_on_its_target():
    targets = beta_bench.CASE_TARGETS
    offsets = beta_bench.plan_offsets(targets, PERIOD)
    phase, phases = 0.0, [0.0]
    for k in range(1, len(targets)):
        shift = -(0.15 if phase < 0 else 0.35) * phase
        phase = phase + shift + beta_bench.DRIFT - (offsets[k] - offsets[k - 1]) * PERIOD
        phases.append(phase)
    assert np.allclose(phases, np.array(targets) * PERIOD, atol=1e-16)
    assert offsets[1] > 0 > -offsets[1]


def test_planned_offsets_start_at_the_null():
    with pytest.raises(ValueError):
        beta_bench.plan_offsets((1 / 24, 0.0), PERIOD)


def test_trim_is_not_cached():
    assert not hasattr(beta_bench, "fingerprint")
    assert "trim.json" not in pathlib.Path(beta_bench.__file__).read_text()


# divider ceiling

@pytest.mark.parametrize("limit", [5.3e9, 7.9e9])
def test_highest_count_brackets_the_limit(limit):
    highest, tried = divider_bench.highest_count(lambda f: f <= limit, 3.5e9, 12e9, halvings=6)
    assert highest <= limit < highest * (12 / 3.5) ** (1 / 64)
    assert len(tried) == 8


def test_highest_count_stops_at_the_probe_when_it_counts():
    assert divider_bench.highest_count(lambda f: True, 3.5e9, 6e9) == (6e9, [(6e9, True)])


def test_highest_count_is_zero_when_nothing_counts():
    assert divider_bench.highest_count(lambda f: False, 3.5e9, 6e9)[0] == 0.0


# pfd clock to output

def test_following_within_known_delay_and_missing_edge():
    rises = np.array([1.0, 5.03]) * 1e-9
    assert pfd_bench.following_within(rises, 5.0e-9) == pytest.approx(30 * PS)
    with pytest.raises(ValueError):
        pfd_bench.following_within(rises, 2.0e-9)


# channels

POINTS = np.array([0.19, 0.21, 0.23, 0.25, 0.27])


def band_rows(*tops):
    # each band falls 10% across the window, linear in vctrl
    return np.array([[top * (1 - 0.1 * k / 4) for k in range(5)] for top in tops]) * 1e9


def test_keep_band_takes_the_vctrl_nearest_the_centre():
    table = band_rows(4.6, 4.2)
    band, vctrl = channels.keep_band(POINTS, table, 4.4e9, (0.19, 0.27))
    assert band == 0
    assert vctrl == pytest.approx(0.19 + 0.08 * (0.2 / 0.46))
    band, vctrl = channels.keep_band(POINTS, table, 4.0e9, (0.19, 0.27))
    assert band == 1


def test_keep_band_with_the_bands_listed_either_way_round():
    # the same two candidates, nearer the centre in band 1 this time
    table = band_rows(4.48, 4.1)
    assert channels.keep_band(POINTS, table, 4.05e9, (0.19, 0.27))[0] == 1
    table = band_rows(4.2, 4.06)
    assert channels.keep_band(POINTS, table, 4.0e9, (0.19, 0.27))[0] == 0


def test_keep_band_refuses_a_channel_that_no_band_reaches():
    with pytest.raises(ValueError):
        channels.keep_band(POINTS, band_rows(4.6, 4.2), 5.0e9, (0.19, 0.27))
    with pytest.raises(ValueError):
        channels.keep_band(POINTS, band_rows(4.6, 4.2)[:, ::-1], 4.4e9, (0.19, 0.27))


def test_gain_at_reads_the_slope_with_its_sign():
    row = band_rows(4.0)[0]
    assert channels.gain_at(POINTS, row, 0.22) == pytest.approx(-0.4e9 / 0.08)


def test_fine_life_takes_the_side_that_the_droop_walks():
    rising = channels.fine_life(0.02, 0.01, 6.0, 1e3)
    falling = channels.fine_life(0.02, 0.01, 6.0, -1e3)
    assert rising == pytest.approx(0.02 * 56 / 64 / 6e3)
    assert falling == pytest.approx(0.01 * 55 / 63 / 6e3)
    assert channels.fine_life(0.02, 0.01, 6.0, 0.0) == math.inf
    with pytest.raises(ValueError):
        channels.fine_life(0.02, -0.01, 6.0, -1e3)


def test_current_at_refuses_vctrl_outside_the_curve():
    assert channels.current_at([0.2, 0.3], [1e-6, 2e-6], 0.25) == pytest.approx(1.5e-6)
    with pytest.raises(ValueError):
        channels.current_at([0.2, 0.3], [1e-6, 2e-6], 0.31)


def ring_data(spans):
    table = band_rows(5.6, 4.9, 4.3, 3.8, 3.4, 3.0, 2.7, 2.4) / 1e9
    spans = np.asarray(spans, dtype=float)
    return {"vctrl": POINTS, "table_ghz": table, "fine_range": spans, "fine_below": spans / 2,
            "fine_above": spans / 2}


def pump_data(droop=-2e3):
    return {"window_v": (0.18, 0.40), "preset_v": 0.23, "icp_vctrl_v": np.linspace(0.18, 0.40, 23),
            "icp_curve_a": np.full(23, 2e-6), "prop_resistance_ohm": 25e3, "loop_cap_f": 5e-12,
            "droop_v_per_s": droop}


def test_channel_figures_pick_the_worst_channel_both_ways_round():
    narrow_fast = channel_and_life([0.04, 0.01, 0.04, 0.04, 0.04, 0.04, 0.04, 0.04])
    narrow_slow = channel_and_life([0.04, 0.04, 0.04, 0.01, 0.04, 0.04, 0.04, 0.04])
    assert narrow_fast[0] == 18
    assert narrow_slow[0] in (14, 15)
    assert narrow_fast[1] == pytest.approx(narrow_slow[1], rel=0.5)


def channel_and_life(spans):
    figures, rows = channels.channel_figures(ring_data(spans), pump_data())
    lives = {n: row["life"] for n, row in rows.items()}
    assert figures["fine_life_min_ms"] == pytest.approx(min(lives.values()) * 1e3)
    assert figures["fine_life_min_channel"] == min(lives, key=lives.get)
    return figures["fine_life_min_channel"], figures["fine_life_min_ms"]


def test_channel_figures_residual_is_the_preset_frequency_against_the_channel():
    figures, rows = channels.channel_figures(ring_data([0.04] * 8), pump_data())
    table = ring_data([0.04] * 8)["table_ghz"] * 1e9
    for n, row in rows.items():
        assert row["residual"] == pytest.approx(table[row["band"], 2] / (n * 250e6) - 1)
    assert figures["residual_max_pct"] == pytest.approx(100 * max(abs(r["residual"]) for r in rows.values()))


# combined figures

def test_window_in_ring_phase_scales_by_the_marker_slope():
    figures = {"window_delta_early_ps": 6.0, "window_delta_late_ps": 8.0}
    case = {"marker_slope": 0.5, "marker_intercept": 3 * PS, "null": -2 * PS}
    (delta, offset), = blocks.window_in_ring_phase([case], figures)
    assert delta == pytest.approx(14 * PS)
    assert offset == pytest.approx((1 * PS - 3 * PS) / 0.5 + 2 * PS)


def test_loop_delay_adds_the_divider_path_and_the_pfd():
    assert blocks.loop_delay({"div_in_to_fb_ps": 62.0, "pfd_fb_to_dn_ps": 25.0}) == pytest.approx(87 * PS)
    with pytest.raises(KeyError):
        blocks.loop_delay({"div_in_to_fb_ps": 62.0})


def test_combine_leaves_out_what_was_not_measured():
    figures, inputs = blocks.combine({"divider_max_ghz": 7.5}, {}, "tt")
    assert inputs == {"corner": "tt", "f_ref_hz": 250e6, "divider_max_hz": 7.5e9}


def test_corner_file_is_json_with_its_generator_first():
    import json
    import corner_parameters

    text = corner_parameters.dump({"generated_by": "python3 benches/corner_parameters.py --corner tt", "corner": "tt",
                                   "band_hz": [[4e9, 3.9e9], [3e9, 2.9e9]]})
    document = json.loads(text)
    assert list(document)[0] == "generated_by"
    assert document["band_hz"][1] == [3e9, 2.9e9]
    assert len(text.splitlines()) == 5


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_committed_corner_files_hold_the_shared_keys(corner):
    import json

    path = pathlib.Path(__file__).resolve().parent / "cases" / "corners" / f"{corner}.json"
    document = json.loads(path.read_text())
    assert list(document)[0] == "generated_by" and corner in document["generated_by"]
    assert document["corner"] == corner
    assert len(document["band_hz"]) == 8 and all(len(row) == len(document["vctrl_points_v"]) for row in document["band_hz"])
    assert all(np.all(np.diff(row) < 0) for row in document["band_hz"])
    assert len(document["fine_step"]) == 8 and len(document["fine_range"]) == 8
    phase = np.array(document["pull_phase_s"])
    shift = np.array(document["pull_shift_s"])
    assert np.all(np.diff(phase) > 0) and np.any(phase < 0) and np.any(phase > 0)
    # restoring within a 16th of a period each side; further out the curve reaches the basin's edge
    near = np.abs(phase) < 1 / (18 * 250e6) / 16 + 1e-12
    assert np.all(shift[near & (phase < -2e-12)] > 0) and np.all(shift[near & (phase > 2e-12)] < 0)
    assert phase[0] < -18e-12 and phase[-1] > 40e-12
    assert 0 < document["beta_early"] < 1 and 0 < document["beta_late"] < 1
    low, high = document["vctrl_window_v"]
    assert low < document["vctrl_preset_v"] < high


def test_model_bench_gives_no_jitter_without_ring_noise(tmp_path, monkeypatch, capsys):
    import model_bench
    data = json.loads((pathlib.Path(__file__).resolve().parent / "cases" / "corners" / "tt.json").read_text())
    data.pop("ring_noise")
    source = tmp_path / "tt.json"
    source.write_text(json.dumps(data))
    monkeypatch.setattr(model_bench, "cold_start_figures", lambda inputs, folder: {"lock_time_us": 2.5})
    figures = model_bench.measure_model(source, tmp_path)
    assert not any(name.startswith("rj_") for name in figures)
    assert 8 < figures["bw_min_mhz"] <= figures["bw_max_mhz"] < 25
    assert "no jitter estimate" in capsys.readouterr().out


def test_model_bench_fails_on_a_garbled_input(tmp_path):
    import model_bench
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt"}')
    with pytest.raises(ValueError):
        model_bench.measure_model(broken, tmp_path)


# trim search

def judge_from(table, calls):
    def judge(code):
        calls.append(code)
        return table[code]
    return judge


def test_trim_keeps_the_top_code_when_it_misses_the_target():
    calls = []
    code, betas = beta_bench.search_code(judge_from([0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.21, 0.22], calls))
    assert (code, calls) == (7, [7])
    assert betas == {7: 0.22}


@pytest.mark.parametrize("table, expected", [
    ([0.1, 0.15, 0.2, 0.25, 0.28, 0.33, 0.4, 0.5], 4),
    ([0.1, 0.15, 0.2, 0.25, 0.26, 0.31, 0.4, 0.5], 5),
    ([0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7], 0),
])
def test_trim_bisection_finds_the_code_nearest_the_target(table, expected):
    calls = []
    code, betas = beta_bench.search_code(judge_from(table, calls))
    assert code == expected
    assert len(calls) == 4 and calls[0] == 7
    assert all(betas[c] == table[c] for c in calls)


# null from two pulses, spacing and start of the divider buffer

def probe(phases, shifts):
    return [{"phase": p * PS, "shift": s * PS, "period": PERIOD} for p, s in zip(phases, shifts)]


def test_line_null_known_answer_in_both_orders():
    assert beta_bench.line_null(probe([-4, 2], [1.5, -0.9])) == pytest.approx(-0.25 * PS)
    assert beta_bench.line_null(probe([2, -4], [-0.9, 1.5])) == pytest.approx(-0.25 * PS)
    # both pulses late of the null
    assert beta_bench.line_null(probe([-5, 0], [-0.5, -2.5])) == pytest.approx(-6.25 * PS)


@pytest.mark.parametrize("phases, shifts", [([0.0], [1.0]), ([0, 1, 2], [1, 0, -1]), ([-4, 2], [1.0, 1.0]),
                                            ([-4, np.nan], [1.0, -1.0]), ([-1, 0], [0.1, 0.099])])
def test_line_null_refuses_garbled_or_distant_pulses(phases, shifts):
    with pytest.raises(ValueError):
        beta_bench.line_null(probe(phases, shifts))


@pytest.mark.parametrize("period", [222 * PS, 286 * PS, 330 * PS])
def test_pulse_spacing_leaves_room_for_the_fits(period):
    spacing = beta_bench.pulse_spacing(period)
    room = spacing * period - beta_bench.PULSE_SPAN - beta_bench.SETTLE - beta_bench.GUARD
    least = (beta_bench.FIT_PERIODS + beta_bench.PLAN_MARGIN) * period
    assert least <= room < least + period


def test_divider_buffer_starts_with_the_swing_of_stage_one():
    law = np.array([[0.19, 0.36], [0.27, 0.44]])
    deck = beta_bench.ring_deck(spice.header("tt"), law, 2, 0.23, [], [(0.0, 0)], 1e-9)
    start = {name: float(value) for name, value in re.findall(r"(?m)^\.ic v\((\S+)\)=(\S+)", deck)}
    assert start["s1p"] > start["s1n"]
    assert start["xbufdiv.gp"] - 0.35 == pytest.approx(0.9 * (0.7 - 0.23) / 2, abs=1e-4)
    assert start["xbufdiv.gn"] - 0.35 == pytest.approx(-0.9 * (0.7 - 0.23) / 2, abs=1e-4)
    assert start["xbufout.gp"] == start["xbufout.gn"] == pytest.approx(0.35)


# one channel's case for the loop bench

def fake_runs(monkeypatch, null, miss=-0.5 * PS):
    runs = []

    def injection_run(header, law, band, vbp, grid, codes, targets, folder, name, centre_delay, margin=None):
        runs.append((name, centre_delay, list(targets)))
        beta_bench.plan_offsets(targets, PERIOD)
        # the pulses land at their targets from where the schedule put the null, the case's own a little off
        placed = centre_delay - 50 * PS + (miss if name.startswith("beta") and not name.endswith("refine") else 0.0)
        rows = []
        for k, target in enumerate(targets):
            phase = placed + target * PERIOD
            rows.append({"index": k, "target": target, "phase": phase, "shift": float(pull(phase, null)),
                         "period": PERIOD, "sign": 1, "code": codes[k], "mark": 100 * PS,
                         "fb": 100 * PS + 0.5 * (phase - null) + 1 * PS, "width": 29 * PS, "on": 38 * PS})
        return rows, {"period": PERIOD, "band": band, "vbp": vbp}

    monkeypatch.setattr(beta_bench, "bias_law", lambda *args, **kwargs: np.array([[0.23, 0.4]]))
    monkeypatch.setattr(beta_bench, "pulse_centre_delay", lambda *args: 50 * PS)
    monkeypatch.setattr(beta_bench, "free_run", lambda *args: (1e-9, PERIOD, 0.0, 1))
    monkeypatch.setattr(beta_bench, "injection_run", injection_run)
    return runs


def test_channel_case_places_its_pulses_from_the_measured_null(monkeypatch, tmp_path):
    # both probe pulses land early of this null, where the fake pull is a line
    runs = fake_runs(monkeypatch, null=3 * PS)
    case = beta_bench.channel_case(tmp_path, "tt", 18, 2, 0.23, 7)
    assert [name for name, _, _ in runs] == ["null_n18_b2_tt", "beta_n18_b2_tt"]
    assert runs[1][1] - runs[0][1] == pytest.approx(3 * PS)
    assert case["null"] == pytest.approx(3 * PS)
    assert case["beta_early_low"] == pytest.approx(0.15, rel=0.05)
    assert case["beta_late_low"] == pytest.approx(0.35, rel=0.05)
    assert case["marker_slope"] == pytest.approx(0.5)
    assert case["hold_early"] == pytest.approx(0.15 * (PERIOD / 16 + 0.5 * PS) / (18 * PERIOD))
    expected = {"pull_phase", "pull_shift", "null", "period", "beta_early_low", "beta_early_high", "beta_late_low",
                "beta_late_high", "hold_early", "hold_late", "n", "end", "band", "vctrl", "marker_slope",
                "marker_intercept"}
    assert expected <= set(case)
    assert (case["n"], case["band"], case["vctrl"]) == (18, 2, 0.23)


def test_basin_pulses_are_placed_from_the_case_null_and_given_against_it(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, null=3 * PS)
    case = beta_bench.channel_case(tmp_path, "tt", 18, 2, 0.23, 7, basin=beta_bench.BASIN_TARGETS)
    assert [name for name, _, _ in runs][-1] == "basin_n18_b2_tt"
    assert runs[-1][1] == pytest.approx(50 * PS + case["null"])
    assert runs[-1][2] == list(beta_bench.BASIN_TARGETS)
    expected = (runs[-1][1] - 50 * PS) + np.array(beta_bench.BASIN_TARGETS) * PERIOD - case["null"]
    assert case["basin_phase"] == pytest.approx(expected)
    assert case["basin_shift"] == pytest.approx(pull(case["basin_phase"] + case["null"], 3 * PS))
    assert beta_bench.channel_case(tmp_path, "tt", 18, 2, 0.23, 7).get("basin_phase") is None


def test_a_case_whose_first_pulse_lands_late_gets_two_pulses_either_side_of_the_null(monkeypatch, tmp_path):
    # late of the null by 2 ps the first pulse pairs with the 24th early step, across the bend
    runs = fake_runs(monkeypatch, null=3 * PS, miss=2 * PS)
    case = beta_bench.channel_case(tmp_path, "tt", 18, 2, 0.23, 7)
    assert [name for name, _, _ in runs] == ["null_n18_b2_tt", "beta_n18_b2_tt", "beta_n18_b2_tt_refine"]
    assert runs[2][2] == list(beta_bench.REFINE_TARGETS)
    assert len(case["pull_phase"]) == len(beta_bench.CASE_TARGETS) + 2
    # without the two pulses the line across the bend puts the null 1.7 ps early
    assert case["null"] == pytest.approx(3 * PS, abs=1 * PS)


def test_a_case_placed_far_from_its_null_runs_again_from_the_measured_one(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, null=3 * PS, miss=0.0)
    rows, _ = beta_bench.case_run("", None, 2, 0.23, None, 7, tmp_path, "beta_x", 50 * PS, -3 * PS)
    assert [name for name, _, _ in runs][:2] == ["beta_x", "beta_x_again"]
    assert runs[1][1] == pytest.approx(53 * PS, abs=1 * PS)
    assert len(rows) in (len(beta_bench.CASE_TARGETS), len(beta_bench.CASE_TARGETS) + 2)


def test_a_case_placed_near_its_null_runs_once(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, null=3 * PS, miss=0.0)
    beta_bench.case_run("", None, 2, 0.23, None, 7, tmp_path, "beta_x", 50 * PS, 2.5 * PS)
    assert [name for name, _, _ in runs] == ["beta_x"]


def test_null_bracket_gives_the_gap_of_the_pair_it_used():
    phase = np.array([-10, -1, 4, 12]) * PS
    null, gap = beta_bench.null_bracket(phase, pull(phase, null=0.0, late=0.15))
    assert null == pytest.approx(0.0, abs=1e-15)
    assert gap == pytest.approx(5 * PS)
    null, gap = beta_bench.null_bracket(phase[::-1], pull(phase[::-1], null=-3 * PS, late=0.15))
    assert null == pytest.approx(-3 * PS)
    assert gap == pytest.approx(9 * PS)


def test_channel_case_fails_when_the_null_is_out_of_reach(monkeypatch, tmp_path):
    fake_runs(monkeypatch, null=-60 * PS)
    with pytest.raises(ValueError):
        beta_bench.channel_case(tmp_path, "tt", 18, 2, 0.23, 7)


# phase and shift of every pulse from the waveforms

def injection_waves(shifts, start=0.0):
    # a ring whose phase steps by each shift at its pulse, and pulses centred on rising crossings
    time = np.arange(0, 4.2e-9, 0.5 * PS)
    edges = np.array([0.7e-9, 1.8e-9, 2.9e-9])
    centres = edges + 50 * PS
    lag = start + sum(np.where(time > centre + 10 * PS, shift, 0.0) for centre, shift in zip(centres, shifts))
    wave = 0.2 * np.sin(2 * np.pi * (time + lag) / PERIOD)

    def level(on, off):
        return sum(np.where((time >= a) & (time < b), 0.7, 0.0) for a, b in zip(on, off))

    ref = level(edges, edges + 0.4e-9)
    return {"time": time, "v(s1p)": 0.45 + wave, "v(s1n)": 0.45 - wave, "v(ref)": ref,
            "v(xpulser.gate)": 0.7 - level(centres - 10 * PS, centres + 10 * PS),
            "v(ref_mark)": level(edges + 120 * PS, edges + 0.4e-9), "v(fb)": level(edges + 130 * PS, edges + 0.4e-9)}


def free_grid():
    # rising crossings of sin(2 pi t / T) at multiples of T
    return (0.0, PERIOD, 0.0, 1)


def test_pulse_rows_known_shifts_and_signs():
    shifts = [-2 * PS, 3 * PS, -1 * PS]
    rows = beta_bench.pulse_rows(injection_waves(shifts), 0.7, [7] * 3, [0.0, -1 / 24, 1 / 24], 4.2e-9, "known",
                                 free_grid())
    # a phase lead of the sine wave is an earlier crossing, so the crossing moves by minus the lag
    assert [row["shift"] for row in rows] == pytest.approx([-s for s in shifts], abs=0.05 * PS)
    assert [row["mark"] for row in rows] == pytest.approx([120 * PS] * 3, abs=1 * PS)
    assert all(row["fb"] > row["mark"] for row in rows)


def test_pulse_rows_refuse_a_start_that_does_not_repeat_the_free_run():
    with pytest.raises(ValueError):
        beta_bench.pulse_rows(injection_waves([-2 * PS, 3 * PS, -1 * PS], start=0.2 * PS), 0.7, [7] * 3,
                              [0.0, -1 / 24, 1 / 24], 4.2e-9, "moved", free_grid())


def test_a_header_parameter_is_read_by_name():
    head = "* tt\n.param vdd=0.665\n.param wire_scale=2.0\n.param cap_scale=1.2\n"
    assert spice.parameter(head, "wire_scale") == 2.0 and spice.parameter(head, "cap_scale") == 1.2
    assert spice.supply(head) == 0.665
    with pytest.raises(spice.SimulationError, match="res_scale"):
        spice.parameter(head, "res_scale")


def test_the_basin_plan_moves_no_pulse_past_the_basin_margin():
    # a planned move larger than the margin shortens the stretch before the pulse below the fit's crossings,
    # as the ss_hot loop case showed with the basin's early targets before the return through a 16th
    period = 1 / (18 * 250e6)
    moves = np.diff(beta_bench.plan_offsets(beta_bench.BASIN_TARGETS, period))
    assert np.max(np.abs(moves)) < beta_bench.BASIN_MARGIN
    assert beta_bench.pulse_spacing(period, beta_bench.BASIN_MARGIN) > beta_bench.pulse_spacing(period)
    earlier = (0.0, -1 / 12, -5 / 48, -5 / 32, -3 / 16, -7 / 32, 1 / 8, 5 / 32, 3 / 16, 7 / 32, 1 / 4)
    assert np.max(np.abs(np.diff(beta_bench.plan_offsets(earlier, period)))) > beta_bench.BASIN_MARGIN


# odd and even parts of the pull about its null

BASIN_PERIOD = 1 / (18 * 250e6)


def split_pull(phase, null=-2.5 * PS, odd=4 * PS, even=7 * PS):
    # a positive shift delays the ring, so the odd part pulls back to the null and the even part advances
    error = np.asarray(phase) - null
    return -odd * np.tanh(error / (3 * PS)) - even * (1 - np.cos(4 * np.pi * error / BASIN_PERIOD))


def test_pull_parts_known_answer_about_a_null_off_zero():
    phase = np.arange(-55, 50.5, 1.0) * PS
    shift = split_pull(phase)
    null = beta_bench.null_of(phase, shift)
    assert null == pytest.approx(-2.5 * PS, abs=0.05 * PS)
    parts, earliest, latest = beta_bench.pull_parts(phase - null, shift, BASIN_PERIOD)
    for label, share in beta_bench.PART_SHARES:
        distance = share * BASIN_PERIOD
        odd, even, gap = parts[label]
        assert gap == pytest.approx(1 * PS, abs=1e-3 * PS)
        assert odd == pytest.approx(-4 * PS * np.tanh(distance / (3 * PS)), abs=0.05 * PS)
        assert even == pytest.approx(-7 * PS * (1 - np.cos(4 * np.pi * share)), abs=0.05 * PS)
    assert parts[8][1] == pytest.approx(-7 * PS, abs=0.05 * PS)
    assert (earliest, latest) == pytest.approx((-52.5 * PS, 52.5 * PS), abs=0.1 * PS)


def test_pull_parts_keep_their_signs_for_a_pull_that_delays_on_both_sides():
    phase = np.arange(-40, 41, 2.0) * PS
    parts, _, _ = beta_bench.pull_parts(phase, split_pull(phase, null=0.0, odd=-3 * PS, even=-5 * PS), BASIN_PERIOD)
    assert parts[8][:2] == pytest.approx((3 * PS * np.tanh(BASIN_PERIOD / (24 * PS)), 5 * PS), abs=0.05 * PS)


def test_pull_parts_leave_out_a_distance_the_curve_does_not_reach():
    phase = np.arange(-20, 40.5, 1.0) * PS
    parts, earliest, latest = beta_bench.pull_parts(phase, split_pull(phase, null=0.0), BASIN_PERIOD)
    assert set(parts) == {16}
    assert (earliest, latest) == pytest.approx((-20 * PS, 40 * PS))


@pytest.mark.parametrize("phase, shift", [([0.0], [0.0]), ([0.0, np.nan], [1.0, -1.0]), ([0.0, 1.0], [1.0]),
                                          ([-1.0, 1.0, 1.0], [1.0, -1.0, -2.0])])
def test_pull_parts_refuse_a_garbled_curve(phase, shift):
    with pytest.raises(ValueError):
        beta_bench.pull_parts(np.array(phase) * PS, np.array(shift) * PS, BASIN_PERIOD)


def test_basin_figures_note_a_distance_the_curve_does_not_reach(capsys):
    phase = np.array([-20, -14, -8, 0, 8, 14, 30, 40]) * PS
    case = {"pull_phase": phase[2:6], "pull_shift": split_pull(phase[2:6], null=0.0), "basin_phase": phase,
            "basin_shift": split_pull(phase, null=0.0), "period": BASIN_PERIOD, "n": 18, "band": 2}
    figures = beta_bench.basin_figures(case)
    assert "pull_odd_16th_ps" in figures and "pull_even_16th_ps" in figures
    assert "pull_odd_8th_ps" not in figures and "pull_even_8th_ps" not in figures
    # a 16th is 13.9 ps, between the pulses at -14 and -8 ps early and at 8 and 14 ps late
    assert figures["pull_gap_16th_ps"] == pytest.approx(6)
    assert figures["pull_reach_early_ps"] == pytest.approx(20) and figures["pull_reach_late_ps"] == pytest.approx(40)
    assert "note:" in capsys.readouterr().out
