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


def test_hold_time_grows_as_the_current_falls():
    assert ring_bench.hold_time(0, law()) == pytest.approx(1.2 * NS)
    weak = law()
    weak[:, 2] = 45e-6
    assert ring_bench.hold_time(2, weak) == pytest.approx(2 * 1.8 * NS)
    weak[:, 2] = np.nan
    with pytest.raises(ValueError):
        ring_bench.hold_time(0, weak)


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
        divider_bench.ratio_figures(time, clk, np.where(time > release + 20 * period, 0.0, fb), VDD, release,
                                    period)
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


def pump_ring_waves(frequency, lag):
    time = np.arange(0, pump_bench.RING_STOP, 1 * PS)
    one = np.sin(2 * np.pi * frequency * time)
    three = np.sin(2 * np.pi * frequency * (time - lag / frequency))
    return {"time": time, "v(s1p)": one, "v(s1n)": -one, "v(s3p)": three, "v(s3n)": -three}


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
        waves[key] = np.where(waves["time"] > 2 * NS, 0.3, waves[key])
    with pytest.raises((ValueError, pump_bench.spice.SimulationError)):
        pump_bench.fundamental(waves, "ring")


def test_step_record_refuses_a_garbled_file(tmp_path):
    import step_plot
    path = tmp_path / "step.csv"
    path.write_text("ref_mark_s,phase_error_s,fine\n1e-9,2e-12\n")
    with pytest.raises(ValueError):
        step_plot.read_step(path)


def test_step_presets_read_from_the_printed_figures(tmp_path):
    import step_plot
    log = tmp_path / "loop.log"
    log.write_text("injection_band = 2\ninjection_vctrl_preset_v = 0.2213\nfallback_band = 3\n")
    assert step_plot.read_presets(log) == {"injection": (2, 0.2213)}
