import copy
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_model  # noqa: E402
from lynlock import model  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt.json"
PS = 1e-12
LIMIT = 20.0
NOISE = {"white_coefficient": 100.0, "flicker_coefficient": 1e8, "vctrl_noise_v2_hz": 1e-17, "vctrl_flicker_v2": 1e-12}


@pytest.fixture()
def params():
    data = json.loads(CASE.read_text())
    data |= {"marker_slope": 0.5, "window_centre_s": 1 * PS}
    return data


def template(params, mode, n, steps, cycles=10, start=0.0):
    corner = model.CornerParameters.from_dict(params)
    band = corner.channel_band(n)
    return {"name": mode, "mode": mode, "n": n, "band": band, "trim": 3, "fine_start": 64,
            "vctrl_start_v": corner.vctrl_for(band, n * corner.f_ref_hz), "steps": steps,
            "ref_mark_s": 6e-9 + 4e-9 * np.arange(cycles), "phase_error_s": np.full(cycles, params["window_centre_s"] + start),
            "fine": np.full(cycles, 64.0), "vctrl_v": np.zeros(cycles), "power_w": 0.65e-3}


def made_by(params, record):
    """The record with the traces that the model gives for it, so it agrees with the model exactly."""
    record = copy.deepcopy(record)
    predicted = loop_model.predict(params, record)
    record["phase_error_s"] = predicted["phase_error_s"]
    record["fine"] = predicted["fine"].astype(float)
    return record


def injection(params, late=-8 * PS, early=5 * PS):
    return template(params, "injection", 18, [(2, late), (6, early)])


def fallback(params, step=-20 * PS):
    return template(params, "fallback", 16, [(1, step)])


def scaled(params, **factors):
    changed = copy.deepcopy(params)
    for key, factor in factors.items():
        changed[key] = [value * factor for value in changed[key]] if isinstance(changed[key], list) \
            else changed[key] * factor
    return changed


# known answers

def test_a_record_made_by_the_model_gives_zero(params):
    records = [made_by(params, injection(params)), made_by(params, fallback(params))]
    figures = loop_model.compare(params, records, "ss_hot")
    assert figures["step_error_injection_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_error_fallback_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["injection_step2_late_ps"] == pytest.approx(-8.0)
    assert figures["injection_step6_early_ps"] == pytest.approx(5.0)


def test_the_model_corrects_each_step_with_the_right_sign(params):
    record = made_by(params, injection(params))
    error = record["phase_error_s"] - params["window_centre_s"]
    # a late step (reference earlier) makes fb late, and the pulses bring it back
    assert error[2] > 2 * PS and 0 < error[4] < error[2]
    assert error[6] < -1 * PS and error[6] < error[8] < 0


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_beta_off_by_two_is_caught(params, factor):
    other = scaled(params, pull_shift_s=factor)
    records = [made_by(other, injection(other)), made_by(params, fallback(params))]
    figures = loop_model.compare(params, records, "ss_hot")
    assert figures["step_error_injection_pct"] > LIMIT
    assert figures["step_error_fallback_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_loop_gain_off_by_two_is_caught(params, factor):
    other = scaled(params, icp_a=factor, prop_resistance_ohm=1.0)
    records = [made_by(params, injection(params)), made_by(other, fallback(other))]
    figures = loop_model.compare(params, records, "ss_hot")
    assert figures["step_error_fallback_pct"] > LIMIT
    assert figures["step_error_injection_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_swapped_sign_is_caught(params):
    # the transistor moving the wrong way after each step
    for record in (made_by(params, injection(params)), made_by(params, fallback(params))):
        centre = params["window_centre_s"]
        mirrored = copy.deepcopy(record)
        mirrored["phase_error_s"] = 2 * centre - record["phase_error_s"]
        mirrored["phase_error_s"][0] = record["phase_error_s"][0]
        for step in loop_model.step_errors(loop_model.predict(params, record)["phase_error_s"],
                                           loop_model.check_record(mirrored), 1.0):
            assert step["error_pct"] > 50

    # a record whose step is written with the wrong sign
    record = made_by(params, fallback(params))
    record["steps"] = [(1, 20 * PS)]
    figures = loop_model.compare(params, [made_by(params, injection(params)), record], "ss_hot")
    assert figures["step_error_fallback_pct"] > 100


def test_the_record_maps_onto_the_ring_at_the_marker_slope(params):
    record = made_by(params, injection(params))
    steeper = dict(params, marker_slope=1.0)
    figures = loop_model.compare(steeper, [record, made_by(steeper, fallback(steeper))], "ss_hot")
    assert figures["step_error_injection_pct"] > LIMIT


# worst cases

def test_the_worse_step_is_picked_in_both_orders():
    small = {"cycle": 2, "step_s": -8 * PS, "side": "late", "error_pct": 3.0}
    large = {"cycle": 6, "step_s": 5 * PS, "side": "early", "error_pct": 7.0}
    assert loop_model.worst_step([small, large]) is large
    assert loop_model.worst_step([large, small]) is large


@pytest.mark.parametrize("bad", ["late", "early"])
def test_the_injection_figure_is_the_worse_of_late_and_early(params, bad):
    target = injection(params)
    record = made_by(params, target)
    spoiled = 2 if bad == "late" else 6
    record["phase_error_s"][spoiled + 1] += 4 * PS
    figures = loop_model.compare(params, [record, made_by(params, fallback(params))], "ss_hot")
    late, early = figures["injection_step2_late_error_pct"], figures["injection_step6_early_error_pct"]
    assert (late > early) == (bad == "late")
    assert figures["step_error_injection_pct"] == max(late, early)


def test_the_windows_split_the_cycles_after_each_step():
    spans = loop_model.windows([(2, -1.0), (6, 1.0)], 10)
    assert [list(span) for span in spans] == [[3, 4, 5, 6], [7, 8, 9]]


# bad input

@pytest.mark.parametrize("key", loop_model.RECORD_KEYS)
def test_a_missing_record_key_fails(params, key):
    record = made_by(params, injection(params))
    del record[key]
    with pytest.raises(ValueError, match=key if key != "name" else "lacks"):
        loop_model.compare(params, [record, made_by(params, fallback(params))], "tt")


@pytest.mark.parametrize("change", ["empty", "short", "nan", "length", "no step", "step at end", "zero step",
                                    "mode", "falling marks"])
def test_a_garbled_record_fails(params, change):
    record = made_by(params, fallback(params))
    if change == "empty":
        record |= {"phase_error_s": [], "ref_mark_s": [], "fine": []}
    elif change == "short":
        record |= {key: record[key][:1] for key in loop_model.TRACES}
        record["steps"] = [(0, -20 * PS)]
    elif change == "nan":
        record["phase_error_s"][3] = np.nan
    elif change == "length":
        record["fine"] = record["fine"][:-1]
    elif change == "no step":
        record["steps"] = []
    elif change == "step at end":
        record["steps"] = [(9, -20 * PS)]
    elif change == "zero step":
        record["steps"] = [(1, 0.0)]
    elif change == "mode":
        record["mode"] = "pll"
    else:
        record["ref_mark_s"] = record["ref_mark_s"][::-1]
    with pytest.raises(ValueError):
        loop_model.compare(params, [made_by(params, injection(params)), record], "tt")


def test_no_records_or_a_missing_mode_fails(params):
    with pytest.raises(ValueError, match="no transistor record"):
        loop_model.compare(params, [], "tt")
    with pytest.raises(ValueError, match="no fallback record"):
        loop_model.compare(params, [made_by(params, injection(params))], "tt")
    late_only = made_by(params, template(params, "injection", 18, [(2, -8 * PS)]))
    with pytest.raises(ValueError, match="early and a late"):
        loop_model.compare(params, [late_only, made_by(params, fallback(params))], "tt")


@pytest.mark.parametrize("key", ["marker_slope", "window_centre_s", "beta_late"])
def test_missing_parameters_fail(params, key):
    records = [made_by(params, injection(params)), made_by(params, fallback(params))]
    del params[key]
    with pytest.raises(ValueError, match=key):
        loop_model.compare(params, records, "tt")


# figure of merit

def test_fom_at_tt_from_the_model_jitter_and_the_run_power(params):
    records = [made_by(params, injection(params)), made_by(params, fallback(params))]
    figures = loop_model.compare(params, records, "tt", ring_noise=NOISE)
    jitter = model.random_jitter(model.CornerParameters.from_dict(params), 18, "injection", NOISE)["total_s"]
    assert figures["fom_db"] == pytest.approx(20 * np.log10(jitter) + 10 * np.log10(0.65))
    assert figures["fom_is_estimate"] == 1
    assert "fom_db" not in loop_model.compare(params, records, "ss_hot", ring_noise=NOISE)


def test_no_fom_without_noise_or_power(params):
    records = [made_by(params, injection(params)), made_by(params, fallback(params))]
    assert "fom_db" not in loop_model.compare(params, records, "tt")
    records[0]["power_w"] = None
    assert "fom_db" not in loop_model.compare(params, records, "tt", ring_noise=NOISE)


# records of the step.csv format

def write_run(folder, rows="6e-9,20e-12,64\n10e-9,8e-12,64\n14e-9,3e-12,64\n"):
    (folder / "command.log").write_text("fallback_channel_n = 16\nfallback_band = 2\nfallback_vctrl_preset_v = 0.2398\n"
                                        "note: a line that is not a figure\n")
    (folder / "fallback").mkdir()
    (folder / "fallback" / "step.csv").write_text("ref_mark_s,phase_error_s,fine\n" + rows)


def test_a_step_csv_run_reads_as_a_record_with_its_start_as_the_step(params, tmp_path):
    write_run(tmp_path)
    record, = loop_model.step_csv_records(tmp_path, params, names=("fallback",))
    assert (record["n"], record["band"], record["fine_start"]) == (16, 2, 64)
    assert record["steps"] == [(0, pytest.approx(-19 * PS))]
    assert loop_model.check_record(record)["phase_error_s"][1] == pytest.approx(8 * PS)


@pytest.mark.parametrize("rows", ["1e-9,2e-12\n", "6e-9,20e-12,64\n", "6e-9,x,64\n10e-9,1e-12,64\n"])
def test_a_garbled_step_csv_fails(params, tmp_path, rows):
    write_run(tmp_path, rows)
    with pytest.raises(ValueError):
        loop_model.step_csv_records(tmp_path, params, names=("fallback",))


def test_a_run_without_its_printed_settings_fails(params, tmp_path):
    write_run(tmp_path)
    (tmp_path / "command.log").write_text("fallback_channel_n = 16\n")
    with pytest.raises(ValueError, match="fallback_band"):
        loop_model.step_csv_records(tmp_path, params, names=("fallback",))


def test_the_fine_codes_are_compared_as_well(params):
    record = made_by(params, injection(params))
    record["fine"][-3:] += 2
    figures = loop_model.compare(params, [record, made_by(params, fallback(params))], "ss_hot")
    assert figures["injection_fine_difference_max"] == 2
    assert figures["fallback_fine_difference_max"] == 0


# settling runs on the model

def settling_runs(params, late=1 / 24, fallback=1 / 8):
    corner = model.CornerParameters.from_dict(params)
    runs = {}
    for name, mode, n, share in (("injection_late", "injection", 18, late), ("fallback", "fallback", 16, fallback)):
        runs[name] = {"mode": mode, "n": n, "band": corner.channel_band(n), "fine": 64, "step_s": share / (n * 250e6)}
    return runs


@pytest.mark.parametrize("flags, held", [([1, 0, 1, 1], 2), ([1, 1, 1], 3), ([1, 1, 0], 0), ([], 0)])
def test_held_cycles_counts_from_the_end(flags, held):
    assert loop_model.held_cycles(flags) == held


def test_settling_runs_lock_from_their_steps(params):
    figures = loop_model.settle(params, settling_runs(params))
    assert figures["settle_locked"] == 1
    assert figures["settle_fallback_phase_error_start_ps"] > figures["settle_fallback_phase_error_end_ps"] > 0


def test_a_run_too_short_to_hold_is_not_locked(params):
    figures = loop_model.settle(params, settling_runs(params), cycles=20)
    assert figures["settle_locked"] == 0 and figures["settle_fallback_locked"] == 0


def test_a_settling_run_without_its_step_fails(params):
    runs = settling_runs(params)
    del runs["fallback"]["step_s"]
    with pytest.raises(ValueError, match="step_s"):
        loop_model.settle(params, runs)


def test_a_band_table_off_the_run_by_more_than_its_limit_gives_no_comparison(params):
    record = injection(params)
    corner = model.CornerParameters.from_dict(params)
    # 2000 ppm fast of N f_ref at the record's start
    record["vctrl_start_v"] = corner.vctrl_for(record["band"], 18 * corner.f_ref_hz * 1.002)
    with pytest.raises(ValueError, match="ppm off injection"):
        loop_model.compare(params, [made_by(params, record), made_by(params, fallback(params))], "tt")
    record["vctrl_start_v"] = corner.vctrl_for(record["band"], 18 * corner.f_ref_hz * 1.0005)
    figures = loop_model.compare(params, [made_by(params, record), made_by(params, fallback(params))], "tt")
    assert figures["injection_table_offset_ppm"] == pytest.approx(500, rel=0.01)
