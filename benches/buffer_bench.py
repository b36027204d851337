import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lynlock import measure as metrics, spice  # noqa: E402

CASES = [(0.2, 3.5e9), (0.2, 4.5e9), (0.4, 3.5e9), (0.4, 4.5e9)]
SOURCE_OHMS = 2000.0
LOAD_FARADS = 10e-15
SETTLE_CYCLES = 3
MEASURE_CYCLES = 8
MISMATCH_SEEDS = 20
MISMATCH_SIGMA = 0.010
MISMATCH_CASES = [(0.2, 4.5e9), (0.4, 4.5e9)]
# ngspice can abort on the kit's devices at a step that passes elsewhere, so an aborted run is repeated finer
STEPS = (2e-12, 1e-12)


def edge_figures(time, drive, out, vdd, start, stop):
    """Mean rising delay, falling delay and duty of out against the differential drive."""
    drive_up = metrics.crossings(time, drive, 0.0, True)
    drive_down = metrics.crossings(time, drive, 0.0, False)
    out_up = metrics.crossings(time, out, vdd / 2, True)
    out_down = metrics.crossings(time, out, vdd / 2, False)
    out_up = out_up[(out_up > start) & (out_up < stop)]
    if len(out_up) < 3:
        raise ValueError(f"the output made {len(out_up)} rising edges in the window")

    if np.any(np.diff(np.searchsorted(drive_up, out_up)) != 1):
        raise ValueError("the output does not rise once per input cycle")
    duty = metrics.duty_cycle(out_up, out_down)
    rises = out_up[:-1]
    falls = out_down[np.searchsorted(out_down, rises, side="right")]
    rise_delay = metrics.preceding(rises, drive_up)
    fall_delay = metrics.preceding(falls, drive_down)
    if len(rise_delay) != len(rises) or len(fall_delay) != len(falls):
        raise ValueError("an output edge comes before any input edge")
    return float(np.mean(rise_delay)), float(np.mean(fall_delay)), float(np.mean(duty))


def mismatched_copies(netlist, seeds, sigma):
    """Copies of the buffer subckt, each device given its own seeded threshold offset."""
    match = re.search(r"(?ims)^\.subckt\s+buffer\s.*?^\.ends", netlist)
    if not match:
        raise ValueError("the netlist holds no buffer subckt")
    copies = []
    for seed in seeds:
        rng = np.random.default_rng(seed)
        lines = []
        for line in match[0].splitlines():
            if re.match(r"(?i)^\.subckt\s", line):
                line = re.sub(r"(?i)^(\.subckt\s+)buffer\b", rf"\1buffer_seed{seed}", line)
            elif re.match(r"(?i)^n", line):
                body = line.split("$")[0].rstrip()
                line = f"{body} delvtrand={rng.normal(0.0, sigma):.6f}"
            lines.append(line)
        copies.append("\n".join(lines))
    return "\n".join(copies)


def deck(corner, vdd, cases=CASES, seeds=None, step=STEPS[0]):
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) / min(f for _, f in cases)
    netlist = spice.netlist()
    lines = [spice.header(corner), netlist]
    if seeds:
        lines.append(mismatched_copies(netlist, seeds, MISMATCH_SIGMA))
        cases = [(vctrl, freq, seed) for vctrl, freq in cases for seed in seeds]
    else:
        cases = [(vctrl, freq, None) for vctrl, freq in cases]
    for k, (vctrl, freq, seed) in enumerate(cases):
        common = (vdd + vctrl) / 2
        swing = (vdd - vctrl) / 2
        lines += [
            f"vsup{k} sup{k} 0 {vdd}",
            f"vp{k} srcp{k} 0 sin({common} {swing} {freq} 0 0 0)",
            f"vn{k} srcn{k} 0 sin({common} {swing} {freq} 0 0 180)",
            f"rp{k} srcp{k} inp{k} {SOURCE_OHMS}",
            f"rn{k} srcn{k} inn{k} {SOURCE_OHMS}",
            f"cwp{k} inp{k} 0 {{0.15f*wire_scale*cap_scale}}",
            f"cwn{k} inn{k} 0 {{0.15f*wire_scale*cap_scale}}",
            f"xbuffer{k} inp{k} inn{k} out{k} sup{k} 0 buffer" + (f"_seed{seed}" if seed is not None else ""),
            f"cload{k} out{k} 0 {{{LOAD_FARADS}*cap_scale}}",
        ]
    lines += [".options method=trap", f".tran 1p {stop:.12g} 0 {step:.3g}"]
    return "\n".join(lines), stop, cases


def simulate(folder, name, signals, **deck_args):
    """Waves of one deck at the first step of STEPS that ngspice completes, and its cases."""
    for attempt, step in enumerate(STEPS):
        text, stop, cases = deck(**deck_args, step=step)
        try:
            return spice.run(text, folder, name, signals, stop=stop), cases
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(STEPS) - 1:
                raise


def measure(folder, corner):
    vdd = spice.supply(spice.header(corner))
    signals = []
    for k in range(len(CASES)):
        signals += [f"v(inp{k})", f"v(inn{k})", f"v(out{k})", f"i(vsup{k})"]
    data, _ = simulate(folder, "buffer", signals, corner=corner, vdd=vdd)
    time = data["time"]

    delays, falls, duties, powers = [], [], [], []
    for k, (vctrl, freq) in enumerate(CASES):
        start = SETTLE_CYCLES / freq
        stop_case = (SETTLE_CYCLES + MEASURE_CYCLES - 0.5) / freq
        drive = data[f"v(inp{k})"] - data[f"v(inn{k})"]
        rise, fall, duty = edge_figures(time, drive, data[f"v(out{k})"], vdd, start, stop_case)
        power = metrics.power(time, data[f"i(vsup{k})"], vdd, start, start + (MEASURE_CYCLES - 1) / freq)
        delays.append(rise * 1e12)
        falls.append(fall * 1e12)
        duties.append(duty * 100)
        powers.append(power * 1e6)

    # duty under threshold mismatch
    count = len(MISMATCH_CASES) * MISMATCH_SEEDS
    signals = [name for k in range(count) for name in (f"v(inp{k})", f"v(inn{k})", f"v(out{k})")]
    data, cases = simulate(folder, "buffer_mismatch", signals, corner=corner, vdd=vdd, cases=MISMATCH_CASES,
                           seeds=range(MISMATCH_SEEDS))
    spread = []
    for k, (vctrl, freq, seed) in enumerate(cases):
        drive = data[f"v(inp{k})"] - data[f"v(inn{k})"]
        start = SETTLE_CYCLES / freq
        finish = (SETTLE_CYCLES + MEASURE_CYCLES - 0.5) / freq
        spread.append(edge_figures(data["time"], drive, data[f"v(out{k})"], vdd, start, finish)[2] * 100)

    return {
        "buf_delay_ps": float(np.mean(delays)),
        "buf_delay_min_ps": metrics.worst(delays, "min"),
        "buf_delay_max_ps": metrics.worst(delays, "max"),
        "buf_fall_delay_ps": float(np.mean(falls)),
        "buf_duty_pct": float(np.mean(duties)),
        "buf_duty_min_pct": metrics.worst(duties, "min"),
        "buf_duty_max_pct": metrics.worst(duties, "max"),
        "buf_power_uw": metrics.worst(powers, "max"),
        "buf_duty_mismatch_min_pct": metrics.worst(spread, "min"),
        "buf_duty_mismatch_max_pct": metrics.worst(spread, "max"),
    }


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    for name, value in measure(args.dir, args.corner).items():
        print(f"{name} = {value:.4g}")
