import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import loop_deck  # noqa: E402
import presets  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 0.7
T_REF = 4 * NS


def square(time, rises, falls, high=VDD, edge=20 * PS):
    """A clock of straight edges whose mid points are at `rises` and `falls`."""
    events = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    points = [(time[0], 0.0 if events[0][1] else high)]
    for t, up in events:
        points += [(t - edge / 2, 0.0 if up else high), (t + edge / 2, high if up else 0.0)]
    points.append((time[-1], points[-1][1]))
    times, values = zip(*points)
    return np.interp(time, times, values)


def run_waves(errors, n=18, fine=64, vctrl=None, drop=None, extra_cycle=None):
    """Waves of a ten-cycle run: ref_mark every reference period from 4 ns, fb at ref_mark plus `errors`, and an
    output clock of n cycles a feedback period."""
    errors = np.asarray(errors, dtype=float)
    marks = 4 * NS + T_REF * np.arange(errors.size)
    feedback = marks + errors
    if drop is not None:
        feedback = np.delete(feedback, drop)
    output = []
    for k, (early, late) in enumerate(zip(feedback[:-1], feedback[1:])):
        cycles = n + (1 if k == extra_cycle else 0)
        output += list(early + (late - early) * np.arange(cycles) / cycles)
    output += list(feedback[-1] + (feedback[-1] - feedback[-2]) / n * np.arange(n))
    output = np.array(output)
    time = np.arange(0.0, marks[-1] + 1.5 * NS, 1 * PS)
    half = 1 / (n * 250e6) / 2
    waves = {"time": time, "v(xtop.ref_mark)": square(time, marks, marks + 2 * NS),
             "v(fb)": square(time, feedback, feedback + 1 * NS), "v(clk_out)": square(time, output, output + half),
             "v(vctrl)": np.interp(time, marks - T_REF / 4 if vctrl is not None else [0, 1],
                                   vctrl if vctrl is not None else [0.22, 0.22]),
             "i(vsupply)": np.full(time.shape, -1e-3)}
    for bit in range(7):
        waves[f"v(fine{bit})"] = np.full(time.shape, (fine >> bit & 1) * VDD)
    return waves


def decay(steps, cycles=10, keep=0.6, rest=-4 * PS):
    """Phase errors of a ring that removes a share of its error every cycle, with steps of the record's sign."""
    errors, state = [], 0.0
    jumps = dict(steps)
    for k in range(cycles):
        state = state * keep if k not in jumps else state * keep - jumps[k]
        errors.append(rest + state)
    return np.array(errors)


def injection_steps(n=18):
    return loop.reference_steps("injection", n)


def test_steps_on_the_ring_side():
    period = 1 / (18 * 250e6)
    assert loop.reference_steps("injection", 18) == [(3, pytest.approx(-period / 8)), (7, pytest.approx(period / 24))]
    assert loop.reference_steps("fallback", 16) == [(3, pytest.approx(-1 / (16 * 250e6) / 8))]


def test_reference_edges_carry_each_step_from_its_comparison():
    edges = loop.reference_edges(5 * NS, [(3, -30 * PS), (7, 10 * PS)])
    assert edges[2] == pytest.approx(5 * NS + 2 * T_REF)
    assert edges[3] == pytest.approx(5 * NS + 3 * T_REF - 30 * PS)
    assert edges[9] == pytest.approx(5 * NS + 9 * T_REF - 20 * PS)


def test_reference_source_edges():
    text = loop_deck.reference_source([1 * NS, 5 * NS], VDD)
    values = [float(v) for v in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[1:5] == pytest.approx([1 * NS, 1.1 * NS, 3 * NS, 3.1 * NS])
    assert levels[1:5] == [0.0, VDD, VDD, 0.0]
    with pytest.raises(ValueError):
        loop_deck.reference_source([1 * NS, 3 * NS], VDD)


def test_warm_entry_writes_the_codes_and_then_the_control_word():
    writes = loop_deck.register_writes("injection", 18, 2, 7)
    assert writes == [(5, 2), (1, 4), (2, 7), (3, loop_deck.DEAD_ZONE), (0, 0x19)]
    assert loop_deck.register_writes("fallback", 14, 7, 3, fine=70)[-2:] == [(6, 70), (0, 0x1b)]
    edges = loop_deck.entry_edges(30 * NS, len(writes))
    assert list(edges) == pytest.approx([6 * NS, 10 * NS, 14 * NS, 18 * NS, 22 * NS, 26 * NS])
    assert loop_deck.earliest_first(len(writes)) == pytest.approx(loop_deck.FIRST_EDGE + 6 * loop_deck.T_REF)


def levels_at(line, instants):
    """Levels of a PWL source line at the given instants."""
    text = line.split("pwl(", 1)[1].rstrip(")").split() if "pwl(" in line else ["0", line.split()[-1]]
    times, values = np.array(text[0::2], dtype=float), np.array(text[1::2], dtype=float)
    return np.interp(instants, times, values)


def test_write_sources_hold_each_write_across_its_edge():
    writes = [(5, 2), (1, 4), (0, 0x19)]
    edges = [1 * NS, 5 * NS, 9 * NS]
    lines = {line.split()[0][1:]: line for line in loop_deck.write_sources(writes, edges, VDD)}
    at = np.array(edges)
    assert list(levels_at(lines["reg_write"], at)) == [VDD] * 3
    assert levels_at(lines["reg_write"], 12 * NS) == 0
    address = sum((levels_at(lines[f"ra{bit}"], at) > VDD / 2).astype(int) << bit for bit in range(3))
    data = sum((levels_at(lines[f"wd{bit}"], at) > VDD / 2).astype(int) << bit for bit in range(8))
    assert list(address) == [5, 1, 0] and list(data) == [2, 4, 0x19]
    # no dip where two writes meet
    assert levels_at(lines["reg_write"], np.linspace(1 * NS, 9 * NS, 801)).min() == VDD
    with pytest.raises(ValueError):
        loop_deck.write_sources(writes, edges[:2], VDD)


def test_sign_check_passes_a_correcting_ring():
    rest, results = loop.sign_check(decay(injection_steps()), injection_steps())
    assert rest == pytest.approx(-4 * PS)
    assert [r["passed"] for r in results] == [True, True]
    assert results[0]["first"] > 0 > results[1]["first"]


def test_sign_check_fails_a_ring_that_runs_away():
    assert not all(r["passed"] for r in loop.sign_check(decay(injection_steps(), keep=1.3), injection_steps())[1])


def test_sign_check_fails_a_swapped_step():
    steps = injection_steps()
    swapped = [(index, -step) for index, step in steps]
    results = loop.sign_check(decay(swapped), steps)[1]
    assert not results[0]["shown"] and not results[1]["shown"]


@pytest.mark.parametrize("overshoot, passed", [(5 * PS, True), (15 * PS, False)])
def test_sign_check_limits_the_crossing_to_the_window(overshoot, passed):
    steps = [(2, -30 * PS)]
    errors = np.array([0, 0, 30, 10, -overshoot / PS, -1, 0, 0, 0, 0]) * PS
    assert loop.sign_check(errors, steps)[1][0]["passed"] is passed


def test_sign_check_needs_two_cycles_after_a_step():
    with pytest.raises(ValueError):
        loop.sign_check(np.zeros(10), [(2, -30 * PS), (3, 10 * PS)])
    with pytest.raises(ValueError):
        loop.sign_check(np.zeros(10), [(1, -30 * PS)])


@pytest.mark.parametrize("moved, passed", [(-2e-6, True), (2e-6, False)])
def test_vctrl_turns_down_after_a_late_step(moved, passed):
    # vctrl rising 3 uV a cycle before the step, as a fast ring's integral path does
    vctrl = 0.22 + 3e-6 * np.arange(6)
    vctrl[4:] += moved
    assert loop.vctrl_check(vctrl, [(3, -30 * PS)])[0]["passed"] is passed
    assert loop.vctrl_check(vctrl, [(3, 30 * PS)])[0]["passed"] is not passed


def test_vctrl_check_needs_samples_around_the_step():
    with pytest.raises(ValueError):
        loop.vctrl_check(np.full(4, 0.22), [(3, -30 * PS)])


def test_count_check_known_runs():
    errors = decay(injection_steps())
    marks = 4 * NS + T_REF * np.arange(10)
    passed, near, cycles = loop.count_check(run_waves(errors), VDD, 18, marks)
    assert passed and near == [1] * 10 and cycles == [18] * 9
    assert not loop.count_check(run_waves(errors, extra_cycle=4), VDD, 18, marks)[0]
    assert not loop.count_check(run_waves(errors, drop=5), VDD, 18, marks)[0]
    assert not loop.count_check(run_waves(errors), VDD, 16, marks)[0]


def test_record_of_a_run():
    errors = decay(injection_steps())
    data = loop.record(run_waves(errors, fine=70), VDD, 18, 3 * NS)
    assert data["phase_error_s"] == pytest.approx(errors, abs=0.05 * PS)
    assert data["ref_mark_s"][0] == pytest.approx(4 * NS, abs=0.05 * PS)
    assert list(data["fine"]) == [70] * 10


def test_record_refuses_a_short_run():
    with pytest.raises(ValueError):
        loop.record(run_waves(decay(injection_steps(), cycles=8)), VDD, 18, 3 * NS)


def test_analyse_a_correcting_injection_run():
    figures, data = loop.analyse(run_waves(decay(injection_steps())), "injection", 18, VDD, injection_steps(), 3 * NS)
    assert figures["injection_ok"] == 1 and figures["injection_count_ok"] == 1
    assert figures["injection_power_mw"] == pytest.approx(0.7)
    assert data["power_w"] == pytest.approx(0.7e-3)


def test_analyse_a_fallback_run_whose_vctrl_goes_the_wrong_way():
    steps = loop.reference_steps("fallback", 16)
    errors = decay(steps)
    rising = 0.22 + 1e-3 * np.clip(np.arange(10) - 3, 0, None)
    figures, _ = loop.analyse(run_waves(errors, n=16, vctrl=rising), "fallback", 16, VDD, steps, 3 * NS)
    assert figures["fallback_count_ok"] == 1 and figures["fallback_sign_ok"] == 0 and figures["fallback_ok"] == 0
    figures, _ = loop.analyse(run_waves(errors, n=16, vctrl=0.44 - rising), "fallback", 16, VDD, steps, 3 * NS)
    assert figures["fallback_ok"] == 1


def test_step_file_has_a_generated_line(tmp_path):
    data = loop.record(run_waves(decay(injection_steps())), VDD, 18, 3 * NS)
    loop.write_step(tmp_path / "step.csv", data)
    lines = (tmp_path / "step.csv").read_text().splitlines()
    assert "generated" in lines[0] and lines[1] == "ref_mark_s,phase_error_s,fine,vctrl_v"
    assert np.loadtxt(tmp_path / "step.csv", delimiter=",", skiprows=2).shape == (10, 4)


def test_log_iterations(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total iterations = 120\n\nTransient iterations = 100\n")
    assert loop.log_iterations(log) == 100
    log.write_text("Total iterations = 120\n")
    assert loop.log_iterations(log) == 120
    log.write_text("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(loop.spice.SimulationError):
        loop.log_iterations(log)


def test_fine_code_read_from_pins():
    time_axis = np.linspace(0, 10e-9, 1001)
    waves = {f"v(fine{bit})": np.where(time_axis < 5e-9, (70 >> bit & 1) * 0.7, (69 >> bit & 1) * 0.7) for bit in range(7)}
    codes = loop.fine_codes(time_axis, waves, 0.7, np.array([1e-9, 4e-9, 6e-9, 9e-9]))
    assert list(codes) == [70, 70, 69, 69]


def test_code_bits_lsb_first():
    lines = loop_deck.code_bits("band", 6, 3)
    assert lines == ["vband0 band0 vss {0*vdd}", "vband1 band1 vss {1*vdd}", "vband2 band2 vss {1*vdd}"]


def test_cells_split_by_name():
    text = ".subckt a x y\nr1 x y 1\n.ends\n.subckt B p q\nc1 p q 1f\n.ends B\n"
    cells = loop_deck.split_cells(text)
    assert sorted(cells) == ["a", "b"] and cells["b"].endswith(".ends B")


def test_ring_pump_deck_drops_the_receiver_and_detector():
    text = loop_deck.ring_pump_deck("tt", 18, 2, 0.22, 6e-9, trim=1)
    top = text[text.index(".subckt lynlock "):]
    top = top[:top.index(".ends")]
    assert "xreceiver" not in top and "xpfd" not in top
    assert "xring" in top and "xpump" in top and "xpulser" in top and "xdivider" in top
    assert "vdiv_rstb div_rstb vss 0" in text and "vpark park vss {vdd}" in text


def test_loop_deck_settings_by_process_and_channel():
    options, step = loop_deck.simulation_settings("tt", 18)
    assert options == loop_deck.OPTIONS and step == pytest.approx(1 / (18 * 250e6) / 50)
    options, step = loop_deck.simulation_settings("ff_cold", 18)
    assert options == loop_deck.FAST_OPTIONS and step == pytest.approx(1 / (18 * 250e6) / 50)
    options, step = loop_deck.simulation_settings("ff_cold", 14)
    assert options == loop_deck.OPTIONS and step == loop_deck.FAST_STEP


def band_common():
    points = np.array([0.19, 0.23, 0.27])
    table = np.array([[5.0, 4.4, 3.9], [4.3, 3.8, 3.3]])
    return {"table": (points, table)}


@pytest.mark.parametrize("target, band", [(4.2e9, 0), (4.0e9, 1), (3.6e9, 1)])
def test_band_whose_vctrl_is_nearest_the_window_centre(target, band):
    chosen, vctrl, gain = presets.table_setting(band_common(), "tt", target, [])
    assert chosen == band and 0.19 < vctrl < 0.27 and gain < 0


def test_band_out_of_reach_fails():
    with pytest.raises(presets.spice.SimulationError):
        presets.table_setting(band_common(), "tt", 5.5e9, [])


def fake_probes(monkeypatch, frequency_at):
    calls = []

    def probe(folder, corner, n, band, vctrl, common):
        calls.append(vctrl)
        return frequency_at(vctrl)
    monkeypatch.setattr(presets, "probe", probe)
    return calls


@pytest.mark.parametrize("bend", [0.0, 2e10])
def test_probes_put_the_ring_on_frequency(monkeypatch, bend):
    # the table says 0.23 V for 3.8 GHz; the ring sits a few percent slower, with some curvature
    calls = fake_probes(monkeypatch, lambda v: 3.7e9 - 1.2e10 * (v - 0.23) + bend * (v - 0.23) ** 2)
    tuned = presets.on_frequency("/nonexistent", "tt", 15.2, band_common(), [])
    target = 15.2 * 250e6
    assert abs(3.7e9 - 1.2e10 * (tuned["vctrl"] - 0.23) + bend * (tuned["vctrl"] - 0.23) ** 2 - target) < 1e-4 * target
    assert 3 <= len(calls) <= presets.PROBES


def test_probes_refuse_a_ring_that_speeds_up_with_vctrl(monkeypatch):
    fake_probes(monkeypatch, lambda v: 3.7e9 + 1.2e10 * (v - 0.23))
    with pytest.raises(presets.spice.SimulationError):
        presets.on_frequency("/nonexistent", "tt", 15.2, band_common(), [])


def test_probes_refuse_a_ring_that_never_settles(monkeypatch):
    fake_probes(monkeypatch, lambda v: 3.7e9 - 1.2e10 * (v - 0.23) + 5e7 * np.sin(v * 4e3))
    with pytest.raises(presets.spice.SimulationError):
        presets.on_frequency("/nonexistent", "tt", 15.2, band_common(), [])


def test_a_channel_given_the_decks_ratio_needs_fewer_probes(monkeypatch):
    # the deck runs 2.5% slower than the table at every vctrl; the first channel tells that ratio
    table_at = lambda v: np.interp(v, [0.19, 0.23, 0.27], [4.3e9, 3.8e9, 3.3e9])  # band 1 of the table
    calls = fake_probes(monkeypatch, lambda v: 0.975 * table_at(v))
    told = []
    first = presets.on_frequency("/nonexistent", "tt", 15.2, band_common(), [], tell=told.append)
    assert told == [pytest.approx(0.975)] and len(calls) >= 2
    calls.clear()
    second = presets.on_frequency("/nonexistent", "tt", 15.6, band_common(), [], scale=told[0])
    assert len(calls) == 1
    assert abs(0.975 * table_at(second["vctrl"]) / (15.6 * 250e6) - 1) < 1e-4
    assert abs(0.975 * table_at(first["vctrl"]) / (15.2 * 250e6) - 1) < 1e-4


@pytest.mark.parametrize("start_error", [0.0, 3e-12, -5e-12])
def test_placed_first_gives_the_start_error_with_the_band_write_moved(start_error):
    # a ring at 4 GHz after the band write, whose edges move by (1 - ratio) of any move of the reference
    n, period, ratio, delay, mark = 16, 0.25e-9, 0.45, 30e-12, 0.2e-9
    clock = 0.137e-9 + period * np.arange(120)
    found = {"clock": clock, "entry": 21e-9, "divider_delay": delay, "mark_delay": mark, "ratio": ratio}
    first = presets.placed_first(found, n, start_error)
    move = first - (found["entry"] + loop_deck.T_REF)
    assert abs(move) <= period / ratio / 2 + 1e-15
    # the divider counts from the first clock edge after the release, 100 ps after the entry edge
    moved = clock + (1 - ratio) * move
    counted = int(np.flatnonzero(moved > found["entry"] + move + 100e-12)[0])
    error = moved[counted + n] + delay - first - mark
    assert error == pytest.approx(start_error, abs=1e-15)


def test_placed_first_needs_the_clock_past_the_first_edge():
    found = {"clock": 0.1e-9 + 0.25e-9 * np.arange(80), "entry": 18e-9, "divider_delay": 30e-12,
             "mark_delay": 0.2e-9, "ratio": 0.5}
    with pytest.raises(presets.spice.SimulationError, match="clock ends"):
        presets.placed_first(found, 16, 0.0)


def flag_waves(**levels):
    """Waves whose logic outputs end at the given levels (1 high, 0 low) after 44 ns."""
    time = np.arange(0.0, 44 * NS, 10 * PS)
    return {"time": time, **{f"v({name})": np.full(time.shape, value * VDD) for name, value in levels.items()}}


ENTERED = {"injection": dict(lock=0, fallback=0, div_rstb=1, inj_en=1, park=1),
           "fallback": dict(lock=0, fallback=0, div_rstb=1, inj_en=0, park=0)}


@pytest.mark.parametrize("mode", ["injection", "fallback"])
def test_logic_mode_entered_on_a_warm_entry(mode):
    flags = loop.logic_flags(flag_waves(**ENTERED[mode]), mode, mode, VDD, 8 * NS)
    assert flags[f"{mode}_logic_mode_entered"] == 1
    assert flags[f"{mode}_logic_cycles_to_judgement"] == loop_deck.LOGIC_JUDGEMENT_CYCLES + 1 - 9


@pytest.mark.parametrize("mode, change", [
    # no control write: the logic idles with the divider in reset and the pump parked
    ("injection", dict(div_rstb=0, inj_en=0)),
    ("fallback", dict(div_rstb=0, park=1)),
    # the other mode's control word
    ("injection", dict(inj_en=0, park=0)),
    ("fallback", dict(inj_en=1, park=1)),
])
def test_logic_mode_not_entered_without_its_control_word(mode, change):
    flags = loop.logic_flags(flag_waves(**(ENTERED[mode] | change)), mode, mode, VDD, 8 * NS)
    assert flags[f"{mode}_logic_mode_entered"] == 0


def test_acquisition_with_the_pulser_on_is_not_entered():
    flags = loop.logic_flags(flag_waves(**(ENTERED["fallback"] | dict(inj_en=1))), "fallback", "fallback", VDD, 8 * NS)
    assert flags["fallback_logic_mode_entered"] == 0
