import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import divider_bench  # noqa: E402

VDD = 0.7
PERIOD = 1 / 7.964e9
STEP = 0.5e-12
EDGE = 15e-12
HELD_CYCLES = 3

# clk edge after the release that launched the first fb edge, of the divider whose reset left the
# prescaler running (its 7.964 GHz counting run at tt, released 15 ps after a clk edge)
UNCLEARED = {14: 5, 15: 4, 16: 4, 17: 4, 18: 5}


def pulses(time, rises, width):
    """Trapezoid pulses of `width` between mid points, rising at `rises`."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
    return VDD * level


def trace(ratio, first, phase, delay=30e-12):
    """Time, clk, rstb and fb of a divider released `phase` periods after a clk edge, whose first
    fb edge is launched by the `first` clk edge after the release and the next `ratio` edges later."""
    time = np.arange(0, (HELD_CYCLES + first + ratio + 2) * PERIOD, STEP)
    clk = pulses(time, np.arange(1, time[-1] / PERIOD - 1) * PERIOD, PERIOD / 2)
    release = (HELD_CYCLES + phase) * PERIOD
    rstb = VDD * np.clip((time - release) / EDGE + 0.5, 0, 1)
    launches = (HELD_CYCLES + first + np.array([0, ratio])) * PERIOD
    fb = pulses(time, launches + delay, 6 * PERIOD)
    return time, clk, rstb, fb


def reading(ratio, first, phase):
    time, clk, rstb, fb = trace(ratio, first, phase)
    release = divider_bench.release_time(time, rstb, VDD)
    return divider_bench.first_edge(time, clk, fb, VDD, release, PERIOD)


@pytest.mark.parametrize("phase", divider_bench.RELEASE_PHASES)
def test_a_cleared_reset_gives_n_edges_to_the_first_fb_edge(phase):
    # launched by the (N + 1)th clk edge after the release, N edges after the first
    readings = {ratio: reading(ratio, ratio + 1, phase) for ratio in divider_bench.RATIOS}
    for ratio, (first, following, measured) in readings.items():
        assert (first, following) == (ratio, ratio)
        assert measured == pytest.approx(phase, abs=0.01)
    assert divider_bench.first_edge_right(readings, dict.fromkeys(readings, phase))


def test_a_reset_that_leaves_the_prescaler_running_fails():
    readings = {ratio: reading(ratio, first, 0.12) for ratio, first in UNCLEARED.items()}
    assert {ratio: first + 1 for ratio, (first, _, _) in readings.items()} == UNCLEARED
    assert all(following == ratio for ratio, (_, following, _) in readings.items())
    aims = dict.fromkeys(readings, 0.12)
    assert not divider_bench.first_edge_right(readings, aims)
    for ratio in readings:
        assert not divider_bench.first_edge_right({ratio: readings[ratio]}, {ratio: 0.12})


def test_a_slip_a_stray_phase_or_a_missing_divider_fails():
    aims = dict.fromkeys(divider_bench.RATIOS, 0.25)
    right = {ratio: reading(ratio, ratio + 1, 0.25) for ratio in divider_bench.RATIOS}
    assert divider_bench.first_edge_right(right, aims)
    assert not divider_bench.first_edge_right(right | {16: reading(16, 18, 0.25)}, aims)
    assert not divider_bench.first_edge_right(right | {16: reading(16, 16, 0.25)}, aims)
    assert not divider_bench.first_edge_right(right, dict.fromkeys(divider_bench.RATIOS, 0.4))
    assert not divider_bench.first_edge_right({ratio: right[ratio] for ratio in (14, 15, 16, 17)}, aims)
    assert not divider_bench.first_edge_right({}, {})


def test_the_reading_refuses_a_garbled_run():
    time, clk, rstb, fb = trace(14, 15, 0.25)
    release = divider_bench.release_time(time, rstb, VDD)
    with pytest.raises(ValueError):
        divider_bench.first_edge(time, clk, np.where(time > release + 20 * PERIOD, 0.0, fb), VDD, release, PERIOD)
    with pytest.raises(ValueError):
        divider_bench.first_edge(time, np.where(time < release, 0.0, clk), fb, VDD, release, PERIOD)
    with pytest.raises(ValueError):
        divider_bench.release_time(time, 0 * rstb, VDD)
    with pytest.raises(ValueError):
        divider_bench.release_time(time, np.where(time > release + 5 * PERIOD, 0.0, rstb), VDD)
