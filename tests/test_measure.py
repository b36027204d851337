import numpy as np
import pytest

from lynlock import measure

F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = 18 * F_REF
PS = 1e-12


def sine(frequency, stop=5e-9, step=1e-12, offset=0.35, amplitude=0.35):
    time = np.arange(0.0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


def clock_edges(count, f_out=F_OUT, deviation=0.0, phase=0.0, f_tone=F_REF):
    ideal = np.arange(count) / f_out
    return ideal + deviation / (2 * np.pi * f_out) * np.sin(2 * np.pi * f_tone * ideal + phase)


# crossings

def test_crossings_of_a_sine():
    time, signal = sine(1e9)
    rising = measure.crossings(time, signal, 0.35)
    falling = measure.crossings(time, signal, 0.35, rising=False)
    assert np.allclose(rising, [1e-9, 2e-9, 3e-9, 4e-9], atol=0.01 * PS)
    assert np.allclose(falling, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], atol=0.01 * PS)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10e-12, 20e-12])
    assert measure.crossings(time, [0.0, 0.2, 0.7], 0.35)[0] == pytest.approx(13e-12)
    assert measure.crossings(time, [0.7, 0.7, 0.0], 0.35, rising=False)[0] == pytest.approx(15e-12)


def test_differential_crossings_follow_p_minus_n():
    time, signal = sine(1e9)
    p, n = signal, 0.7 - signal
    assert np.allclose(measure.differential_crossings(time, p, n), [1e-9, 2e-9, 3e-9, 4e-9], atol=0.01 * PS)
    assert np.allclose(measure.differential_crossings(time, n, p),
                       measure.differential_crossings(time, p, n, rising=False))


@pytest.mark.parametrize("call", [
    lambda t, v: measure.crossings([], [], 0.35),
    lambda t, v: measure.crossings(None, v, 0.35),
    lambda t, v: measure.crossings(t, v[:-1], 0.35),
    lambda t, v: measure.crossings(t[::-1], v, 0.35),
    lambda t, v: measure.crossings(t, np.where(t > 2e-9, np.nan, v), 0.35),
    lambda t, v: measure.crossings(t, v, 0.8),
    lambda t, v: measure.crossings(t, v, np.nan),
    lambda t, v: measure.crossings(t, v.astype(str), 0.35),
    lambda t, v: measure.crossings(t, v, 0.35, rising="yes"),
    lambda t, v: measure.differential_crossings(t, v, v[:-1]),
    lambda t, v: measure.differential_crossings(t, v, None),
])
def test_crossings_refuse_bad_input(call):
    time, signal = sine(1e9)
    with pytest.raises(ValueError):
        call(time, signal)


def test_transitions_take_both_directions_in_order():
    time, signal = sine(1e9)
    edges = measure.transitions(time, signal, 0.35)
    assert np.allclose(edges, np.arange(1, 10) * 0.5e-9, atol=0.01 * PS)
    assert np.allclose(edges[1::2], measure.crossings(time, signal, 0.35))
    assert np.allclose(measure.transitions(time[:800], signal[:800], 0.35), [0.5e-9])


@pytest.mark.parametrize("call", [
    lambda t, v: measure.transitions(t, v, 0.8),
    lambda t, v: measure.transitions(t, v[:-1], 0.35),
    lambda t, v: measure.transitions(t[::-1], v, 0.35),
    lambda t, v: measure.transitions(t, None, 0.35),
    lambda t, v: measure.transitions(t, v, np.inf),
])
def test_transitions_refuse_bad_input(call):
    time, signal = sine(1e9)
    with pytest.raises(ValueError):
        call(time, signal)


# edge pairing and duty

def test_following_pairs_each_edge_with_the_next_later_edge():
    edges = np.array([1.0, 2.0, 3.0]) * 1e-9
    assert np.allclose(measure.following(edges, edges + 30 * PS), 30 * PS)
    assert np.allclose(measure.following(edges, np.array([1.03, 2.01, 3.2]) * 1e-9), [30 * PS, 10 * PS, 200 * PS])
    assert np.allclose(measure.following(edges, edges[:2] + 40 * PS), 40 * PS)
    assert measure.following(edges, edges[:2] + 40 * PS).size == 2
    assert np.allclose(measure.following(edges, edges), 1e-9)


def test_preceding_pairs_each_edge_with_the_last_earlier_edge():
    edges = np.array([1.0, 2.0, 3.0]) * 1e-9
    assert np.allclose(measure.preceding(edges + 30 * PS, edges), 30 * PS)
    assert np.allclose(measure.preceding(edges, np.array([0.99, 1.98, 2.9]) * 1e-9), [10 * PS, 20 * PS, 100 * PS])
    assert np.allclose(measure.preceding(edges, edges[1:] - 40 * PS), 40 * PS)
    assert measure.preceding(edges, edges[1:] - 40 * PS).size == 2
    assert np.allclose(measure.preceding(edges, edges), 1e-9)


@pytest.mark.parametrize("call", [
    lambda e: measure.following(e, e - 5e-9),
    lambda e: measure.preceding(e, e + 5e-9),
    lambda e: measure.following(e, []),
    lambda e: measure.preceding(None, e),
    lambda e: measure.following(e[::-1], e),
    lambda e: measure.preceding(e, [np.nan]),
])
def test_edge_pairing_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call(np.array([1.0, 2.0, 3.0]) * 1e-9)


def test_duty_cycle_of_a_known_clock():
    rising = np.arange(5) * 1e-9
    assert np.allclose(measure.duty_cycle(rising, rising[:-1] + 0.3e-9), 0.3)
    assert np.allclose(measure.duty_cycle(rising[:-1] + 0.3e-9, rising[1:]), 0.7)
    assert np.allclose(measure.duty_cycle(rising, np.concatenate([[-0.5e-9], rising + 0.6e-9])), 0.6)


@pytest.mark.parametrize("call", [
    lambda r: measure.duty_cycle(r, np.delete(r + 0.3e-9, 2)),
    lambda r: measure.duty_cycle(r, np.sort(np.append(r + 0.3e-9, 2.5e-9))),
    lambda r: measure.duty_cycle(r[:1], r + 0.3e-9),
    lambda r: measure.duty_cycle(r, None),
    lambda r: measure.duty_cycle(r[::-1], r + 0.3e-9),
])
def test_duty_cycle_refuses_a_missed_or_doubled_edge(call):
    with pytest.raises(ValueError):
        call(np.arange(5) * 1e-9)


# frequency and grid

def test_frequency_by_least_squares():
    jitter = np.tile([1.0, -1.0], 50) * 2 * PS
    assert measure.frequency(clock_edges(100) + jitter) == pytest.approx(F_OUT, rel=1e-4)
    assert measure.frequency(clock_edges(3, f_out=3.5e9)) == pytest.approx(3.5e9, rel=1e-12)


def test_ideal_grid_error_returns_the_offsets():
    offsets = np.tile([3.0, -1.0, -2.0], 10) * PS
    edges = 1e-9 + clock_edges(30) + offsets
    assert np.allclose(measure.ideal_grid_error(edges, 1 / F_OUT), offsets, atol=1e-6 * PS)
    assert np.allclose(measure.ideal_grid_error(edges, 1 / F_OUT, t0=1e-9 - 5 * PS), offsets + 5 * PS,
                       atol=1e-6 * PS)


@pytest.mark.parametrize("call", [
    lambda e: measure.frequency(e[:2]),
    lambda e: measure.frequency(np.delete(e, 5)),
    lambda e: measure.frequency(np.sort(np.concatenate([e, e[3:4] + 1 * PS]))),
    lambda e: measure.frequency(e[::-1]),
    lambda e: measure.frequency([1e-9, np.nan, 3e-9]),
    lambda e: measure.ideal_grid_error(e, 0.0),
    lambda e: measure.ideal_grid_error(e, 2 / F_OUT),
    lambda e: measure.ideal_grid_error(e, 1 / F_OUT, t0=np.nan),
    lambda e: measure.ideal_grid_error(None, 1 / F_OUT),
])
def test_frequency_and_grid_refuse_bad_input(call):
    with pytest.raises(ValueError):
        call(clock_edges(20))


# phase error

def test_phase_error_sign_and_swap():
    reference = np.arange(20) * T_REF
    error = np.linspace(-30, 30, 20) * PS
    feedback = reference + error
    assert np.allclose(measure.phase_error(feedback, reference), error, atol=1e-6 * PS)
    assert np.allclose(measure.phase_error(reference, feedback), -error, atol=1e-6 * PS)
    assert np.all(measure.phase_error(reference - 7 * PS, reference) < 0)


def test_phase_error_leaves_out_reference_edges_past_the_feedback_record():
    reference = np.arange(12) * T_REF
    errors = measure.phase_error(reference[:10] + 5 * PS, reference)
    assert errors.size == 10 and np.allclose(errors, 5 * PS)


@pytest.mark.parametrize("call", [
    lambda r: measure.phase_error([], r),
    lambda r: measure.phase_error(r[:1], r),
    lambda r: measure.phase_error(r, None),
    lambda r: measure.phase_error(r[::-1], r),
    lambda r: measure.phase_error(r, np.append(r[:-1], np.nan)),
    lambda r: measure.phase_error(r, r + 100 * T_REF),
])
def test_phase_error_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call(np.arange(10) * T_REF)


# lock and cycle count

def test_lock_state_finds_the_held_run():
    errors = np.concatenate([np.full(50, 40.0), np.full(40, 2.0)]) * PS
    assert measure.lock_state(errors, 5 * PS) == 50
    assert measure.lock_state(-errors, 5 * PS) == 50
    assert measure.lock_state(errors, 5 * PS, consecutive=41) is None
    assert measure.lock_state(errors, 50 * PS) == 0

    lost = errors.copy()
    lost[75] = -6 * PS
    assert measure.lock_state(lost, 5 * PS) is None
    assert measure.lock_state(lost, 5 * PS, consecutive=14) == 76


def test_lock_state_refuses_a_wrong_count():
    errors = np.full(90, 1.0) * PS
    periods = np.zeros(90)
    periods[60] = 1 / 18
    assert measure.lock_state(errors, 5 * PS, period_errors=periods * 0) == 0
    assert measure.lock_state(errors, 5 * PS, period_errors=periods) is None
    assert measure.lock_state(errors, 5 * PS, consecutive=29, period_errors=periods) == 61
    assert measure.lock_state(errors, 5 * PS, consecutive=29, period_errors=-periods) == 61


def test_period_errors_find_a_wrong_multiple():
    reference = np.arange(30) * T_REF
    assert np.allclose(measure.period_errors(clock_edges(18 * 30), reference, n=18), 0.0, atol=1e-9)

    harmonic = measure.period_errors(clock_edges(18 * 30, f_out=17 * F_REF), reference, n=18)
    assert harmonic.size == 29 and np.allclose(harmonic, 1 / 17)
    assert measure.lock_state(np.zeros(29), 5 * PS, consecutive=8, period_errors=harmonic) is None

    divided = clock_edges(29, f_out=F_REF) + 3 * PS
    slipped = np.concatenate([divided[:15], divided[15:] + 1 / F_OUT])
    errors = measure.period_errors(slipped, reference)
    assert errors.size == 28 and errors[14] == pytest.approx(1 / 18) and np.allclose(np.delete(errors, 14), 0.0)


@pytest.mark.parametrize("call", [
    lambda: measure.lock_state([], 5 * PS),
    lambda: measure.lock_state(None, 5 * PS),
    lambda: measure.lock_state([0.0, np.nan], 5 * PS),
    lambda: measure.lock_state([0.0, 0.0], -5 * PS),
    lambda: measure.lock_state([0.0, 0.0], 5 * PS, consecutive=0),
    lambda: measure.lock_state([0.0, 0.0], 5 * PS, period_errors=[0.0]),
    lambda: measure.lock_state([0.0, 0.0], 5 * PS, period_errors=[0.0, np.nan]),
    lambda: measure.period_errors(clock_edges(18), np.arange(5) * T_REF, n=18),
    lambda: measure.period_errors(clock_edges(100), np.arange(5) * T_REF, n=0),
])
def test_lock_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()


# spur

def test_spur_of_a_known_phase_tone():
    count = int(20.4 * 18)
    edges = clock_edges(count, deviation=0.02, phase=0.3)
    edges = edges + 0.004 / (2 * np.pi * F_OUT) * np.sin(2 * np.pi * 2 * F_REF * np.arange(count) / F_OUT)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(0.01), abs=0.1)
    assert measure.spur_dbc(edges, F_REF, F_OUT) == pytest.approx(-40.0, abs=0.1)

    doubled = clock_edges(count, deviation=0.04, phase=0.3)
    assert measure.spur_dbc(doubled, F_REF) - measure.spur_dbc(clock_edges(count, deviation=0.02, phase=0.3),
                                                              F_REF) == pytest.approx(6.02, abs=0.05)


def test_spur_of_a_residual_sawtooth():
    # a drift of D a reference cycle pulled back at each injection, whose
    # fundamental sampled 18 times a period is D / (18 sin(pi/18))
    drift = 4.4 * PS
    count = 18 * 6 + 5
    ramp = np.tile(np.arange(18) / 18 * drift, 7)[:count]
    edges = clock_edges(count, f_out=F_OUT * (1 + 1e-4)) + ramp
    sampled = 20 * np.log10(np.pi * F_OUT * drift / (18 * np.sin(np.pi / 18)))
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(sampled, abs=0.02)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(F_OUT * drift), abs=0.1)


def test_spur_of_a_clean_clock_is_low():
    edges = 3e-9 + np.arange(18 * 10) / (F_OUT * (1 + 2e-4))
    assert measure.spur_dbc(edges, F_REF) < -80.0


@pytest.mark.parametrize("call", [
    lambda e: measure.spur_dbc(e[:2], F_REF),
    lambda e: measure.spur_dbc(e[:18 * 3], F_REF),
    lambda e: measure.spur_dbc(e, F_REF, 2 * F_OUT),
    lambda e: measure.spur_dbc(e[::9], F_REF),
    lambda e: measure.spur_dbc(np.delete(e, 40), F_REF),
    lambda e: measure.spur_dbc(np.append(e, np.nan), F_REF),
    lambda e: measure.spur_dbc(e, None),
    lambda e: measure.spur_dbc(e, -F_REF),
])
def test_spur_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call(clock_edges(18 * 10, deviation=0.02))


# power

def test_power_over_a_window():
    time = np.arange(11) * 1e-9
    current = -(1e-3 + 1e-3 * time / 10e-9)
    assert measure.power(time, current, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(0.7 * 1.5e-3, rel=1e-9)
    assert measure.power(time, current, 0.7, 0.0, 10e-9) == pytest.approx(0.7 * 1.5e-3, rel=1e-9)
    assert measure.power(time, current, 0.7, 0.0, 2e-9) == pytest.approx(0.7 * 1.1e-3, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda t, i: measure.power(t, -i, 0.7, 0.0, 5e-9),
    lambda t, i: measure.power(t, i[:-1], 0.7, 0.0, 5e-9),
    lambda t, i: measure.power(t, i, 0.7, 5e-9, 2e-9),
    lambda t, i: measure.power(t, i, 0.7, 0.0, 20e-9),
    lambda t, i: measure.power(t, i, np.nan, 0.0, 5e-9),
    lambda t, i: measure.power(t, np.where(t > 3e-9, np.nan, i), 0.7, 0.0, 5e-9),
    lambda t, i: measure.power([], [], 0.7, 0.0, 5e-9),
    lambda t, i: measure.power(t, None, 0.7, 0.0, 5e-9),
])
def test_power_refuses_bad_input(call):
    time = np.arange(11) * 1e-9
    with pytest.raises(ValueError):
        call(time, np.full(11, -1e-3))


# worst

@pytest.mark.parametrize("values", [[2.0, 3.5, 1.0], [1.0, 3.5, 2.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == 3.5
    assert measure.worst(values, "min") == 1.0


@pytest.mark.parametrize("names", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
def test_worst_corner_in_both_orders(names):
    table = {name: {"tt": -34.0, "ss_hot": -31.0, "ff_cold": -36.5}[name] for name in names}
    assert measure.worst(table, "max") == ("ss_hot", -31.0)
    assert measure.worst(table, "min") == ("ff_cold", -36.5)


@pytest.mark.parametrize("call", [
    lambda: measure.worst([], "max"),
    lambda: measure.worst(None, "max"),
    lambda: measure.worst([1.0, np.nan], "min"),
    lambda: measure.worst([1.0, None], "min"),
    lambda: measure.worst({"tt": 1.0, "ss_hot": "x"}, "max"),
    lambda: measure.worst([1.0, 2.0], "worst"),
])
def test_worst_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()
