import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import buffer_bench  # noqa: E402
import divider_bench  # noqa: E402
import pfd_bench  # noqa: E402
import pump_bench  # noqa: E402
import receiver_bench  # noqa: E402
import ring_bench  # noqa: E402
from lynlock import spice  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 0.7


def square(time, rises, falls, high=VDD, rise_edge=20 * PS, fall_edge=20 * PS):
    """A clock of straight edges whose mid points are at `rises` and `falls`."""
    events = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    points = [(time[0], 0.0 if events[0][1] else high)]
    for t, up in events:
        edge = rise_edge if up else fall_edge
        points += [(t - edge / 2, points[-1][1]), (t + edge / 2, high if up else 0.0)]
    points.append((time[-1], points[-1][1]))
    return np.interp(time, *zip(*points))


# ring replica law

def test_replica_point_finds_the_falling_crossing():
    vbn = np.linspace(0.2, 0.7, 251)
    point, current = ring_bench.replica_point(vbn, 0.3 - vbn, vbn * 1e-3)
    assert point == pytest.approx(0.3, abs=1e-9)
    assert current == pytest.approx(0.3e-3, rel=1e-6)
    assert ring_bench.replica_point(vbn, 0.65 - vbn, vbn)[0] == pytest.approx(0.65)


def test_replica_point_is_nan_where_the_replica_cannot_hold():
    vbn = np.linspace(0.2, 0.7, 251)
    assert np.isnan(ring_bench.replica_point(vbn, 0.1 + 0 * vbn, vbn)).all()
    assert np.isnan(ring_bench.replica_point(vbn, vbn - 0.3, vbn)).all()


def law():
    vbp = 0.15 + 0.01 * np.arange(18)
    vbn = 0.3 + 0.5 * vbp
    current = 90e-6 + 100e-6 * (0.27 - vbp)
    vbn[:3] = current[:3] = np.nan
    return np.column_stack([vbp, vbn, current])


def test_vbn_for_interpolates_the_law():
    assert ring_bench.vbn_for(law(), 0.23)[0] == pytest.approx(0.415)
    assert np.allclose(ring_bench.vbn_for(law(), [0.19, 0.27]), [0.395, 0.435])


@pytest.mark.parametrize("vbp", [0.17, 0.33, [0.2, 0.35]])
def test_vbn_for_refuses_a_vbp_the_replica_cannot_hold(vbp):
    with pytest.raises(ValueError):
        ring_bench.vbn_for(law(), vbp)


def test_vbn_for_refuses_an_empty_law():
    empty = law()
    empty[:, 1] = np.nan
    with pytest.raises(ValueError):
        ring_bench.vbn_for(empty, 0.23)


def test_law_shape_is_current_over_swing():
    shape = ring_bench.law_shape(law(), 0.7, [0.19, 0.27])
    assert shape == pytest.approx([1.0, (90e-6 / 0.43) / (98e-6 / 0.51)])
    dead = law()
    dead[:, 2] = np.nan
    with pytest.raises(ValueError):
        ring_bench.law_shape(dead, 0.7)


# ring run sizing

def test_plan_gives_fifty_steps_to_the_fastest_cycle_and_cycles_to_each_segment():
    step, start, holds, settles = ring_bench.plan([4e9, 8e9, 2e9])
    assert step == pytest.approx(1 / (50 * 8e9))
    assert start == pytest.approx(5.5 / 4e9)
    assert holds == pytest.approx([5.5 / 8e9, 5.5 / 2e9])
    assert settles == pytest.approx([1.5 / 4e9, 1.5 / 8e9, 1.5 / 2e9])
    assert ring_bench.plan([4e9], periods=12)[1] == pytest.approx(13.5 / 4e9)


@pytest.mark.parametrize("guess", [[], [4e9, 0.0], [4e9, np.nan], [[4e9]]])
def test_plan_refuses_a_bad_guess(guess):
    with pytest.raises(ValueError):
        ring_bench.plan(guess)


def test_step_text_stays_off_a_whole_fraction_of_the_stop():
    assert ring_bench.step_text(2e-12, 5.0503e-9) == "2.0000p"
    text = ring_bench.step_text(2e-12, 5.0e-9)
    assert float(text[:-1]) < 2.0
    assert abs(5000 / float(text[:-1]) % 1 - 0.5) < 0.45


def test_band_guess_from_the_bands_before():
    shape = np.array([1.0, 0.8, 0.6])
    assert ring_bench.band_guess(0, [], 9e9, shape) == pytest.approx([9e9, 7.2e9, 5.4e9])
    rows = [np.array([9e9, 7.2e9]), np.array([6e9, 4.8e9])]
    assert ring_bench.band_guess(1, rows[:1], 0, shape) == pytest.approx([9e9 / 1.3, 7.2e9 / 1.3])
    # 1/f linear in the band code
    assert ring_bench.band_guess(2, rows, 0, shape) == pytest.approx([1 / (2 / 6e9 - 1 / 9e9), 1 / (2 / 4.8e9 - 1 / 7.2e9)])


def fake_runs(monkeypatch, true, drift=0.0):
    """ring_bench.stepped replaced by a ring at the `true` frequencies (Hz); returns the steps it was given."""
    steps = []

    def stepped(folder, corner, name, vbps, vbns, bands, fines, hold, step, settle, start):
        steps.append(step)
        return np.column_stack([np.asarray(true) / 1e9, 0.25 + 0 * np.asarray(true), 0 * np.asarray(true) + 1.0,
                                drift + 0 * np.asarray(true)]), None

    monkeypatch.setattr(ring_bench, "stepped", stepped)
    return steps


def test_sized_keeps_a_run_whose_guess_holds(monkeypatch):
    steps = fake_runs(monkeypatch, [4e9, 3e9])
    rows = ring_bench.sized("f", "tt", "r", [0.2, 0.2], [0.4, 0.4], [0, 0], [64, 64], [4.1e9, 3.05e9])
    assert len(steps) == 1
    assert rows[:, 0] == pytest.approx([4.0, 3.0])


@pytest.mark.parametrize("guess", [[4.8e9, 3e9], [4e9, 3.6e9], [3e9, 2e9]])
def test_sized_reruns_from_the_measured_frequencies(monkeypatch, guess):
    # too fast a guess leaves too few measured periods, too slow a one too coarse a step
    steps = fake_runs(monkeypatch, [4e9, 3e9])
    ring_bench.sized("f", "tt", "r", [0.2, 0.2], [0.4, 0.4], [0, 0], [64, 64], guess)
    assert len(steps) == 2
    assert steps[1] == pytest.approx(1 / (50 * 4e9))


def test_sized_refuses_a_segment_that_drifts(monkeypatch):
    fake_runs(monkeypatch, [4e9, 3e9], drift=2e-3)
    with pytest.raises(ValueError):
        ring_bench.sized("f", "tt", "r", [0.2, 0.2], [0.4, 0.4], [0, 0], [64, 64], [4e9, 3e9])
    fake_runs(monkeypatch, [4e9, 3e9], drift=np.nan)
    with pytest.raises(ValueError):
        ring_bench.sized("f", "tt", "r", [0.2, 0.2], [0.4, 0.4], [0, 0], [64, 64], [4e9, 3e9])


def test_sized_fails_when_a_fixed_step_stays_too_coarse(monkeypatch):
    steps = fake_runs(monkeypatch, [4e9])
    with pytest.raises(ValueError):
        ring_bench.sized("f", "tt", "r", [0.2], [0.4], [0], [64], [4e9], step=1 / (30 * 4e9))
    assert len(steps) == 2


def test_half_frequency_of_a_known_wave():
    time, s1, _ = ring_waves(4e9, 0.25, offset=0.3)
    assert ring_bench.half_frequency(time, s1, 1 * NS, 2 * NS) == pytest.approx(4e9, rel=1e-4)
    assert ring_bench.half_frequency(time, s1, 1 * NS, 1.2 * NS) is None


# ring frequency and mode

def ring_waves(frequency, lag, offset=0.0):
    time = np.arange(0, 5 * NS, 1 * PS)
    s1 = np.sin(2 * np.pi * frequency * time) + offset
    s3 = np.sin(2 * np.pi * frequency * (time - lag / frequency))
    return time, s1, s3


@pytest.mark.parametrize("ghz", [2.0, 4.0])
def test_cycle_gives_frequency_and_lag(ghz):
    frequency, lag = ring_bench.cycle(*ring_waves(ghz * 1e9, 0.25), 1 * NS, 4 * NS)
    assert frequency == pytest.approx(ghz, rel=1e-5)
    assert lag == pytest.approx(0.25, abs=1e-3)


def test_cycle_is_not_biased_by_the_duty_cycle():
    frequency, lag = ring_bench.cycle(*ring_waves(4e9, 0.25, offset=0.4), 1 * NS, 4 * NS)
    assert frequency == pytest.approx(4.0, rel=1e-5)


def test_cycle_tells_the_third_harmonic_from_the_fundamental():
    assert ring_bench.cycle(*ring_waves(4e9, 0.75), 1 * NS, 4 * NS)[1] == pytest.approx(0.75, abs=1e-3)
    time, s1, s3 = ring_waves(4e9, 0.25)
    assert ring_bench.cycle(time, s1, -s3, 1 * NS, 4 * NS)[1] == pytest.approx(0.75, abs=1e-3)


@pytest.mark.parametrize("change", [
    lambda t, a, b: (t, 0 * a + 0.1, b),
    lambda t, a, b: (t, a, 0 * b - 0.1),
    lambda t, a, b: (t, np.where(t > 2 * NS, np.nan, a), b),
    lambda t, a, b: (t[::-1], a, b),
])
def test_cycle_refuses_a_dead_or_garbled_ring(change):
    with pytest.raises(ValueError):
        ring_bench.cycle(*change(*ring_waves(4e9, 0.25)), 1 * NS, 4 * NS)


# ring band coverage

def band_rows(*spans):
    return np.array([np.linspace(top, bottom, 5) for top, bottom in spans])


def test_coverage_of_a_known_table():
    low, high, overlap = ring_bench.coverage(band_rows((6.0, 4.6), (4.8, 3.7), (3.9, 3.0), (3.1, 2.4)))
    assert (low, high) == (2.4, 6.0)
    assert overlap == pytest.approx(100 * 0.2 / 3.8)


@pytest.mark.parametrize("spans, least", [
    (((5.0, 4.0), (4.3, 3.4), (3.6, 2.8)), 100 * 0.2 / 3.5),
    (((5.0, 4.1), (4.3, 3.4), (3.7, 2.8)), 100 * 0.2 / 4.2),
])
def test_coverage_takes_the_least_overlap_in_either_place(spans, least):
    assert ring_bench.coverage(band_rows(*spans))[2] == pytest.approx(least)


def test_coverage_stops_at_a_gap_and_reports_it_negative():
    low, high, overlap = ring_bench.coverage(band_rows((5.0, 4.3), (4.1, 3.3)))
    assert (low, high) == (3.3, 4.1)
    assert overlap == pytest.approx(-100 * 0.2 / 4.2)


@pytest.mark.parametrize("table", [
    band_rows((6.0, 5.0), (5.2, 4.1)),
    band_rows((4.1, 3.3), (5.0, 4.3)),
    band_rows((5.0, 4.3)),
    np.where(band_rows((5.0, 4.0), (4.3, 3.4)) > 4.5, np.nan, band_rows((5.0, 4.0), (4.3, 3.4))),
    np.array([5.0, 4.0]),
])
def test_coverage_refuses_a_bad_table(table):
    with pytest.raises(ValueError):
        ring_bench.coverage(table)


# divider

def divider_waves(ratio, delay, high_cycles, count=4):
    period = 0.25 * NS
    release = 20 * period
    time = np.arange(0, release + (count + 0.5) * ratio * period, 1 * PS)
    clk_up = np.arange(1, time[-1] / period) * period
    clk = square(time, clk_up, clk_up + period / 2)
    fb_up = release + (np.arange(count) * ratio + 3) * period + delay
    fb = square(time, fb_up, fb_up + high_cycles * period)
    return time, clk, fb, release, period, fb_up


def test_divider_figures_of_a_known_output():
    time, clk, fb, release, period, fb_up = divider_waves(15, 60 * PS, 4)
    counts, edges, delays, pulse = divider_bench.ratio_figures(time, clk, fb, VDD, release, period)
    assert counts == [15, 15, 15]
    assert np.allclose(edges, fb_up, atol=0.01 * PS)
    assert np.allclose(delays, 60 * PS, atol=0.01 * PS)
    assert pulse == pytest.approx(4 * period, abs=0.01 * PS)


@pytest.mark.parametrize("high_cycles, shortest", [(4, 4), (12, 3)])
def test_divider_pulse_is_the_shorter_of_high_and_low(high_cycles, shortest):
    time, clk, fb, release, period, _ = divider_waves(15, 60 * PS, high_cycles)
    assert divider_bench.ratio_figures(time, clk, fb, VDD, release, period)[3] == pytest.approx(shortest * period)


def test_divider_counts_a_wrong_ratio():
    time, clk, fb, release, period, _ = divider_waves(17, 60 * PS, 4)
    assert divider_bench.ratio_figures(time, clk, fb, VDD, release, period)[0] == [17, 17, 17]


def test_divider_refuses_fb_high_in_reset_or_too_few_edges():
    time, clk, fb, release, period, _ = divider_waves(15, 60 * PS, 4)
    stuck = np.where((time > 16 * period) & (time < 17 * period), VDD, fb)
    with pytest.raises(ValueError):
        divider_bench.ratio_figures(time, clk, stuck, VDD, release, period)
    with pytest.raises(ValueError):
        divider_bench.ratio_figures(time, clk, np.where(time > release + 5 * period, 0.0, fb), VDD, release,
                                    period)
    with pytest.raises(ValueError):
        divider_bench.ratio_figures(time, clk, np.where(time > release + 20 * period, 0.0, fb), VDD, release,
                                    period, intervals=2)
    with pytest.raises(ValueError):
        divider_bench.ratio_figures(time, clk, 0 * fb, VDD, release, period)


# buffer

def buffer_waves(rise_delay, fall_delay, frequency=4e9):
    time = np.arange(0, 12 / frequency, 1 * PS)
    drive = 0.2 * np.sin(2 * np.pi * frequency * time)
    cycles = np.arange(12) / frequency
    out = square(time, cycles + rise_delay, cycles + 0.5 / frequency + fall_delay)
    return time, drive, out


def test_buffer_edge_figures_of_a_known_output():
    time, drive, out = buffer_waves(20 * PS, 35 * PS)
    rise, fall, duty = buffer_bench.edge_figures(time, drive, out, VDD, 0.75 * NS, 2.5 * NS)
    assert rise == pytest.approx(20 * PS, abs=0.05 * PS)
    assert fall == pytest.approx(35 * PS, abs=0.05 * PS)
    assert duty == pytest.approx(0.5 + 15 * PS * 4e9, abs=1e-4)

    swapped = buffer_bench.edge_figures(*buffer_waves(35 * PS, 20 * PS), VDD, 0.75 * NS, 2.5 * NS)
    assert swapped[0] == pytest.approx(fall, abs=0.05 * PS) and swapped[1] == pytest.approx(rise, abs=0.05 * PS)
    assert swapped[2] == pytest.approx(1 - duty, abs=1e-4)


def test_buffer_edge_figures_refuse_a_missed_edge_or_a_dead_output():
    time, drive, out = buffer_waves(20 * PS, 35 * PS)
    skipped = np.where((time > 1.3 * NS) & (time < 1.6 * NS), VDD, out)
    doubled = np.where((time > 1.3 * NS) & (time < 1.35 * NS), 0.0, out)
    for broken in (skipped, doubled):
        with pytest.raises(ValueError):
            buffer_bench.edge_figures(time, drive, broken, VDD, 0.75 * NS, 2.5 * NS)
    with pytest.raises(ValueError):
        buffer_bench.edge_figures(time, drive, 0 * out + VDD / 2 - 0.1, VDD, 0.75 * NS, 2.5 * NS)
    with pytest.raises(ValueError):
        buffer_bench.edge_figures(time, drive, out, VDD, 2.3 * NS, 2.5 * NS)


def test_mismatched_copies_give_each_device_its_own_seeded_offset():
    netlist = "\n".join([".subckt buffer inp inn out vdd vss", "nm1 out inp vss vss nmos_lvt l=21n nfin=2 $ pull down",
                         "nm2 out inp vdd vdd pmos_lvt l=21n nfin=2", "cw_out out vss {0.15f}", ".ends"])
    copies = buffer_bench.mismatched_copies(netlist, [3, 4], 0.01)
    assert copies.count(".subckt buffer_seed3 ") == 1 and copies.count(".subckt buffer_seed4 ") == 1
    offsets = [float(value) for value in re.findall(r"delvtrand=(\S+)", copies)]
    assert len(offsets) == 4 and len(set(offsets)) == 4
    assert offsets[0] == pytest.approx(np.random.default_rng(3).normal(0.0, 0.01), abs=1e-6)
    assert "pull down" not in copies and "cw_out out vss {0.15f}" in copies
    with pytest.raises(ValueError):
        buffer_bench.mismatched_copies(netlist.replace("buffer", "receiver"), [3], 0.01)


# pfd

def test_pfd_pulse_width_takes_the_first_pulse_in_the_window():
    rises = np.array([1.0, 5.0]) * NS
    falls = rises + 30 * PS
    assert pfd_bench.pulse_width(rises, falls, 0.9 * NS, 1.5 * NS) == pytest.approx(30 * PS)
    assert pfd_bench.pulse_width(rises, falls + 10 * PS, 4.8 * NS, 5.5 * NS) == pytest.approx(40 * PS)
    assert pfd_bench.pulse_width(rises, falls, 2.0 * NS, 3.0 * NS) == 0.0
    with pytest.raises(ValueError):
        pfd_bench.pulse_width(rises, falls[:1], 4.8 * NS, 5.5 * NS)


@pytest.mark.parametrize("sign", [1, -1])
def test_pfd_switch_on_between_the_last_off_and_the_first_on(sign):
    phases = sign * np.array([5.0, 1.0, 3.0, 2.0, 4.0])
    states = np.array([True, False, True, False, True])
    assert pfd_bench.switch_on(phases, states) == pytest.approx(sign * 2.5)


@pytest.mark.parametrize("states", [[False] * 5, [True] * 5, [False, True, False, True, True]])
def test_pfd_switch_on_refuses_a_window_output_that_never_turns_on_or_chatters(states):
    with pytest.raises(ValueError):
        pfd_bench.switch_on(np.arange(1.0, 6.0), np.array(states))


@pytest.mark.parametrize("sign", [1, -1])
def test_pfd_refinement_fills_the_bracket_on_the_half_picosecond_grid(sign):
    phases = sign * np.array([8.0, 1.0, 4.0, 2.0, 6.0])
    states = np.array([True, False, False, False, True])
    assert pfd_bench.refinement(phases, states) == pytest.approx(sign * np.array([4.5, 5.0, 5.5]))
    assert pfd_bench.refinement(phases, np.array([True, False, False, False, False])) == pytest.approx(
        sign * np.array([6.5, 7.0, 7.5]))


def test_pfd_refinement_adds_nothing_without_a_bracket():
    phases = np.array([1.0, 2.0, 4.0])
    assert pfd_bench.refinement(phases, np.array([False, False, False])) == []
    assert pfd_bench.refinement(phases, np.array([True, True, True])) == []
    assert pfd_bench.refinement(np.array([1.0, 1.5]), np.array([False, True])) == []


def test_pfd_plan_keeps_the_held_phases_at_the_reference_period():
    cycles = pfd_bench.plan([3.0, 50.0, -3.0, -50.0])
    assert cycles[0] == (0.0, pfd_bench.SHORT)
    assert cycles[1:3] == [(50.0, pfd_bench.PERIOD), (-50.0, pfd_bench.PERIOD)]
    assert cycles[3:] == [(-3.0, pfd_bench.SHORT), (3.0, pfd_bench.SHORT)]


def test_pfd_pulse_width_searches_only_half_a_short_cycle():
    rises = np.array([1.0]) * NS
    assert pfd_bench.pulse_width(rises, rises + 0.4 * NS, 0.9 * NS, 1.5 * NS, span=0.5 * NS) == pytest.approx(0.4 * NS)
    with pytest.raises(ValueError):
        pfd_bench.pulse_width(rises, rises + 0.6 * NS, 0.9 * NS, 1.5 * NS, span=0.5 * NS)


def test_pfd_window_moves_are_empty_for_an_output_held_at_one_level():
    time = np.linspace(0, 2 * NS, 201)
    assert pfd_bench.window_moves(time, np.full(time.size, 0.7), 0.35).size == 0
    step = np.where(time > 1 * NS, 0.7, 0.0)
    assert pfd_bench.window_moves(time, step, 0.35) == pytest.approx([1 * NS], abs=10 * PS)


# receiver

def receiver_waves(delay, high, rise_edge, fall_edge, current=-1e-3):
    period = receiver_bench.PERIOD
    time = np.arange(0, receiver_bench.CYCLES * period, 1 * PS)
    vin = 0.1 * np.sin(2 * np.pi * time / period)
    rises = np.arange(receiver_bench.CYCLES) * period + delay
    vout = square(time, rises, rises + high, rise_edge=rise_edge, fall_edge=fall_edge)
    return time, vin, vout, np.full(time.size, current)


def test_receiver_figures_of_a_known_clock():
    figures = receiver_bench.analyse(*receiver_waves(55 * PS, 1.9 * NS, 50 * PS, 60 * PS), VDD, "small")
    assert figures["rx_small_delay_ps"] == pytest.approx(55, abs=0.05)
    assert figures["rx_small_duty_pct"] == pytest.approx(47.5, abs=0.01)
    assert figures["rx_small_edge_ps"] == pytest.approx(0.8 * 60, abs=0.05)
    assert figures["rx_small_power_uw"] == pytest.approx(700, rel=1e-6)
    swapped = receiver_bench.analyse(*receiver_waves(55 * PS, 2.1 * NS, 60 * PS, 50 * PS), VDD, "full")
    assert swapped["rx_full_edge_ps"] == pytest.approx(0.8 * 60, abs=0.05)
    assert swapped["rx_full_duty_pct"] == pytest.approx(52.5, abs=0.01)


@pytest.mark.parametrize("change", [
    lambda t, i, o, s: (t, i, np.where((t > 28.5 * NS) & (t < 29.5 * NS), 0.0, o), s),
    lambda t, i, o, s: (t, i, 0.8 * o, s),
    lambda t, i, o, s: (t, i, o, -s),
    lambda t, i, o, s: (t, i, np.where(t > 35 * NS, np.nan, o), s),
    lambda t, i, o, s: (t, 0 * i, o, s),
])
def test_receiver_refuses_a_broken_clock(change):
    with pytest.raises(ValueError):
        receiver_bench.analyse(*change(*receiver_waves(55 * PS, 1.9 * NS, 50 * PS, 60 * PS)), VDD, "small")


@pytest.mark.parametrize("values, worst", [([49.0, 53.0], 53.0), ([53.0, 49.0], 53.0), ([46.0, 52.0], 46.0),
                                           ([52.0, 46.0], 46.0), ([48.0, 52.0], 48.0), ([52.0, 48.0], 48.0)])
def test_receiver_worst_duty_is_farthest_from_half(values, worst):
    assert receiver_bench.worst_duty(values) == worst


@pytest.mark.parametrize("values", [[], [50.0, np.nan]])
def test_receiver_worst_duty_refuses_missing_values(values):
    with pytest.raises(ValueError):
        receiver_bench.worst_duty(values)


# pump

SWEEP = np.arange(0.10, 0.5525, 0.005)


def test_pump_window_is_the_good_span_around_the_centre():
    ratio = np.where((SWEEP > 0.1975) & (SWEEP < 0.4025), 1.0, 1.3)
    zero = np.zeros(SWEEP.size)
    assert pump_bench.window(SWEEP, [ratio], zero, zero, VDD, 0.3) == pytest.approx((0.2, 0.4))
    assert pump_bench.window(SWEEP, [ratio, 2 - ratio], zero, zero, VDD, 0.3) == pytest.approx((0.2, 0.4))

    regulation = np.where(SWEEP > 0.3525, 0.03, 0.0)
    assert pump_bench.window(SWEEP, [ratio], regulation, zero, VDD, 0.3) == pytest.approx((0.2, 0.35))
    startup = np.where(SWEEP < 0.2475, 0.3 * VDD, 0.0)
    assert pump_bench.window(SWEEP, [ratio], zero, startup, VDD, 0.3) == pytest.approx((0.25, 0.4))


def test_pump_window_refuses_a_bad_centre_or_an_open_end():
    ratio = np.where((SWEEP > 0.1975) & (SWEEP < 0.4025), 1.0, 1.3)
    zero = np.zeros(SWEEP.size)
    with pytest.raises(ValueError):
        pump_bench.window(SWEEP, [ratio], zero, zero, VDD, 0.45)
    with pytest.raises(ValueError):
        pump_bench.window(SWEEP, [np.ones(SWEEP.size)], zero, zero, VDD, 0.3)


def test_pump_loop_figures_of_a_known_loop():
    icp, kvco, resistance, cap, n = 20e-6, 2 * np.pi * 1e9, 10e3, 100e-12, 16
    gain = icp * kvco / (2 * np.pi * n)
    figures = pump_bench.loop_figures(icp, kvco, resistance, cap, n)
    assert figures["fn"] == pytest.approx(np.sqrt(gain / cap) / (2 * np.pi))
    assert figures["zeta"] == pytest.approx(0.5 * resistance * np.sqrt(gain * cap))

    zeta, spread = figures["zeta"], 1 + 2 * figures["zeta"] ** 2
    assert figures["bw"] == pytest.approx(figures["fn"] * np.sqrt(spread + np.sqrt(spread ** 2 + 1)), rel=0.005)
    assert 0 < figures["peak"] < pump_bench.loop_figures(icp, kvco, resistance / 2, cap, n)["peak"]
    assert zeta == pytest.approx(2 * pump_bench.loop_figures(icp, kvco, resistance / 2, cap, n)["zeta"])


def test_pump_charge_refuses_a_window_with_too_few_samples():
    time = np.arange(0, 1 * NS, 10 * PS)
    assert pump_bench.charge(time, np.full(time.size, 1e-6), 0.2 * NS, 0.7 * NS) == pytest.approx(0.5e-15)
    with pytest.raises(ValueError):
        pump_bench.charge(time, np.full(time.size, 1e-6), 0.2 * NS, 0.25 * NS)


def fake_pump_runs(monkeypatch):
    """pump_bench.measure with every ngspice run replaced by a pump that holds its window and pulses; returns
    the names of the runs it asked for."""
    asked = []
    ones = np.ones(SWEEP.size)

    def sweeps(folder, head, text, vdd):
        asked.append("dc")
        regulated = np.where((SWEEP > 0.1975) & (SWEEP < 0.4025), SWEEP, SWEEP + 0.03)
        idle = {"v-sweep": SWEEP, "i(vc)": 0 * ones, "i(ebp)": 0 * ones, "v(xp.r1)": regulated, "v(xp.su)": 0 * ones,
                "v(xp.vfol)": SWEEP, "v(vbp)": SWEEP, "v(vbn)": 0.3 * ones, "i(vsup)": -1e-4 * ones}
        up = idle | {"i(vc)": -2e-6 * ones, "i(ebp)": -16e-6 * ones}
        dn = idle | {"i(vc)": 2e-6 * ones, "i(ebp)": 16e-6 * ones}
        return {"idle": idle, "up": up, "dn": dn}

    def free(folder, head, text, vdd, centre):
        asked.append("free")
        points = np.array([0.29, 0.295, 0.3, 0.305])
        return {"free": {"v-sweep": points, "v(vbp)": points}, "free_up": {"v-sweep": points, "v(vbp)": points - 0.1},
                "free_dn": {"v-sweep": points, "v(vbp)": points + 0.1}}

    def steps(make, ladder, folder, name, signals, stop):
        asked.append(name)
        return {"deck": make(ladder[0])}

    def startup(folder, head, text, vdd, vmid):
        asked.append("startup")
        return {"startup_vbn_v": 0.2, "preset_settle_ns": 100.0, "preset_error_mv": 0.0, "preset_release_mv": 0.0}

    def pulsed(waves, plan):
        asked.append(f"resets {len(plan['resets'])}")
        pulses = {"up": 2e-6, "dn": 2e-6} | ({"reset": 0.0} if plan["resets"] else {})
        return {"vctrl": pulses, "vbp": pulses}

    monkeypatch.setattr(pump_bench, "header", lambda corner: ".param vdd=0.7\n.param cap_scale=1\n")
    monkeypatch.setattr(pump_bench, "block_text", lambda: ".subckt pump\ncloop vctrl vss {5p*cap_scale}\n.ends\n")
    monkeypatch.setattr(pump_bench, "static_sweeps", sweeps)
    monkeypatch.setattr(pump_bench, "free_sweeps", free)
    monkeypatch.setattr(pump_bench, "preset_voltage", lambda folder, head, text, vdd: 0.3)
    monkeypatch.setattr(pump_bench, "parked_leakage", lambda folder, head, text, vdd, points: [-5e-12] * 3)
    monkeypatch.setattr(pump_bench, "run_steps", steps)
    monkeypatch.setattr(pump_bench, "pulse_currents", pulsed)
    monkeypatch.setattr(pump_bench, "ring_frequencies", lambda *args: [4.0e9, 3.9e9, 3.96e9])
    monkeypatch.setattr(pump_bench, "startup_and_preset", startup)
    return asked


@pytest.mark.parametrize("model_only", [False, True])
def test_pump_runs_for_the_model_alone_leave_out_the_resets_and_the_startup(monkeypatch, tmp_path, model_only):
    asked = fake_pump_runs(monkeypatch)
    data = {}
    figures = pump_bench.measure(tmp_path, "tt", data, model_only=model_only)
    assert ("startup" in asked) != model_only
    assert ("preset_settle_ns" in figures) != model_only and ("reset_charge_fc" in figures) != model_only
    assert (f"resets {pump_bench.RESET_COUNT}" in asked) != model_only and ("resets 0" in asked) == model_only
    assert data["droop_v_per_s"] == pytest.approx(-1.0)
    assert figures["vbp_resistance_kohm"] == pytest.approx(0.1 / 16e-6 / 1e3)
    assert "pulses" in asked and "free" in asked


@pytest.mark.parametrize("resets", [0, pump_bench.RESET_COUNT])
def test_pump_pulse_currents_of_known_pulses(resets):
    plan = pump_bench.pulse_plan(resets)
    time = np.arange(0, plan["stop"], 1 * PS)
    idle = 3e-9
    current = np.full(time.size, idle)
    current[(time >= plan["up"]) & (time < plan["up"] + pump_bench.PULSE)] -= 2e-6
    current[(time >= plan["dn"]) & (time < plan["dn"] + pump_bench.PULSE)] += 1.5e-6
    for start in plan["resets"]:
        current[(time >= start) & (time < start + 20 * PS)] += 1e-6
    result = pump_bench.pulse_currents({"time": time, "i(vc)": current, "i(ebp)": 2 * current}, plan)
    assert result["vctrl"]["up"] == pytest.approx(2e-6, rel=1e-3, abs=0)
    assert result["vctrl"]["dn"] == pytest.approx(1.5e-6, rel=1e-3, abs=0)
    assert result["vbp"]["up"] == pytest.approx(4e-6, rel=1e-3, abs=0)
    assert ("reset" in result["vctrl"]) == bool(resets)
    if resets:
        assert result["vctrl"]["reset"] == pytest.approx(20e-18, rel=0.05, abs=0)


def test_pump_pulse_plan_without_resets_ends_after_the_down_pulse():
    full, short = pump_bench.pulse_plan(), pump_bench.pulse_plan(0)
    assert len(full["resets"]) == pump_bench.RESET_COUNT and short["resets"] == []
    assert (short["up"], short["dn"]) == (full["up"], full["dn"])
    assert short["up_edges"] == full["up_edges"][:2] and short["dn_edges"] == full["dn_edges"][:2]
    assert short["stop"] == pytest.approx(short["dn"] + pump_bench.PULSE + 0.5 * NS)
    assert full["stop"] == pytest.approx(full["resets"][0] - 0.1 * NS + pump_bench.RESET_COUNT * pump_bench.RESET_SPACING + 0.1 * NS)


@pytest.mark.parametrize("centre, first", [(0.2287, 0.22), (0.2311, 0.225), (0.23, 0.225), (0.1051, 0.10), (0.4649, 0.455)])
def test_buffer_sweep_takes_the_grid_points_around_the_preset(centre, first):
    low, high, step = pump_bench.sweep_around(centre)
    points = np.arange(low, high + step / 2, step)
    assert step == pump_bench.SWEEP[2]
    assert points.size == 4 and points[0] == pytest.approx(first)
    assert points[1] <= centre + 1e-12 and centre < points[2]
    grid = np.arange(pump_bench.SWEEP[0], pump_bench.SWEEP[1] + step / 2, step)
    assert np.min(np.abs(grid[:, None] - points[None, :]), axis=0) == pytest.approx(np.zeros(4), abs=1e-12)


@pytest.mark.parametrize("centre", [0.1, 0.103, 0.466, 0.7])
def test_buffer_sweep_refuses_a_preset_at_the_end_of_the_grid(centre):
    with pytest.raises(ValueError):
        pump_bench.sweep_around(centre)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step", [10 * NS, 7 * NS, 0.2 * NS])
def test_pump_settle_time_is_the_interpolated_last_crossing(sign, step):
    time = np.arange(0, 280 * NS, step)
    error = sign * np.clip(0.105 - (time - 60 * NS) * 1e6, 0.0, 0.105)
    assert pump_bench.settle_time(time, error) == pytest.approx(100 * NS, rel=1e-9)


def test_pump_settle_time_refuses_a_late_or_missing_excursion():
    time = np.arange(0, 280 * NS, 1 * NS)
    with pytest.raises(ValueError):
        pump_bench.settle_time(time, np.clip(0.3 - (time - 60 * NS) * 1e6, 0.0, 0.3))
    with pytest.raises(ValueError):
        pump_bench.settle_time(time, np.zeros(time.size))


def pump_ring_waves(frequency, lag):
    """Ideal ring waves whose crossings keep a tenth of a period clear of the measurement's start."""
    time = np.arange(0, pump_bench.RING_STOP, 1 * PS)
    one = np.sin(2 * np.pi * frequency * time - 0.2 * np.pi)
    three = np.sin(2 * np.pi * frequency * (time - lag / frequency) - 0.2 * np.pi)
    return {"time": time, "v(s1p)": one, "v(s1n)": -one, "v(s3p)": three, "v(s3n)": -three}


def failing_runs(monkeypatch, module, failures):
    """spice.run of `module` replaced by one that reads the .tran step and fails as `failures` says."""
    steps = []

    def run(deck, folder, name, signals, stop=None):
        token = re.search(r"(?m)^\.tran \S+ \S+ 0 (\S+)", deck)[1]
        step = float(token[:-1]) * 1e-12 if token.endswith("p") else float(token)
        steps.append((name, step))
        message = failures.get((name, step))
        if message:
            raise module.spice.SimulationError(f"{name}: ngspice failed ({message})")
        return {"time": np.array([0.0, 1.0]), "step": step}

    monkeypatch.setattr(module.spice, "run", run)
    return steps


def test_pump_run_steps_repeats_an_aborted_run_at_the_next_step(monkeypatch):
    steps = failing_runs(monkeypatch, pump_bench, {("parked", 30e-12): "Timestep too small"})
    make = lambda step: f".tran 10p 1n 0 {step * 1e12:.1f}p\n"
    waves = pump_bench.run_steps(make, (30e-12, 20e-12), "folder", "parked", [], 1e-9)
    assert waves["step"] == pytest.approx(20e-12)
    assert [step for _, step in steps] == pytest.approx([30e-12, 20e-12])


@pytest.mark.parametrize("failures", [{("parked", 30e-12): "singular matrix"},
                                      {("parked", 30e-12): "Timestep too small",
                                       ("parked", 20e-12): "Timestep too small"}])
def test_pump_run_steps_passes_on_other_failures_and_the_last_abort(monkeypatch, failures):
    failing_runs(monkeypatch, pump_bench, failures)
    make = lambda step: f".tran 10p 1n 0 {step * 1e12:.1f}p\n"
    with pytest.raises(pump_bench.spice.SimulationError):
        pump_bench.run_steps(make, (30e-12, 20e-12), "folder", "parked", [], 1e-9)


def test_pump_ring_runs_share_one_step(monkeypatch):
    coarse, fine = pump_bench.RING_STEPS
    steps = failing_runs(monkeypatch, pump_bench, {("ring_b", coarse): "Timestep too small"})
    monkeypatch.setattr(pump_bench, "fundamental", lambda waves, name: 1 / waves["step"])
    cases = [("ring_a", 0.23, 0.3, 0.0), ("ring_b", 0.235, 0.3, 0.0), ("ring_c", 0.23, 0.3, 0.005)]
    frequencies = pump_bench.ring_frequencies("folder", "", "", 0.7, cases)
    assert frequencies == pytest.approx([1 / fine] * 3)
    assert steps == [("ring_a", pytest.approx(coarse)), ("ring_b", pytest.approx(coarse))] + [
        (name, pytest.approx(fine)) for name, *_ in cases]


def test_divider_counting_run_falls_back_to_the_next_step(monkeypatch):
    coarse, fine = divider_bench.COUNT_STEPS
    steps = failing_runs(monkeypatch, divider_bench, {("divider_4.000ghz", coarse): "Timestep too small"})
    waves, _ = divider_bench.simulate("folder", "tt", VDD, 4e9, [14], "divider_4.000ghz", divider_bench.COUNT_STEPS)
    assert waves["step"] == pytest.approx(fine)
    assert [step for _, step in steps] == pytest.approx([coarse, fine])


def test_buffer_run_falls_back_to_the_next_step(monkeypatch):
    coarse, fine = buffer_bench.STEPS
    monkeypatch.setattr(buffer_bench.spice, "netlist", lambda: ".subckt buffer inp inn out vdd vss\n.ends")
    steps = failing_runs(monkeypatch, buffer_bench, {("buffer", coarse): "Timestep too small"})
    waves, cases = buffer_bench.simulate("folder", "buffer", [], corner="tt", vdd=VDD)
    assert waves["step"] == pytest.approx(fine) and len(cases) == len(buffer_bench.CASES)
    assert [step for _, step in steps] == pytest.approx([coarse, fine])


@pytest.mark.parametrize("ghz", [2.0, 4.0])
def test_pump_ring_frequency_of_the_fundamental(ghz):
    assert pump_bench.fundamental(pump_ring_waves(ghz * 1e9, 0.25), "ring") == pytest.approx(ghz * 1e9, rel=1e-5)


@pytest.mark.parametrize("lag", [0.75, 0.5, 0.0])
def test_pump_ring_frequency_refuses_another_mode(lag):
    with pytest.raises(pump_bench.spice.SimulationError):
        pump_bench.fundamental(pump_ring_waves(4e9, lag), "ring")


def test_pump_ring_frequency_refuses_a_ring_that_stopped():
    waves = pump_ring_waves(4e9, 0.25)
    for key in ("v(s1p)", "v(s1n)", "v(s3p)", "v(s3n)"):
        waves[key] = np.where(waves["time"] > pump_bench.RING_MEASURE_FROM + 0.5 * NS, 0.3, waves[key])
    with pytest.raises((ValueError, pump_bench.spice.SimulationError)):
        pump_bench.fundamental(waves, "ring")


def stub_divider_runs(monkeypatch, counting):
    tried = []

    def counts_at(folder, corner, vdd, freq, vctrl, name):
        tried.append(freq)
        return counting(freq), [30 * PS], [1e-9], (True, {n: (n, n, 0.25) for n in divider_bench.RATIOS})

    monkeypatch.setattr(divider_bench, "counts_at", counts_at)
    monkeypatch.setattr(divider_bench, "path_delay", lambda folder, corner, vctrl: {
        "div_typical_counts_ok": 1.0, "div_clk_to_fb_ps": 30.0, "div_in_to_fb_ps": 63.0, "div_power_uw": 9.0})
    return tried


def test_divider_bottom_left_out_is_named_by_the_lowest_counted_frequency(monkeypatch, tmp_path):
    tried = stub_divider_runs(monkeypatch, lambda freq: True)
    figures = divider_bench.measure(tmp_path, "tt", 6e9, bottom=False)
    assert tried == [pytest.approx(6.6e9)]
    assert figures["div_count_ok"] == 1.0 and figures["div_count_low_ghz"] == pytest.approx(6.6)
    tried.clear()
    figures = divider_bench.measure(tmp_path, "tt", 6e9)
    assert tried == [pytest.approx(6.6e9), 3.5e9]
    assert figures["div_count_low_ghz"] == pytest.approx(3.5)


@pytest.mark.parametrize("bottom", [True, False])
def test_divider_that_fails_the_probe_bisects_and_fails_the_count(monkeypatch, tmp_path, bottom):
    stub_divider_runs(monkeypatch, lambda freq: freq < 5e9)
    figures = divider_bench.measure(tmp_path, "tt", 6e9, bottom=bottom)
    assert figures["div_count_ok"] == 0.0
    assert 3.5 < figures["divider_max_ghz"] < 5.0


def test_divider_failing_at_the_bottom_fails_the_count(monkeypatch, tmp_path):
    stub_divider_runs(monkeypatch, lambda freq: freq > 4e9)
    assert divider_bench.measure(tmp_path, "tt", 6e9)["div_count_ok"] == 0.0


def test_a_singular_matrix_inside_a_completed_gmin_stepping_is_not_trouble():
    lines = ["Note: Starting dynamic gmin stepping", "Warning: singular matrix:  check node n.x#t",
             "Note: Dynamic gmin stepping completed", "Transient iterations = 10"]
    assert spice._outside_completed_gmin_steps(lines) == ["Transient iterations = 10"]


def test_the_singular_matrix_that_starts_a_completed_gmin_stepping_is_not_trouble():
    lines = ["Warning: singular matrix:  check nodes n.x#t and y", "", "Note: Starting dynamic gmin stepping",
             "Note: Dynamic gmin stepping completed", "Transient iterations = 10"]
    assert spice._outside_completed_gmin_steps(lines) == ["Transient iterations = 10"]
    alone = ["Warning: singular matrix:  check node n.x#t", "Transient iterations = 10"]
    assert spice._outside_completed_gmin_steps(alone) == alone


def test_a_gmin_stepping_that_never_completes_keeps_its_warning():
    lines = ["Note: Starting dynamic gmin stepping", "Warning: singular matrix:  check node n.x#t"]
    assert spice._outside_completed_gmin_steps(lines) == lines
