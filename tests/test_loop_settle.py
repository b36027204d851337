import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop_deck  # noqa: E402
import loop_settle  # noqa: E402
from lynlock.model import CornerParameters  # noqa: E402

PS = 1e-12
VDD = 0.7
PARAMS = json.loads((ROOT / "tests" / "cases" / "model_tt.json").read_text())


# pull curve

def test_pull_closes_to_zero_a_quarter_period_out():
    period = 200 * PS
    xs, ys = loop_settle.pull_points([-10 * PS, -5 * PS, 5 * PS, 10 * PS], [2 * PS, 1 * PS, -1 * PS, -4 * PS], period)
    assert np.interp(0.0, xs, ys) == pytest.approx(0.0)
    assert np.interp(-50.0, xs, ys) == 0.0
    assert np.interp(50.0, xs, ys) == 0.0
    assert np.interp(30.0, xs, ys) == pytest.approx(-2.0)
    assert np.interp(-30.0, xs, ys) == pytest.approx(1.0)
    assert np.interp(80.0, xs, ys) == 0.0


def test_pull_needs_rising_phases_on_both_sides():
    with pytest.raises(ValueError):
        loop_settle.pull_points([-5 * PS, -10 * PS, 5 * PS, 10 * PS], [1, 2, -1, -2], 200 * PS)
    with pytest.raises(ValueError):
        loop_settle.pull_points([-10 * PS, 10 * PS], [1, -1], 200 * PS)
    with pytest.raises(ValueError):
        loop_settle.pull_points([5 * PS, 10 * PS, 15 * PS, 20 * PS], [-1, -2, -3, -4], 200 * PS)


def test_pull_drops_points_beyond_a_quarter():
    xs, ys = loop_settle.pull_points([-10 * PS, -5 * PS, 5 * PS, 10 * PS, 60 * PS], [2 * PS, 1 * PS, -1 * PS, -4 * PS, 3 * PS],
                                     200 * PS)
    assert 60.0 not in xs
    assert np.interp(50.0, xs, ys) == 0.0


def test_basin_ends_where_the_curve_stops_restoring():
    phase = [-10 * PS, -5 * PS, 5 * PS, 10 * PS, 20 * PS]
    early, late = loop_settle.basin_edges(phase, [-1 * PS, 2 * PS, -1 * PS, -3 * PS, 1 * PS], 200 * PS)
    null = -5 + 10 * 2 / 3
    assert early == pytest.approx((-10 + 5 / 3 - null) * PS)
    assert late == pytest.approx((17.5 - null) * PS)
    # restoring to the last point, the basin runs to the quarter period of the closure
    early, late = loop_settle.basin_edges(phase, [2 * PS, 2 * PS, -1 * PS, -3 * PS, -1 * PS], 200 * PS)
    null = -5 + 10 * 2 / 3
    assert early == pytest.approx((-50 - null) * PS)
    assert late == pytest.approx((50 - null) * PS)


# frequency and divider

def test_frequency_table_follows_the_model_beyond_its_ends():
    params = CornerParameters.from_dict(PARAMS)
    xs, ys = loop_settle.frequency_points(params, 2)
    for vctrl in (xs[0] + 0.01, 0.2, 0.2317, xs[-1] - 0.01):
        assert np.interp(vctrl, xs, ys) == pytest.approx(params.frequency(2, vctrl), rel=1e-12)
    assert np.all(np.diff(ys) < 0)


def test_divider_delay_takes_the_pfd_off_the_loop_delay():
    assert loop_settle.divider_delay(118 * PS, 55 * PS) == pytest.approx(63 * PS)
    with pytest.raises(ValueError):
        loop_settle.divider_delay(50 * PS, 55 * PS)
    with pytest.raises(ValueError):
        loop_settle.divider_delay(50 * PS, 0.0)


@pytest.mark.parametrize("frequency", [4.49e9, 4.51e9])
def test_start_phase_puts_a_counted_crossing_at_the_time(frequency):
    n, crossing, run = 18, 2.1234e-9, 1.5e-9
    theta, origin = loop_settle.start_phase(frequency, crossing, n, run)
    assert -0.5 <= theta <= 0.5
    f_nom = n * loop_settle.F_REF
    phase = f_nom * crossing + theta + (frequency - f_nom) * (crossing - run)
    assert phase == pytest.approx(round(phase), abs=1e-9)
    assert (round(phase) - origin) % n == 0


def test_fb_edges_are_near_the_wanted_steepness():
    # a 10 to 90% edge of 15 ps at the fb rate for both ends of the channels
    for n in (14, 18):
        sharp = loop_settle.edge_sharpness(n)
        slope = np.sin(np.pi * loop_settle.FB_HIGH_CYCLES / n) * 2 * np.pi * loop_settle.F_REF
        assert 2 * np.arctanh(0.8) / (sharp * slope) == pytest.approx(15 * PS, rel=1e-3)


# pass rule

def record(start, fall_at, inside_from, length, leave_at=None):
    errors = np.full(length, start / 10)
    errors[:fall_at] = start
    inside = np.arange(length) >= inside_from
    if leave_at is not None:
        inside[leave_at] = False
    return errors, inside


def test_a_run_that_falls_and_holds_32_cycles_passes():
    errors, inside = record(30 * PS, 4, 6, 38)
    assert loop_settle.lock_cycle(errors, inside) == 6
    # inside before the error has fallen: the hold counts from the fall
    errors, inside = record(30 * PS, 6, 2, 38)
    assert loop_settle.lock_cycle(errors, inside) == 6


def test_a_run_that_holds_31_cycles_fails():
    errors, inside = record(30 * PS, 4, 6, 37)
    assert loop_settle.lock_cycle(errors, inside) == -1
    errors, inside = record(30 * PS, 7, 2, 38)
    assert loop_settle.lock_cycle(errors, inside) == -1


def test_a_run_that_never_falls_below_a_quarter_fails():
    errors, inside = record(-30 * PS, 1, 0, 44)
    errors[1:] = -7.6 * PS
    assert loop_settle.lock_cycle(errors, inside) == -1
    errors[-1] = -7.4 * PS
    assert loop_settle.lock_cycle(errors, inside) == -1
    errors[1] = 7.4 * PS
    assert loop_settle.lock_cycle(errors, inside) == 1


def test_a_run_that_leaves_the_window_at_the_end_fails():
    errors, inside = record(30 * PS, 4, 2, 44, leave_at=43)
    assert loop_settle.lock_cycle(errors, inside) == -1
    errors, inside = record(30 * PS, 4, 2, 44, leave_at=10)
    assert loop_settle.lock_cycle(errors, inside) == 11


def test_a_garbled_or_empty_record_raises(tmp_path):
    with pytest.raises(ValueError):
        loop_settle.lock_cycle([], [])
    with pytest.raises(ValueError):
        loop_settle.lock_cycle([1 * PS, 2 * PS], [True])
    with pytest.raises(ValueError):
        loop_settle.lock_cycle([1 * PS, float("nan")], [True, True])
    with pytest.raises(ValueError):
        loop_settle.lock_cycle([1 * PS, 1 * PS], [1, 2])
    errors, inside = record(30 * PS, 4, 6, 40)
    good = {"marks": np.arange(40) * 4e-9, "errors": errors, "early": ~inside, "late": np.zeros(40),
            "fine": np.full(40, 64), "lock": np.arange(40) >= 30}
    path = tmp_path / "run.csv"
    loop_settle.write_record(path, "python3 benches/loop_settle.py", good)
    read_errors, read_inside = loop_settle.read_record(path)
    assert loop_settle.lock_cycle(read_errors, read_inside) == 6
    assert list(loop_settle.read_logic_lock(path)) == list(good["lock"])
    lines = path.read_text().splitlines()
    for broken in (lines[1:], lines[:2], lines[:5] + ["3,2e-08,1e-12,0,0,64"] + lines[6:],
                   lines[:5] + ["9,2e-08,1e-12,0,0,64,0"] + lines[6:], lines[:5] + ["3,2e-08,x,0,0,64,0"] + lines[6:],
                   lines[:5] + ["3,2e-08,1e-12,2,0,64,0"] + lines[6:], lines[:5] + ["3,2e-08,1e-12,0,0,64,2"] + lines[6:],
                   []):
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(ValueError):
            loop_settle.read_record(path)
        with pytest.raises(ValueError):
            loop_settle.read_logic_lock(path)


# records of the bench's runs

CASES = ROOT / "tests" / "cases" / "settle"
RUN_NAMES = ["injection_late", "injection_early", "fallback_late", "fallback_early"]
MUST_PASS = [f"tt_{name}" for name in RUN_NAMES]
MUST_FAIL = [f"{name}_disabled" for name in MUST_PASS]


def first_decision(name):
    """early and late of a record's first cycle."""
    row = (CASES / f"{name}.csv").read_text().splitlines()[2].split(",")
    return int(row[3]), int(row[4])


@pytest.mark.parametrize("name", MUST_PASS)
def test_enabled_runs_start_outside_on_their_side_and_settle(name):
    errors, inside = loop_settle.read_record(CASES / f"{name}.csv")
    early, late = first_decision(name)
    assert (late if name.endswith("late") else early) == 1
    assert loop_settle.lock_cycle(errors, inside) >= 0


def decisions_of(name):
    rows = [line.split(",") for line in (CASES / f"{name}.csv").read_text().splitlines()[2:]]
    return np.array([int(row[3]) for row in rows]), np.array([int(row[4]) for row in rows])


@pytest.mark.parametrize("name", MUST_PASS)
def test_a_run_read_from_its_first_inside_cycle_did_not_start_outside(name):
    early, late = decisions_of(name)
    step = 1.0 if name.endswith("late") else -1.0
    assert loop_settle.started_outside(early, late, step)
    first_inside = int(np.flatnonzero((early == 0) & (late == 0))[0])
    assert not loop_settle.started_outside(early[first_inside:], late[first_inside:], step)
    # and a start read on the other side is not outside on its own side
    assert not loop_settle.started_outside(early, late, -step)


@pytest.mark.parametrize("name", MUST_FAIL)
def test_runs_without_injection_or_pump_do_not_settle(name):
    errors, inside = loop_settle.read_record(CASES / f"{name}.csv")
    assert loop_settle.lock_cycle(errors, inside) == -1


def test_records_reach_the_logics_first_judgement():
    for name in MUST_PASS + MUST_FAIL:
        errors, _ = loop_settle.read_record(CASES / f"{name}.csv")
        assert errors.size >= loop_settle.LIMIT_CYCLES


@pytest.mark.parametrize("name", MUST_PASS)
def test_the_logic_reads_lock_at_the_end_of_enabled_runs(name):
    assert loop_settle.read_logic_lock(CASES / f"{name}.csv")[-1]


@pytest.mark.parametrize("name", MUST_FAIL)
def test_the_logic_never_reads_lock_without_injection_or_pump(name):
    assert not loop_settle.read_logic_lock(CASES / f"{name}.csv").any()


def run_figures(name, **changes):
    figures = {f"settle_{name}_{key}": 1 for key in ("locked", "started_outside", "logic_mode_entered",
                                                      "logic_judged", "logic_lock")}
    return figures | {f"settle_{name}_{key}": value for key, value in changes.items()}


def test_a_run_passes_only_with_the_logics_lock_flag():
    assert loop_settle.run_passes(run_figures("injection_late"), "injection_late")
    for key in ("locked", "started_outside", "logic_mode_entered", "logic_judged", "logic_lock"):
        assert not loop_settle.run_passes(run_figures("injection_late", **{key: 0}), "injection_late")
    assert not loop_settle.run_passes({}, "injection_late")


def test_a_disabled_run_fails_only_when_neither_reading_locks():
    name = "fallback_late_disabled"
    assert loop_settle.twin_fails(run_figures(name, locked=0, logic_lock=0), name)
    assert not loop_settle.twin_fails(run_figures(name, locked=0), name)
    assert not loop_settle.twin_fails(run_figures(name, logic_lock=0), name)
    # a record that ends before the judgement, or a logic that never entered the mode, tells nothing
    assert not loop_settle.twin_fails(run_figures(name, locked=0, logic_lock=0, logic_judged=0), name)
    assert not loop_settle.twin_fails(run_figures(name, locked=0, logic_lock=0, logic_mode_entered=0), name)
    assert not loop_settle.twin_fails({}, name)


def record_figures(name, path):
    errors, inside = loop_settle.read_record(path)
    early, late = decisions_of(name)
    return run_figures(name, locked=int(loop_settle.lock_cycle(errors, inside) >= 0),
                       started_outside=int(loop_settle.started_outside(early, late, 1 if name.endswith("late") else -1)),
                       logic_lock=int(loop_settle.read_logic_lock(path)[-1]))


@pytest.mark.parametrize("name", MUST_PASS)
@pytest.mark.parametrize("flag", ["0", "1"])
def test_an_enabled_record_passes_only_when_its_lock_flag_reads_1(name, flag, tmp_path):
    lines = (CASES / f"{name}.csv").read_text().splitlines()
    path = tmp_path / f"{name}.csv"
    path.write_text("\n".join(lines[:-1] + [lines[-1][:-1] + flag]) + "\n")
    assert loop_settle.run_passes(record_figures(name, path), name) == (flag == "1")


# runs

def test_injection_runs_start_outside_the_window():
    channels = {"injection": {"n": 18, "band": 2, "vctrl": 0.22, "trim": 7},
                "fallback": {"n": 16, "band": 2, "vctrl": 0.24, "trim": 7}}
    runs = loop_settle.loop_runs(PARAMS, channels, "tt")
    t_off, delta = PARAMS["t_off_s"], PARAMS["delta_s"]
    margin = max(loop_settle.WINDOW_MARGIN, loop_settle.WINDOW_MARGIN_SHARE * delta)
    assert margin >= 2 * PS
    assert runs["injection_late"]["step_s"] == pytest.approx(t_off + delta + margin)
    assert runs["injection_early"]["step_s"] == pytest.approx(t_off - delta - margin)
    assert runs["fallback_late"]["step_s"] == pytest.approx(1 / (8 * 16 * loop_settle.F_REF))
    assert runs["fallback_early"]["step_s"] == pytest.approx(-1 / (8 * 16 * loop_settle.F_REF))
    assert runs["fallback_late"]["mode"] == "fallback" and runs["fallback_late"]["n"] == 16
    assert runs["injection_early"]["basin_s"] < 0 < runs["injection_late"]["basin_s"]
    cp = CornerParameters.from_dict(PARAMS)
    assert runs["injection_late"]["vctrl"] == pytest.approx(cp.vctrl_for(2, 18 * loop_settle.F_REF))
    assert runs["fallback_early"]["vctrl"] == pytest.approx(cp.vctrl_for(2, 16 * loop_settle.F_REF))
    assert runs["injection_late"]["vctrl_preset"] == 0.22 and runs["fallback_late"]["vctrl_preset"] == 0.24
    off = loop_settle.disabled(runs["injection_late"])
    assert off["inject"] is False and not loop_settle.enabled(off)
    off = loop_settle.disabled(runs["fallback_early"])
    assert off["pump"] is False and not loop_settle.enabled(off)


def test_runs_refuse_another_channel():
    channels = {"injection": {"n": 18, "band": 2, "vctrl": 0.22, "trim": 7},
                "fallback": {"n": 18, "band": 2, "vctrl": 0.24, "trim": 7}}
    with pytest.raises(ValueError):
        loop_settle.loop_runs(PARAMS, channels, "tt")
    del channels["fallback"]["vctrl"]
    with pytest.raises(ValueError):
        loop_settle.loop_runs(PARAMS, channels, "ss_hot")


# waveforms

def waves_with_shift(shift, phase_offset, f=4.5e9, n=18):
    """A phase record with one pulse whose centre is 2 ns in, the ring's crossing
    `phase_offset` after it, and a step of -shift * f in beh_theta across the pulse."""
    time = np.linspace(0, 4e-9, 4001)
    centre = 2e-9
    f_nom = n * loop_settle.F_REF
    theta0 = -(f * (centre + phase_offset)) % 1.0
    theta = theta0 + (f - f_nom) * time - shift * f * np.clip((time - centre + 15 * PS) / (30 * PS), 0, 1)
    gate = VDD * np.clip((np.abs(time - centre) - 15 * PS) / (4 * PS) + 0.5, 0, 1)
    return {"time": time, "v(beh_theta)": theta, "v(beh_freq)": np.full_like(time, f / 1e9),
            "v(xtop.xpulser.gate)": gate}


@pytest.mark.parametrize("shift,offset", [(2 * PS, -9 * PS), (-4 * PS, 12 * PS)])
def test_pulse_shift_reads_phase_and_shift_with_their_signs(shift, offset):
    waves = waves_with_shift(shift, offset)
    pulses = loop_settle.gate_pulses(waves, VDD)
    assert len(pulses) == 1
    phase, measured = loop_settle.pulse_shift(waves, 18, pulses[0])
    assert phase == pytest.approx(offset, abs=0.05 * PS)
    assert measured == pytest.approx(shift, abs=0.05 * PS)


def test_free_frequency_reads_the_phase_slope():
    waves = waves_with_shift(0.0, 0.0, f=4.49e9)
    assert loop_settle.free_frequency(waves, 18, 0.1e-9, 1.5e-9) == pytest.approx(4.49e9, rel=1e-9)


def test_a_feedback_edge_in_the_entry_cycle_is_refused():
    marks = 25.4e-9 + 4e-9 * np.arange(5)
    loop_settle.check_first_feedback("run", marks + 10 * PS, marks)
    with pytest.raises(ValueError):
        loop_settle.check_first_feedback("run", np.concatenate(([21.5e-9], marks + 10 * PS)), marks)
    with pytest.raises(ValueError):
        loop_settle.check_first_feedback("run", marks[1:] + 10 * PS, marks)
    with pytest.raises(ValueError):
        loop_settle.check_first_feedback("run", np.array([]), marks)


@pytest.mark.parametrize("delay", [86 * PS, 130 * PS])
def test_a_run_stops_after_the_read_of_its_last_comparison(delay):
    first = loop_deck.earliest_first(5)
    stop = loop_settle.run_stop(first)
    time = np.arange(0, stop + 0.5 * PS, 1 * PS)
    period = loop_settle.T_REF
    phase = (time - first - delay) % period
    clock = np.where(phase < period / 2, VDD, 0.0)
    waves = {"time": time, "v(ref_clk)": clock, "v(early)": np.zeros(time.size), "v(late)": np.zeros(time.size)}
    marks = first + period * np.arange(loop_settle.LIMIT_CYCLES) + 200 * PS
    early, _, reads = loop_settle.decisions(waves, VDD, marks)
    assert early.size == loop_settle.LIMIT_CYCLES
    assert reads[-1] == pytest.approx(first + loop_settle.LIMIT_CYCLES * period + delay, abs=2 * PS)
    assert stop - reads[-1] > 0.3e-9


def test_the_calibration_stops_after_its_last_free_running_span():
    first = loop_deck.earliest_first(5)
    last_source = first + (loop_settle.CALIBRATION_CYCLES - 1) * loop_settle.T_REF
    stop = loop_settle.calibration_stop(first)
    assert last_source + loop_settle.FREE_SPAN[1] < stop < last_source + loop_settle.T_REF
    assert stop - (last_source + loop_settle.FREE_SPAN[1]) == pytest.approx(0.1e-9)


def test_pfd_delay_pairs_each_fb_edge_with_the_next_dn():
    after = 25e-9
    time = np.linspace(0, after + 20e-9, 40001)
    fb_rises = after + 1e-9 + 4e-9 * np.arange(4)
    fb = sum(((time > t) & (time < t + 1e-9)) for t in fb_rises) * VDD
    dn = sum(((time > t + 55 * PS) & (time < t + 100 * PS)) for t in fb_rises) * VDD
    waves = {"time": time, "v(fb)": fb.astype(float), "v(xtop.dn)": dn.astype(float)}
    assert loop_settle.pfd_delay(waves, VDD, after) == pytest.approx(55 * PS, abs=1.5 * PS)
    waves["v(xtop.dn)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        loop_settle.pfd_delay(waves, VDD, after)


# inputs

def test_a_missing_parameter_fails(tmp_path):
    params = dict(PARAMS)
    del params["pull_shift_s"]
    with pytest.raises(ValueError):
        loop_settle.settle(tmp_path, "tt", params, {})


def test_a_run_without_its_step_fails(tmp_path):
    run = {"mode": "injection", "n": 18, "band": 2, "vctrl": 0.22, "fine": 64, "trim": 7}
    with pytest.raises(ValueError, match="lacks step_s"):
        loop_settle.settle(tmp_path, "tt", dict(PARAMS, ring_gain_vbp_ratio=0.4), {"injection_late": run})


@pytest.mark.parametrize("params", [{}, {"ring_gain_vbp_ratio": 0.0}, {"ring_gain_vbp_ratio": -0.4},
                                    {"ring_gain_vbp_ratio": 3.0}])
def test_the_gain_ratio_must_be_given_and_sensible(params):
    with pytest.raises(ValueError):
        loop_settle.gain_ratio(params)
    assert loop_settle.gain_ratio({"ring_gain_vbp_ratio": 0.4}) == 0.4


def test_deep_nodes_follow_instances_into_their_cells():
    cells = {"top": "\n".join([".subckt top a q vdd vss", "xinner a mid vdd vss inner", "nm1 q mid vss vss nmos_lvt l=21n",
                                ".ends"]),
             "inner": "\n".join([".subckt inner in out vdd vss", "nm2 x in vss vss nmos_lvt l=21n nfin=1",
                                  "r1 x out 1k", ".ends"])}
    assert loop_settle.deep_nodes(cells, "top") == ["mid", "xinner.x"]


def test_every_run_starts_from_the_logics_reset_at_its_vctrl():
    injection = {"mode": "injection", "vctrl": 0.22, "trim": 7}
    fallback = {"mode": "fallback", "vctrl": 0.24, "trim": 7}
    assert loop_settle.start_key(injection) == loop_settle.start_key(loop_settle.disabled(injection)) == 0.22
    assert loop_settle.start_key(fallback) == loop_settle.start_key(loop_settle.disabled(fallback)) == 0.24


def test_disabled_runs_cut_their_outputs_from_the_logic():
    injection = {"mode": "injection", "n": 18, "band": 2, "vctrl": 0.22, "fine": 64, "trim": 7}
    fallback = dict(injection, mode="fallback", n=16)
    assert loop_settle.held_outputs(injection) == loop_settle.held_outputs(fallback) == {}
    assert loop_settle.held_outputs(loop_settle.disabled(injection)) == {"inj_en": 0}
    assert loop_settle.held_outputs(loop_settle.disabled(fallback)) == {"park": 1}
    first = loop_settle.first_edge(injection)
    lines = "\n".join(loop_deck.entry_lines("fallback", 16, 2, 7, 64, first, [first], VDD, {"park": 1}))
    assert "vpark park vss {1*vdd}" in lines
    assert " logic_park " in lines and " park " not in lines.split("awhole_dac")[1]
    with pytest.raises(ValueError):
        loop_deck.entry_lines("fallback", 16, 2, 7, 64, first, [first], VDD, {"early": 0})


def test_deep_nodes_of_a_flat_cell_are_its_internal_nodes_only():
    cell = "\n".join([".subckt demo a b vdd vss", "* comment", "nm1 x a vss vss nmos_lvt l=21n nfin=1",
                      "+ asej=1e-15", "r1 x y 1k", "cy y 0 1f", "nm2 b y vdd vdd pmos_lvt l=21n nfin=1", ".ends"])
    assert loop_settle.deep_nodes({"demo": cell}, "demo") == ["x", "y"]


def test_switch_shape_gives_the_width_of_a_full_pulse_and_less_of_a_shallow_one():
    time = np.linspace(0, 1e-9, 20001)

    def pulse(depth):
        edge = np.clip((np.abs(time - 0.5e-9) - 20 * PS) / (5 * PS) + 0.5, 0, 1)
        return VDD - depth * (1 - edge)

    full = {"time": time, "v(xtop.xpulser.gate)": pulse(VDD)}
    pulses = loop_settle.gate_pulses(full, VDD)
    assert len(pulses) == 1
    integral, lag = loop_settle.switch_shape(full, VDD, pulses)
    assert integral == pytest.approx(40 * PS, rel=0.02)
    assert abs(lag) < 0.1 * PS
    shallow = {"time": time, "v(xtop.xpulser.gate)": pulse(0.4)}
    pulses = loop_settle.gate_pulses(shallow, VDD)
    assert loop_settle.switch_shape(shallow, VDD, pulses)[0] < 0.9 * 40 * PS
