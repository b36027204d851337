import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop_spur  # noqa: E402
from test_loop import square  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 0.7
T_REF = 4 * NS
N = 18
F_OUT = N / T_REF
STEP = 3e-4


def params(edge_offset=7.4 * PS, delta=18.6 * PS):
    """Model inputs with a pull that removes 0.4 of a late phase and a tenth of an early one."""
    return {"t_off_s": edge_offset, "delta_s": delta, "marker_slope": 0.3, "window_centre_s": 0.0,
            "pull_phase_s": [-20 * PS, 0.0, 10 * PS, 30 * PS, 40 * PS],
            "pull_shift_s": [2 * PS, 0.0, -4 * PS, -12 * PS, -16 * PS], "fine_step": [STEP] * 8}


def test_predicted_spur_of_a_known_sawtooth():
    assert loop_spur.predicted_spur(11.4 * PS, 4.5e9) == pytest.approx(-25.80, abs=0.01)
    assert loop_spur.predicted_spur(5.7 * PS, 4.5e9) == pytest.approx(-31.82, abs=0.01)
    with pytest.raises(ValueError):
        loop_spur.predicted_spur(-11.4 * PS, 4.5e9)


def test_balance_is_the_first_phase_where_the_pull_meets_the_drift():
    p = params()
    assert loop_spur.balance_phase(4 * PS, p["pull_phase_s"], p["pull_shift_s"], 26 * PS) == pytest.approx(10 * PS)
    assert loop_spur.balance_phase(8 * PS, p["pull_phase_s"], p["pull_shift_s"], 26 * PS) == pytest.approx(20 * PS)
    assert loop_spur.balance_phase(12 * PS, p["pull_phase_s"], p["pull_shift_s"], 26 * PS) is None
    assert loop_spur.balance_phase(-1 * PS, p["pull_phase_s"], p["pull_shift_s"], 26 * PS) is None


@pytest.mark.parametrize("error, offset", [(0.0, 8), (1e-4, 9), (-1e-4, 8)])
def test_detuning_puts_the_balance_inside_the_slow_edge(error, offset):
    # the slow edge at 26 ps pulls 10.4 ps a cycle; a step drifts 1.2 ps a cycle
    plan = loop_spur.detuning(params(), 2, error)
    assert plan["edge_s"] == pytest.approx(26 * PS)
    assert plan["offset"] == offset
    assert plan["drift_s"] == pytest.approx((offset * STEP - error) * T_REF)
    assert plan["rest_s"] <= plan["edge_s"]
    assert plan["drift_s"] + STEP * T_REF > 10.4 * PS


def test_detuning_refuses_a_window_early_of_the_null():
    with pytest.raises(ValueError):
        loop_spur.detuning(params(edge_offset=-20 * PS, delta=5 * PS), 2, 0.0)


def spur_waves(drift=9.6 * PS, injected=True, code_step_at=None, cycles=6, start=1.5 * NS, window=18.6 * PS):
    """Waves of a spur run: the ring drifts late by `drift` a cycle and each pulse takes the pull curve's
    correction off it; fb reads the phase through a marker line of slope 0.3, zero at the window's centre."""
    p = params()
    references = start + T_REF * np.arange(cycles + 1)
    phase, phases, edges = 24 * PS, [], []
    period = T_REF / N * (1 + drift / T_REF)
    for edge in references[:-1]:
        phases.append(phase)
        if injected:
            phase -= loop_spur.correction(phase, p["pull_phase_s"], p["pull_shift_s"])
        edges += list(edge + 60 * PS + phase + period * np.arange(N))
        phase += drift
    marks = references[:-1] + 117 * PS
    errors = 0.3 * (np.array(phases) - 7.4 * PS)
    time = np.arange(0.0, references[-1] + 2 * NS, 1 * PS)
    waves = {"time": time, "v(ref_clk)": square(time, references, references + T_REF / 2),
             "v(xtop.ref_mark)": square(time, marks, marks + 2 * NS),
             "v(fb)": square(time, marks + errors, marks + errors + 1 * NS),
             "v(clk_out)": square(time, np.array(edges), np.array(edges) + period / 2)}
    # each decision holds from 0.1 ns after its ref edge to the next, as the detector's flops hold it
    late = np.zeros(time.shape)
    early = np.zeros(time.shape)
    for k, mark in enumerate(marks):
        held = (time >= references[k] + 0.15 * NS) & (time < references[k + 1] + 0.15 * NS)
        seen = errors[k] / 0.3 + 7.4 * PS
        late[held] = VDD * (seen > 7.4 * PS + window)
        early[held] = VDD * (seen < 7.4 * PS - window)
    waves["v(early)"], waves["v(late)"] = early, late
    code = np.where(time > (references[code_step_at] if code_step_at is not None else np.inf), 73, 72)
    for bit in range(7):
        waves[f"v(fine{bit})"] = VDD * (code >> bit & 1)
    return waves, references


def plan():
    return {"offset": 8, "frequency_error": 0.0, "step": STEP, "edge_s": 26 * PS, "rest_s": 24 * PS,
            "drift_s": 9.6 * PS, "band": 2}


def test_a_resting_run_gives_the_spur_of_its_correction():
    waves, references = spur_waves()
    figures, data = loop_spur.analyse(waves, VDD, N, references[0] - T_REF / 2, params(), plan())
    assert figures["spur_rested"] == 1
    assert figures["spur_correction_ps"] == pytest.approx(9.6, abs=0.05)
    assert figures["spur_predicted_dbc"] == pytest.approx(20 * np.log10(F_OUT * 9.6 * PS), abs=0.05)
    assert figures["spur_dbc"] == pytest.approx(figures["spur_predicted_dbc"], abs=0.3)
    assert figures["spur_rest_ps"] == pytest.approx(24, abs=0.1)
    assert figures["spur_fine"] == 72
    assert figures["spur_fine_steps_slow"] == pytest.approx(8)


def test_a_run_without_injection_walks_away_and_gives_no_spur():
    waves, references = spur_waves(injected=False)
    figures, data = loop_spur.analyse(waves, VDD, N, references[0] - T_REF / 2, params(), plan())
    assert figures["spur_rested"] == 0 and "spur_dbc" not in figures
    assert not data["rest"]["phase_still"] and not data["rest"]["inside"]
    assert figures["spur_rest_moved_ps"] == pytest.approx(4 * 9.6, abs=0.1)


def test_a_run_whose_code_moves_gives_no_spur():
    waves, references = spur_waves(code_step_at=3)
    figures, data = loop_spur.analyse(waves, VDD, N, references[0] - T_REF / 2, params(), plan())
    assert figures["spur_rested"] == 0 and "spur_dbc" not in figures
    assert not data["rest"]["code_still"] and data["rest"]["inside"]


def test_a_run_outside_the_window_gives_no_spur():
    waves, references = spur_waves(window=10 * PS)
    figures, data = loop_spur.analyse(waves, VDD, N, references[0] - T_REF / 2, params(), plan())
    assert "spur_dbc" not in figures and figures["spur_late"] == loop_spur.SPAN_PERIODS + 1


def test_a_short_run_fails():
    waves, references = spur_waves(cycles=5)
    with pytest.raises(ValueError):
        loop_spur.analyse(waves, VDD, N, references[0] - T_REF / 2, params(), plan())


def test_removed_phase_and_rest_phase_from_lines():
    period = T_REF / N
    references = np.array([0.0, T_REF, 2 * T_REF])
    # the ring runs 2 ps slow a cycle and each pulse takes 2 ps off, so it rests 5 ps after each edge
    lines = [(0, 5 * PS, period + 2 * PS / N), (N, 5 * PS - 2 * PS, period + 2 * PS / N)]
    removed, phases, counts = loop_spur.pulse_figures(lines, references, N)
    assert removed == pytest.approx([2 * PS])
    assert phases == pytest.approx([5 * PS, 5 * PS])
    assert list(counts) == [N]


def test_free_clock_carries_on_from_the_trials_entry():
    clock = np.arange(0.0, 10 * NS, 0.2 * NS)
    # the trial's ring speeds up after its own release at 8 ns
    clock[clock > 8.1 * NS] -= 1 * PS * np.arange(1, np.sum(clock > 8.1 * NS) + 1)
    carried, period = loop_spur.free_clock({"clock": clock, "entry": 8.1 * NS}, 12 * NS)
    assert period == pytest.approx(0.2 * NS)
    assert carried[:41] == pytest.approx(clock[:41])
    assert carried[45] == pytest.approx(9 * NS)
    assert carried[-1] > 12 * NS


def test_ring_phase_through_the_marker_slope():
    assert loop_spur.ring_phase(params(), 0.3 * (20 * PS - 7.4 * PS)) == pytest.approx(20 * PS)
    assert loop_spur.ring_phase(params(), 0.0) == pytest.approx(7.4 * PS)


def test_start_error_moves_the_injection_runs_aim_by_the_phase_wanted():
    # the injection run aimed at -3 ps and read a ring 2 ps late of the null; the spur run wants 20 ps
    injection = {"aim": -3 * PS, "read": 0.3 * (2 * PS - 7.4 * PS)}
    assert loop_spur.start_error(params(), 20 * PS, injection) == pytest.approx(15 * PS)
    assert loop_spur.start_error(params(), 2 * PS, injection) == pytest.approx(-3 * PS)


def test_a_spur_run_that_cannot_be_placed_prints_a_note_and_no_figure(tmp_path, capsys):
    import loop
    figures = loop.spur_figures(tmp_path, "tt", {}, {}, params(), ())
    assert figures == {}
    assert "note: the spur run gave no figures" in capsys.readouterr().out


def test_a_run_that_does_not_rest_names_what_failed(tmp_path, capsys, monkeypatch):
    import loop
    waves, references = spur_waves(injected=False)
    figures, data = loop_spur.analyse(waves, VDD, N, references[0] - T_REF / 2, params(), plan())
    monkeypatch.setattr(loop_spur, "setting", lambda *args: {"plan": plan(), "fine": 72, "edges": references[1:]})
    monkeypatch.setattr(loop_spur, "run", lambda *args: (figures, {**data, "switch_seen": None}))
    settings = {"injection": {"start_error": 0.0}}
    records = {"injection": {"phase_error_s": [0.0]}}
    assert "spur_dbc" not in loop.spur_figures(tmp_path, "tt", settings, records, params(), ())
    out = capsys.readouterr().out
    assert "does not rest" in out and "the phase moved" in out and "late" in out
