import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cocotb_run  # noqa: E402
import cold_start  # noqa: E402
import logic_bench  # noqa: E402
import logic_cases  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="alpha" classname="logic_cases"/>
<testcase name="beta" classname="logic_cases"><failure message="no lock"/></testcase>
<testcase name="gamma" classname="logic_cases"><skipped/></testcase>
</testsuite></testsuites>
"""


def test_verdicts_pass_fail_skip_and_missing(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    verdicts = cocotb_run.verdicts(path, ["alpha", "beta", "gamma", "delta"])
    assert verdicts == {"alpha": True, "beta": False, "gamma": False, "delta": False}


def test_verdicts_without_results_fail(tmp_path):
    assert cocotb_run.verdicts(tmp_path / "missing.xml", ["alpha"]) == {"alpha": False}


def test_verdicts_garbled_results_raise(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(Exception):
        cocotb_run.verdicts(path, ["alpha"])


def test_reset_log_parsed():
    text = "FAIL something\nreset_unknowns = 3\n17 passed, 2 failed\n"
    assert logic_bench.parse_reset_log(text) == (3, 2)


@pytest.mark.parametrize("text", ["", "reset_unknowns = 0\n", "12 passed, 0 failed\n", "reset_unknowns = x\n1 passed, 0 failed\n"])
def test_reset_log_incomplete(text):
    assert logic_bench.parse_reset_log(text) is None


def test_scaled_band_table_and_edges():
    data = {"band_hz": [[9e9, 6e9], [3e9, 2e9]], "f_ref_hz": 250e6}
    copy = logic_cases.scaled(data, 0.5)
    assert copy["band_hz"] == [[4.5e9, 3e9], [1.5e9, 1e9]]
    assert data["band_hz"][0][0] == 9e9
    assert logic_cases.range_edges(copy) == (1e9, 4.5e9)
    assert logic_cases.range_edges({"band_hz": [[1e9, 2e9], [5e9, 0.5e9]]}) == (0.5e9, 5e9)


def test_case_lists():
    assert len(logic_cases.CASES) == len(set(logic_cases.CASES))
    for corner in ("tt", "ss_hot", "ff_cold"):
        for n in range(14, 19):
            assert f"cold_start_{corner}_n{n}" in logic_cases.CASES
    assert logic_cases.GIVEN_CASES == [f"cold_start_given_n{n}" for n in range(14, 19)]
    assert not set(logic_cases.GIVEN_CASES) & set(logic_cases.CASES)


def test_cold_start_worst_time_either_order():
    verdicts = {"cold_start_given_n14": True, "cold_start_given_n15": False}
    for times in ({14: 2.5, 15: 5.1}, {15: 5.1, 14: 2.5}):
        result = cold_start.summary(times, verdicts)
        assert result["lock_time_us"] == 5.1
        assert result["no_lock"] == []
        assert result["failed_cases"] == ["cold_start_given_n15"]
    assert cold_start.summary({14: 5.1, 15: 2.5}, verdicts)["lock_time_us"] == 5.1


def test_cold_start_without_lock_or_record():
    verdicts = {"cold_start_given_n14": True, "cold_start_given_n15": False, "cold_start_given_n16": False}
    result = cold_start.summary({14: 2.5, 15: None}, verdicts)
    assert result["lock_time_us"] is None
    assert result["no_lock"] == [15, 16]
    assert result["lock_times_us"] == {14: 2.5, 15: None, 16: None}
    assert cold_start.summary({}, {})["lock_time_us"] is None


def test_cold_start_record_read_and_garbled():
    text = '{"case": "cold_start_given_n14", "n": 14, "lock_time_us": 2.5, "band": 3}\n' \
           '{"case": "cold_start_given_n15", "n": 15, "lock_time_us": null, "band": 0}\n'
    assert cold_start.read_record(text) == {14: 2.5, 15: None}
    with pytest.raises(Exception):
        cold_start.read_record('{"case": "cold_start_given_n14", "n": 14\n')
    with pytest.raises(KeyError):
        cold_start.read_record('{"case": "cold_start_given_n14", "n": 14}\n')


def test_noise_case_lists():
    for level in ("estimate", "limit"):
        for corner in ("tt", "ss_hot", "ff_cold"):
            assert f"slip_flagged_{corner}_{level}" in logic_cases.CASES
            assert f"fallback_relock_{corner}_{level}" in logic_cases.CASES
            for n in range(14, 19):
                assert f"noise_{level}_cold_start_{corner}_n{n}" in logic_cases.CASES
                assert f"noise_{level}_hold_{corner}_n{n}" in logic_cases.CASES


def test_slip_seen_counts_to_the_first_state_out_of_injection():
    inject, fallback = logic_cases.INJECT, logic_cases.FALLBACK
    assert logic_cases.slip_seen([inject] * 68 + [fallback] * 4, 72) == 69
    assert logic_cases.slip_seen([fallback], 72) == 1
    # a loss after the limit, or none, is a slip not seen
    assert logic_cases.slip_seen([inject] * 72 + [fallback], 72) is None
    assert logic_cases.slip_seen([inject] * 100, 72) is None
    assert logic_cases.slip_seen([], 72) is None


def test_error_statistics_take_the_locked_cycles_of_one_state():
    locked = logic_cases.INJECT | logic_cases.LOCKED
    readings = [(locked, 1e-12, 0), (locked, 3e-12, 0)] * 10 + [(logic_cases.INJECT, 50e-12, 1), (locked, math.nan, 0)]
    assert logic_cases.error_rms_ps(readings, logic_cases.INJECT) == 1.0
    assert logic_cases.largest_error_ps(readings, logic_cases.INJECT) == 3.0
    assert logic_cases.error_rms_ps(readings[:15], logic_cases.INJECT) is None
    assert logic_cases.largest_error_ps(readings, logic_cases.FALLBACK) is None


def test_run_figures_over_whole_locked_runs():
    acquire = logic_cases.ACQUIRE | logic_cases.LOCKED
    fallback = logic_cases.FALLBACK | logic_cases.LOCKED
    first = [(acquire, 0.0, 1)] * 10 + [(acquire, 0.0, 0)] * 54
    second = [(fallback, 0.0, -1)] * 30 + [(fallback, 0.0, 1)] * 4 + [(fallback, 0.0, 0)] * 30
    broken = [(acquire, 0.0, 0)] * 40 + [(logic_cases.ACQUIRE, 0.0, 0)] + [(acquire, 0.0, 1)] * 40
    states = (logic_cases.ACQUIRE, logic_cases.FALLBACK)
    assert logic_cases.run_figures(first + second, states) == (30, 26, 2)
    assert logic_cases.run_figures(second + first, states) == (30, 26, 2)
    # a run cut by a cycle out of lock is not counted
    assert logic_cases.run_figures(broken, states) == (None, None, 0)
    assert logic_cases.run_figures(first, (logic_cases.INJECT,)) == (None, None, 0)


def test_noise_scales_put_the_model_at_the_specification_limits():
    from lynlock import model

    data = logic_cases.corner_data("tt")
    assert logic_cases.noise_scales(data, 16, "estimate") == 1.0
    scales = logic_cases.noise_scales(data, 16, "limit")
    params = model.CornerParameters.from_dict(data)
    for mode, limit in (("pll", 6e-12), ("injection", 3.5e-12)):
        noise = model.RingNoise(**{key: params.ring_noise[key] * scales[mode] ** 2 for key in
                                   ("white_coefficient", "flicker_coefficient", "vctrl_noise_v2_hz",
                                    "vctrl_flicker_v2")})
        assert model.random_jitter(params, 16, mode, noise)["total_s"] == pytest.approx(limit, rel=1e-3)


def test_the_plant_needs_the_pfd_window():
    data = dict(logic_cases.corner_data("tt"))
    logic_cases.plant_parameters(data)
    del data["pfd_delta_s"], data["pfd_window_offset_s"]
    with pytest.raises(ValueError, match="pfd_delta_s"):
        logic_cases.plant_parameters(data)


def test_a_slip_fails_the_lock_and_is_flagged(tmp_path):
    # the whole logic in Icarus around the plant at the specification's noise: lock holds until the
    # ring gains a cycle, and then it must be lost within the stated count
    record = tmp_path / "record.jsonl"
    verdicts = cocotb_run.run_cases(tmp_path / "cocotb", ["slip_flagged_tt_limit"],
                                    {"LYNLOCK_RECORD": str(record)})
    entries = [json.loads(line) for line in record.read_text().splitlines()]
    slip = [entry for entry in entries if entry["case"] == "slip_flagged_tt_limit"]
    assert len(slip) == 1
    assert slip[0]["lock_time_us"] <= 4.0
    assert slip[0]["loss_cycles"] is not None and slip[0]["loss_cycles"] <= logic_cases.SLIP_LIMIT_CYCLES
    assert slip[0]["left_to"] == logic_cases.FALLBACK
    assert verdicts == {"slip_flagged_tt_limit": True}


def test_blocks_give_the_pfd_window_to_the_model():
    import blocks

    figures = {"window_delta_early_ps": 5.0, "window_delta_late_ps": 7.0, "window_offset_ps": 0.5}
    _, inputs = blocks.combine(figures, {}, "tt")
    assert inputs["pfd_delta_s"] == pytest.approx(6e-12, rel=1e-9, abs=0)
    assert inputs["pfd_window_offset_s"] == pytest.approx(0.5e-12, rel=1e-9, abs=0)
    _, inputs = blocks.combine({}, {}, "tt")
    assert "pfd_delta_s" not in inputs and "pfd_window_offset_s" not in inputs


def test_corner_files_carry_what_the_plant_needs():
    import corner_parameters
    from lynlock import model

    for corner in ("tt", "ss_hot", "ff_cold"):
        data = logic_cases.corner_data(corner)
        assert data["generated_by"] == f"python3 benches/corner_parameters.py --corner {corner}"
        assert not [key for key in corner_parameters.KEYS if key not in data]
        params = logic_cases.plant_parameters(data)
        model.RingNoise.from_dict(params.ring_noise)
        assert params.pfd_delta_s < params.delta_s


def test_band_table_names_each_difference_and_each_missing_channel(tmp_path):
    record = tmp_path / "record.jsonl"
    rows = [{"case": f"cold_start_{corner}_n{n}", "corner": corner, "n": n, "band": 3, "model_band": 3}
            for corner in logic_cases.BAND_CORNERS for n in range(14, 19)]
    rows[0]["band"] = 2
    rows.pop()
    record.write_text("".join(json.dumps(row) + "\n" for row in rows))
    lines, missing = logic_bench.band_table(record)
    assert lines[0] == "band tt n14: logic 2, model 3 (differs)"
    assert sum("(same)" in line for line in lines) == 13
    assert missing == ["band_ff_cold_n18 (no cold start record)"]
    assert len(logic_bench.band_table(tmp_path / "absent.jsonl")[1]) == 15


def test_a_preset_off_the_window_centre_fails_the_band_check(tmp_path):
    # the ff_cold corner file with its preset 33 mV above the centre, where the bracket's product rule
    # keeps a faster band than the model
    corners = tmp_path / "corners"
    corners.mkdir()
    data = json.loads((cocotb_run.corners_folder() / "ff_cold.json").read_text())
    data["vctrl_preset_v"] = 0.5 * sum(data["vctrl_window_v"]) + 0.033
    (corners / "ff_cold.json").write_text(json.dumps(data))
    record = tmp_path / "record.jsonl"
    # under pytest the cocotb runner raises SystemExit on a failed case
    with pytest.raises(SystemExit):
        cocotb_run.run_cases(tmp_path / "cocotb", ["cold_start_ff_cold_n16"],
                             {"LYNLOCK_RECORD": str(record), "LYNLOCK_CORNERS": str(corners)})
    verdicts = cocotb_run.verdicts(tmp_path / "cocotb" / "results.xml", ["cold_start_ff_cold_n16"])
    entry = json.loads(record.read_text().splitlines()[0])
    assert entry["model_band"] == 7 and entry["band"] != 7
    assert verdicts == {"cold_start_ff_cold_n16": False}
