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
RESET_CYCLES = 16
FLUSH_CYCLES = 12
# After the first fb edge the divider is a state machine back in one state at every fb edge, so
# one whole interval shows its count, delay and power in a noiseless run.
INTERVALS = 1
FIRST_EDGE_CYCLES = 12
# counting needs no finer step than 3 ps and the delays need 2.5 ps. ngspice can abort on the kit's devices
# at a step that passes elsewhere, so an aborted run is repeated at the next step.
COUNT_STEPS = (3e-12, 2.5e-12)
DELAY_STEPS = (2.5e-12, 2e-12)


def deck(corner, vdd, freq, ratios, step, vctrl=VCTRL, intervals=INTERVALS):
    """One buffer and one divider for each ratio, all driven by the same ring-like sine
    that swings from vctrl to vdd."""
    period = 1 / freq
    release = RESET_CYCLES * period
    # the first fb edge comes 4 to 8 clk cycles after the release, as the prescaler is not reset
    stop = release + (intervals * max(ratios) + FIRST_EDGE_CYCLES) * period
    common = (vdd + vctrl) / 2
    swing = (vdd - vctrl) / 2
    lines = [spice.header(corner), spice.netlist(),
             f"vp srcp 0 sin({common} {swing} {freq} 0 0 90)",
             f"vn srcn 0 sin({common} {swing} {freq} 0 0 270)",
             f"vrst srcrst 0 pwl(0 0 {release:.5g} 0 {release + 20e-12:.5g} {vdd})",
             f"vclksup clksup 0 {vdd}",
             "rrst srcrst rstb 1000",
             "cwrst rstb 0 {0.15f*wire_scale*cap_scale}"]
    for k, ratio in enumerate(ratios):
        code = ratio - 14
        bits = [vdd if code >> b & 1 else 0 for b in range(3)]
        lines += [
            f"rp{k} srcp inp{k} {SOURCE_OHMS}",
            f"rn{k} srcn inn{k} {SOURCE_OHMS}",
            f"cwp{k} inp{k} 0 {{0.15f*wire_scale*cap_scale}}",
            f"cwn{k} inn{k} 0 {{0.15f*wire_scale*cap_scale}}",
            f"xbuffer{k} inp{k} inn{k} clk{k} clksup 0 buffer",
            f"vsup{k} sup{k} 0 {vdd}",
            f"vsel{k}0 nsel{k}0 0 {bits[0]}",
            f"vsel{k}1 nsel{k}1 0 {bits[1]}",
            f"vsel{k}2 nsel{k}2 0 {bits[2]}",
            f"xdivider{k} clk{k} nsel{k}0 nsel{k}1 nsel{k}2 rstb fb{k} sup{k} 0 divider",
            f"cfb{k} fb{k} 0 {{{FB_LOAD_FARADS}*cap_scale}}",
            f".ic v(inp{k})={vdd} v(inn{k})={vctrl} v(xbuffer{k}.gp)={vdd / 2 + swing} v(xbuffer{k}.gn)={vdd / 2 - swing}",
        ]
    # the tspc nodes float while the clock stands still and the operating point rarely converges,
    # so the run starts from rest with the input coupling held near its trip point
    lines += [".options method=trap", f".tran 1p {stop:.12g} 0 {step:.3g} uic"]
    return "\n".join(lines), release, stop


def simulate(folder, corner, vdd, freq, ratios, name, steps, vctrl=VCTRL, intervals=INTERVALS):
    signals = ["v(inp0)", "v(inn0)", "v(rstb)"]
    for k in range(len(ratios)):
        signals += [f"v(clk{k})", f"v(fb{k})", f"i(vsup{k})"]
    for attempt, step in enumerate(steps):
        text, release, stop = deck(corner, vdd, freq, ratios, step, vctrl, intervals)
        try:
            return spice.run(text, folder, name, signals, stop=stop), release
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(steps) - 1:
                raise


def ratio_figures(time, clk, fb, vdd, release, period, intervals=INTERVALS):
    """Clock edges in each fb period, fb rising edges with their clock-to-fb delays, shortest fb level."""
    clk_up = metrics.crossings(time, clk, vdd / 2, True)
    fb_up = metrics.crossings(time, fb, vdd / 2, True)
    fb_down = metrics.crossings(time, fb, vdd / 2, False)
    flushed = (time > FLUSH_CYCLES * period) & (time < release)
    if np.any(fb[flushed] > vdd / 2):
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


def counts_at(folder, corner, vdd, freq, vctrl, name):
    """True when every divider N = 14 to 18 counts exactly N clock edges a period at freq."""
    data, release = simulate(folder, corner, vdd, freq, RATIOS, name, COUNT_STEPS, vctrl)
    right, every, shortest = True, [], []
    for k, ratio in enumerate(RATIOS):
        try:
            counts, _, delays, pulse = ratio_figures(data["time"], data[f"v(clk{k})"], data[f"v(fb{k})"],
                                                     vdd, release, 1 / freq)
        except ValueError:
            # a divider that stops or sticks at this frequency does not count
            right = False
            continue
        right &= all(count == ratio for count in counts)
        every += list(delays)
        shortest.append(pulse)
    return right, every, shortest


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
    margin), delay and power. The clock swings from `vctrl` to vdd as the ring's does.

    The count at the bottom of the range (3.5 GHz) runs when `bottom` is true or the probe
    fails; div_count_low_ghz is the lowest frequency at which every N was counted."""
    folder = pathlib.Path(folder)
    vdd = spice.supply(spice.header(corner))
    probe = PROBE_MARGIN * probe_hz
    spread = 0.0
    shortest = []

    def passes(freq):
        nonlocal spread
        right, every, pulses = counts_at(folder, corner, vdd, freq, vctrl, f"divider_{freq / 1e9:.3f}ghz")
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
    return {
        "div_count_ok": 1.0 if count_ok else 0.0,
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
    data, release = simulate(folder, corner, vdd, freq, [18], "divider_typical", DELAY_STEPS, vctrl)
    time = data["time"]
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
