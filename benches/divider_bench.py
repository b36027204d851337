import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lynlock import measure as metrics, spice  # noqa: E402

RATIOS = [14, 15, 16, 17, 18]
LOW_GHZ = 3.5
TYPICAL_GHZ = 4.5
VCTRL = 0.2
PROBE_MARGIN = 1.1
HALVINGS = 4
SOURCE_OHMS = 2000.0
FB_LOAD_FARADS = 2e-15
# The reset holds the state that follows an fb edge, so the release counts as an fb edge and the
# first fb edge comes N clock edges after it. The runs hold rstb low for a few cycles, then read that
# first interval and one more.
RESET_CYCLES = 2
START_CYCLES = 1
INTERVALS = 1
# Release phases after a clk rising edge, one with clk high and one with clk low. The dividers
# alternate and the bottom run swaps them. The later one stays clear of the last 12 to 25 ps before
# a clk edge, where a release waits a whole cycle.
RELEASE_PHASES = (0.25, 0.625)
PHASE_TOLERANCE = 0.1
# Source crossing to clk, used to place the releases. It grows as the sine slows, from 17.7 ps at
# 14.6 GHz at ff_cold to 34 ps at 3.5 GHz at tt, and the phase each release got is measured.
CLOCK_DELAY = 18e-12
CLOCK_DELAY_PERIODS = 0.05
RSTB_EDGE = 20e-12
FB_TAIL = 100e-12
# counting needs no finer step than 3 ps and the delays need 2.5 ps. ngspice can abort on the kit's devices
# at a step that passes elsewhere, so an aborted run is repeated at the next step.
COUNT_STEPS = (3e-12, 2.5e-12)
DELAY_STEPS = (2.5e-12, 2e-12)


def release_phases(freq, count):
    """Release phase of each divider, in clk periods after a clk rising edge."""
    phases = RELEASE_PHASES[::-1] if freq == LOW_GHZ * 1e9 else RELEASE_PHASES
    return [phases[k % 2] for k in range(count)]


def deck(corner, vdd, freq, ratios, step, vctrl=VCTRL, intervals=INTERVALS):
    """One buffer and one divider for each ratio, all driven by the same ring-like sine
    that swings from vctrl to vdd, each released by its own rstb in the same clk cycle."""
    period = 1 / freq
    # the differential drive crosses upward at three quarters of each source period
    edge = (RESET_CYCLES + 0.75 + CLOCK_DELAY_PERIODS) * period + CLOCK_DELAY
    # the first fb edge comes N clk edges after the first clk edge after the release
    stop = edge + ((intervals + 1) * max(ratios) + 1) * period + FB_TAIL
    common = (vdd + vctrl) / 2
    swing = (vdd - vctrl) / 2
    lines = [spice.header(corner), spice.netlist(),
             f"vp srcp 0 sin({common} {swing} {freq} 0 0 90)",
             f"vn srcn 0 sin({common} {swing} {freq} 0 0 270)",
             f"vclksup clksup 0 {vdd}"]
    for k, (ratio, phase) in enumerate(zip(ratios, release_phases(freq, len(ratios)))):
        code = ratio - 14
        bits = [vdd if code >> b & 1 else 0 for b in range(3)]
        release = edge + phase * period - RSTB_EDGE / 2
        lines += [
            f"vrst{k} srcrst{k} 0 pwl(0 0 {release:.6g} 0 {release + RSTB_EDGE:.6g} {vdd})",
            f"rrst{k} srcrst{k} rstb{k} 1000",
            f"cwrst{k} rstb{k} 0 {{0.15f*wire_scale*cap_scale}}",
            f"rp{k} srcp inp{k} {SOURCE_OHMS}",
            f"rn{k} srcn inn{k} {SOURCE_OHMS}",
            f"cwp{k} inp{k} 0 {{0.15f*wire_scale*cap_scale}}",
            f"cwn{k} inn{k} 0 {{0.15f*wire_scale*cap_scale}}",
            f"xbuffer{k} inp{k} inn{k} clk{k} clksup 0 buffer",
            f"vsup{k} sup{k} 0 {vdd}",
            f"vsel{k}0 nsel{k}0 0 {bits[0]}",
            f"vsel{k}1 nsel{k}1 0 {bits[1]}",
            f"vsel{k}2 nsel{k}2 0 {bits[2]}",
            f"xdivider{k} clk{k} nsel{k}0 nsel{k}1 nsel{k}2 rstb{k} fb{k} sup{k} 0 divider",
            f"cfb{k} fb{k} 0 {{{FB_LOAD_FARADS}*cap_scale}}",
            f".ic v(inp{k})={vdd} v(inn{k})={vctrl} v(xbuffer{k}.gp)={vdd / 2 + swing} v(xbuffer{k}.gn)={vdd / 2 - swing}",
        ]
    # the divider's operating point does not converge at ff_cold, so the run starts from rest with the
    # input coupling held near its trip point
    lines += [".options method=trap", f".tran 1p {stop:.12g} 0 {step:.3g} uic"]
    return "\n".join(lines), stop


def simulate(folder, corner, vdd, freq, ratios, name, steps, vctrl=VCTRL, intervals=INTERVALS):
    """Waves of one run, and the release phase that each divider was given."""
    signals = ["v(inp0)", "v(inn0)"]
    for k in range(len(ratios)):
        signals += [f"v(clk{k})", f"v(fb{k})", f"i(vsup{k})", f"v(rstb{k})"]
    for attempt, step in enumerate(steps):
        text, stop = deck(corner, vdd, freq, ratios, step, vctrl, intervals)
        try:
            return spice.run(text, folder, name, signals, stop=stop), release_phases(freq, len(ratios))
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(steps) - 1:
                raise


def release_time(time, rstb, vdd):
    """The one time at which rstb rises through half supply."""
    rises = metrics.crossings(time, rstb, vdd / 2, True)
    if len(rises) != 1 or np.any(rstb[time > rises[0]] < vdd / 2):
        raise ValueError(f"rstb rose {len(rises)} times or fell again")
    return float(rises[0])


def ratio_figures(time, clk, fb, vdd, release, period, intervals=INTERVALS):
    """Clock edges in each fb period, fb rising edges with their clock-to-fb delays, shortest fb level."""
    clk_up = metrics.crossings(time, clk, vdd / 2, True)
    fb_up = metrics.crossings(time, fb, vdd / 2, True)
    fb_down = metrics.crossings(time, fb, vdd / 2, False)
    held = (time > START_CYCLES * period) & (time < release)
    if np.any(fb[held] > vdd / 2):
        raise ValueError("fb was high while the divider was held in reset")
    fb_up = fb_up[fb_up > release]
    fb_down = fb_down[fb_down > release]
    if len(fb_up) < intervals + 1:
        raise ValueError(f"fb rose {len(fb_up)} times after the reset release")
    if not len(fb_down) or fb_down[-1] < fb_up[0] or fb_up[-1] < fb_down[0]:
        raise ValueError("fb made no full pulse")

    counts = [int(np.sum((clk_up > first) & (clk_up <= second))) for first, second in zip(fb_up[:-1], fb_up[1:])]
    delays = metrics.preceding(fb_up, clk_up)
    if len(delays) != len(fb_up):
        raise ValueError("no clock edge before an fb edge")
    high = metrics.following(fb_up, fb_down)
    low = metrics.following(fb_down, fb_up)
    return counts, fb_up, delays, min(high.min(), low.min())


def first_edge(time, clk, fb, vdd, release, period):
    """Clock edges from the first clock edge after the release to the first fb edge and from there
    to the next, and the release's phase in clock periods after the last clock edge before it."""
    clk_up = metrics.crossings(time, clk, vdd / 2, True)
    fb_up = metrics.crossings(time, fb, vdd / 2, True)
    fb_up = fb_up[fb_up > release]
    earlier = clk_up[clk_up < release]
    if len(fb_up) < 2 or not len(earlier):
        raise ValueError(f"fb rose {len(fb_up)} times after the release, or no clock edge came before it")
    later = clk_up[clk_up > release]
    if not len(later):
        raise ValueError("no clock edge came after the release")
    first = int(np.sum((clk_up > later[0]) & (clk_up <= fb_up[0])))
    following = int(np.sum((clk_up > fb_up[0]) & (clk_up <= fb_up[1])))
    return first, following, float((release - earlier[-1]) / period)


def first_edge_right(readings, aims):
    """True when every divider (ratio: first, next, phase) has its first and next fb edges N clock
    edges apart and was released near the phase it was aimed at (ratio: phase)."""
    if not aims or set(readings) != set(aims):
        return False
    return all(first == ratio and following == ratio and abs(phase - aims[ratio]) <= PHASE_TOLERANCE
               for ratio, (first, following, phase) in readings.items())


def counts_at(folder, corner, vdd, freq, vctrl, name):
    """Whether every divider N = 14 to 18 counts exactly N clock edges a period at freq, the
    clock-to-fb delays, the shortest fb levels, and whether the first fb edge after the release
    came right, with each divider's first-edge reading."""
    data, phases = simulate(folder, corner, vdd, freq, RATIOS, name, COUNT_STEPS, vctrl)
    time = data["time"]
    right, every, shortest, readings = True, [], [], {}
    for k, ratio in enumerate(RATIOS):
        try:
            release = release_time(time, data[f"v(rstb{k})"], vdd)
            counts, _, delays, pulse = ratio_figures(time, data[f"v(clk{k})"], data[f"v(fb{k})"], vdd, release,
                                                     1 / freq)
            readings[ratio] = first_edge(time, data[f"v(clk{k})"], data[f"v(fb{k})"], vdd, release, 1 / freq)
        except ValueError:
            # a divider that stops or sticks at this frequency does not count
            right = False
            continue
        right &= all(count == ratio for count in counts)
        every += list(delays)
        shortest.append(pulse)
    return right, every, shortest, (first_edge_right(readings, dict(zip(RATIOS, phases))), readings)


def highest_count(passes, low, high, halvings=HALVINGS):
    """Highest frequency that counts, from `passes(freq)`: high itself if it counts, else a
    bisection in log frequency between low, which must count, and high. Returns
    (highest counted frequency, or 0 if low fails too, and every frequency tried with its result)."""
    tried = [(high, passes(high))]
    if tried[-1][1]:
        return high, tried
    tried.append((low, passes(low)))
    if not tried[-1][1]:
        return 0.0, tried
    for _ in range(halvings):
        middle = (low * high) ** 0.5
        ok = passes(middle)
        tried.append((middle, ok))
        low, high = (middle, high) if ok else (low, middle)
    return low, tried


def measure(folder, corner, probe_hz, vctrl=VCTRL, bottom=True):
    """Counting up to the fastest frequency a band search can probe (`probe_hz`, before the
    margin), the first fb edge after the release, delay and power. The clock swings from `vctrl`
    to vdd as the ring's does.

    The count at the bottom of the range (3.5 GHz) runs when `bottom` is true or the probe
    fails; div_count_low_ghz is the lowest frequency at which every N was counted."""
    folder = pathlib.Path(folder)
    vdd = spice.supply(spice.header(corner))
    probe = PROBE_MARGIN * probe_hz
    spread = 0.0
    shortest = []
    first = {}

    def passes(freq):
        nonlocal spread
        right, every, pulses, first[freq] = counts_at(folder, corner, vdd, freq, vctrl,
                                                      f"divider_{freq / 1e9:.3f}ghz")
        if every:
            spread = max(spread, max(every) - min(every))
        shortest.extend(pulses)
        return right

    highest, tried = highest_count(passes, LOW_GHZ * 1e9, probe)
    results = dict(tried)
    if bottom and LOW_GHZ * 1e9 not in results:
        results[LOW_GHZ * 1e9] = passes(LOW_GHZ * 1e9)
    counted = [freq for freq, ok in results.items() if ok]
    # a bottom left out is no failure here, and div_count_low_ghz says it was not counted
    count_ok = results.get(LOW_GHZ * 1e9, True) and highest >= probe

    if not shortest:
        raise ValueError("no divider made a full fb pulse at any frequency")
    typical = path_delay(folder, corner, vctrl)
    count_ok &= typical.pop("div_typical_counts_ok") == 1.0

    # the first edge is judged at every frequency that counts, and printed at the highest
    first_ok = bool(counted) and all(first[freq][0] for freq in counted)
    readings = first[highest][1] if highest in first else {}
    edges = {}
    for ratio in RATIOS:
        # a divider left unread prints no edges, and div_first_edge_ok is 0 then
        cycles, following, phase = readings.get(ratio, (0, 0, 0.0))
        edges |= {f"div_first_edge_cycles_n{ratio}": cycles, f"div_next_edge_cycles_n{ratio}": following,
                  f"div_release_phase_n{ratio}": phase}
    return {
        "div_count_ok": 1.0 if count_ok else 0.0,
        "div_first_edge_ok": 1.0 if first_ok else 0.0,
        **edges,
        "divider_probe_ghz": probe / 1e9,
        "divider_max_ghz": highest / 1e9,
        "div_count_low_ghz": min(counted) / 1e9 if counted else 0.0,
        "div_test_vctrl_v": vctrl,
        "div_clk_to_fb_spread_ps": spread * 1e12,
        "div_fb_pulse_min_ns": min(shortest) * 1e9,
        **typical,
    }


def path_delay(folder, corner, vctrl=VCTRL):
    """Delay and power of one divider at N = 18 and 4.5 GHz, the clock swinging from `vctrl` to vdd,
    and whether it counted 18 there."""
    vdd = spice.supply(spice.header(corner))
    freq = TYPICAL_GHZ * 1e9
    data, _ = simulate(folder, corner, vdd, freq, [18], "divider_typical", DELAY_STEPS, vctrl)
    time = data["time"]
    release = release_time(time, data["v(rstb0)"], vdd)
    counts, fb_up, delays, pulse = ratio_figures(time, data["v(clk0)"], data["v(fb0)"], vdd, release, 1 / freq)
    drive_up = metrics.differential_crossings(time, data["v(inp0)"], data["v(inn0)"])
    drive_to_clk = metrics.preceding(fb_up - delays, drive_up)
    if len(drive_to_clk) != len(fb_up):
        raise ValueError("no drive edge before the clock edge of an fb edge")
    path = delays + drive_to_clk
    power = metrics.power(time, data["i(vsup0)"], vdd, fb_up[0], fb_up[-1])
    return {
        "div_typical_counts_ok": 1.0 if all(count == 18 for count in counts) else 0.0,
        "div_clk_to_fb_ps": float(np.mean(delays)) * 1e12,
        "div_in_to_fb_ps": float(np.mean(path)) * 1e12,
        "div_power_uw": power * 1e6,
    }


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--probe-ghz", type=float, required=True, help="fastest band at the preset vctrl")
    parser.add_argument("--vctrl", type=float, default=VCTRL)
    args = parser.parse_args()
    for name, value in measure(args.dir, args.corner, args.probe_ghz * 1e9, args.vctrl).items():
        print(f"{name} = {value:.4g}")
