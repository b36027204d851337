import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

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


def test_pull_needs_rising_phases_inside_a_quarter():
    with pytest.raises(ValueError):
        loop_settle.pull_points([-5 * PS, -10 * PS, 5 * PS, 10 * PS], [1, 2, -1, -2], 200 * PS)
    with pytest.raises(ValueError):
        loop_settle.pull_points([-10 * PS, -5 * PS, 5 * PS, 60 * PS], [1, 2, -1, -2], 200 * PS)
    with pytest.raises(ValueError):
        loop_settle.pull_points([-10 * PS, 10 * PS], [1, -1], 200 * PS)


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


# lock

def test_held_from_finds_the_last_unbroken_run():
    inside = [False] * 3 + [True] * 40
    assert loop_settle.held_from(inside) == 3
    assert loop_settle.held_from([True] * 40 + [False] * 3) is None
    assert loop_settle.held_from([True] * 10 + [False] + [True] * 31) is None
    assert loop_settle.held_from([True] * 10 + [False] + [True] * 32) == 11
    with pytest.raises(ValueError):
        loop_settle.held_from([])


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


def test_pfd_delay_pairs_each_fb_edge_with_the_next_dn():
    time = np.linspace(0, 20e-9, 20001)
    fb_rises = loop_settle.ARM + 1e-9 + 4e-9 * np.arange(4)
    fb = sum(((time > t) & (time < t + 1e-9)) for t in fb_rises) * VDD
    dn = sum(((time > t + 55 * PS) & (time < t + 100 * PS)) for t in fb_rises) * VDD
    waves = {"time": time, "v(fb)": fb.astype(float), "v(xtop.dn)": dn.astype(float)}
    assert loop_settle.pfd_delay(waves, VDD) == pytest.approx(55 * PS, abs=1.5 * PS)
    waves["v(xtop.dn)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        loop_settle.pfd_delay(waves, VDD)


# inputs

def test_a_missing_parameter_fails(tmp_path):
    params = dict(PARAMS)
    del params["pull_shift_s"]
    with pytest.raises(ValueError):
        loop_settle.settle(tmp_path, "tt", params, {})


def test_a_run_without_its_step_fails(tmp_path):
    run = {"mode": "injection", "n": 18, "band": 2, "vctrl": 0.22, "fine": 64, "trim": 7}
    with pytest.raises(ValueError):
        loop_settle.settle(tmp_path, "tt", PARAMS, {"injection_late": run})


def test_cell_nodes_lists_internal_nodes_only():
    cell = "\n".join([".subckt demo a b vdd vss", "* comment", "nm1 x a vss vss nmos_lvt l=21n nfin=1",
                      "+ asej=1e-15", "r1 x y 1k", "cy y 0 1f", "nm2 b y vdd vdd pmos_lvt l=21n nfin=1", ".ends"])
    assert loop_settle.cell_nodes(cell) == ["x", "y"]
