import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_deck  # noqa: E402
import presets  # noqa: E402
from lynlock import measure, spice  # noqa: E402
from loop_deck import F_REF, T_REF  # noqa: E402

WINDOW = 11e-12
HOLD_CYCLES = 32
INJECTION_N = 18
FALLBACK_N = {"tt": 16, "ss_hot": 18, "ff_cold": 14}
PARALLEL = 3

# The late run starts six fine steps slow with a late step of an eighth of a period, so that the code rests off
# frequency on the slow side. The early run takes the early step of a 24th of a period, inside the early basin, from
# the code that the presets put on frequency: a ring one or two steps fast is beyond the early side's hold range and
# slips, so no run rests at the window's fast edge and the bench gives no spur_dbc.
RUNS = {
    "injection_late": ("injection", INJECTION_N, loop_deck.FINE_MID + 6, 1 / 8),
    "injection_early": ("injection", INJECTION_N, loop_deck.FINE_MID, -1 / 24),
    "fallback": ("fallback", None, loop_deck.FINE_MID, 1 / 8),
}
LENGTH = {"injection_late": 0.16e-6, "injection_early": 0.16e-6, "fallback": 0.16e-6}


def channel(name, corner):
    return RUNS[name][1] or FALLBACK_N[corner]


def simulate(folder, corner, name, substitutes, band, vctrl, ref_start, trim, fine, start, **_):
    mode, n = RUNS[name][0], channel(name, corner)
    stop = LENGTH[name]
    if mode == "injection":
        loop_deck.link_logic(folder)
    text = loop_deck.deck(corner, mode, n, band, vctrl, ref_start, stop, substitutes, fine=fine, trim=trim, start=start)
    return spice.run(text, folder, name, loop_deck.SIGNALS, stop=stop)


def fine_codes(time_axis, waves, vdd, instants):
    """The fine code on the ring's pins, read at each instant."""
    index = np.searchsorted(time_axis, instants)
    index = index[index < len(time_axis)]
    bits = [(waves[f"v(fine{bit})"][index] > vdd / 2).astype(int) << bit for bit in range(7)]
    return np.sum(bits, axis=0)


def step_record(waves, vdd):
    """Feedback minus ref_mark and the fine code at each ref_mark edge after the release."""
    time_axis = waves["time"]
    refs = measure.crossings(time_axis, waves["v(xtop.ref_mark)"], vdd / 2)
    feedback = measure.crossings(time_axis, waves["v(fb)"], vdd / 2)
    refs = refs[refs > loop_deck.RELEASE]
    errors = measure.phase_error(feedback, refs)
    return refs[:len(errors)], errors, fine_codes(time_axis, waves, vdd, refs[:len(errors)])


def analyse(waves, name, n, vdd, expected_step, substitutes=()):
    time_axis = waves["time"]
    period = 1 / (n * F_REF)
    refs, errors, fine = step_record(waves, vdd)
    feedback = measure.crossings(time_axis, waves["v(fb)"], vdd / 2)
    start = measure.lock_state(errors, WINDOW, consecutive=HOLD_CYCLES)
    periods = np.diff(feedback[feedback > loop_deck.RELEASE])
    counts_match = bool(len(periods) > HOLD_CYCLES and np.all(np.abs(periods[-HOLD_CYCLES:] - T_REF) < 0.25 * period))

    # a start more than an eighth of a period off the intended step is another run, whatever it does later
    aligned = abs(errors[0] - expected_step) < period / 8
    if not aligned:
        print(f"note: {name} starts {errors[0] * 1e12:.1f} ps off, not at its step of {expected_step * 1e12:.1f} ps")
    locked = int(aligned and start is not None and counts_match)
    figures = {f"{name}_channel_n": n, f"{name}_locked": locked, f"{name}_step_ps": expected_step * 1e12,
               f"{name}_phase_error_start_ps": errors[0] * 1e12, f"{name}_phase_error_end_ps": errors[-1] * 1e12}
    if start is not None:
        figures[f"{name}_lock_cycle"] = start
    figures[f"{name}_fine_first"], figures[f"{name}_fine_last"] = fine[0], fine[-1]
    figures[f"{name}_fine_min"], figures[f"{name}_fine_max"] = fine.min(), fine.max()

    if name.startswith("injection") and not locked:
        print(f"note: {name} did not lock, so it gives no spur or power figure")
    elif name.startswith("injection"):
        window = (refs[-HOLD_CYCLES], time_axis[-1])
        out = measure.crossings(time_axis, waves["v(clk_out)"], vdd / 2)
        out = out[(out >= window[0]) & (out <= window[1])]
        edge = name.removeprefix("injection_")
        figures[f"spur_{edge}_dbc"] = measure.spur_dbc(out, F_REF)
        if not substitutes:
            figures[f"power_{edge}_mw"] = measure.power(time_axis, waves["i(vsupply)"], vdd, *window) * 1e3
    return figures


def summary(figures, names):
    """The bench's verdict figures from the runs' own."""
    figures["locked"] = int(all(figures[f"{name}_locked"] for name in names))
    if any(name.startswith("spur_") for name in figures):
        print("note: no run rests at the fast edge of the detector's window, so spur_dbc is not given")
    if "power_late_mw" in figures:
        figures["power_mw"] = figures["power_late_mw"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--behavioural", default="", help="blocks to take from spice/dev/behavioural.sp")
    parser.add_argument("--runs", default=",".join(RUNS), help="comma-separated runs")
    args = parser.parse_args()

    corner = args.corner
    folder = pathlib.Path(args.dir)
    substitutes = [name for name in args.behavioural.split(",") if name]
    names = [name for name in args.runs.split(",") if name]
    unknown = set(names) - set(RUNS)
    if unknown:
        parser.error(f"unknown runs {sorted(unknown)}")
    vdd = spice.supply(spice.header(corner))
    spice.limit_runs(PARALLEL)
    started = time.time()

    # presets, one group a channel
    common = presets.common_presets(folder / "preset", corner, substitutes)
    groups = {}
    for name in names:
        mode, _, fine, step = RUNS[name]
        groups.setdefault(channel(name, corner), {})[name] = (mode, fine, step)
    settings = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(groups)) as pool:
        jobs = [pool.submit(presets.channel_presets, folder / f"preset_n{n}", corner, n, common, substitutes, runs)
                for n, runs in groups.items()]
        for job in jobs:
            settings |= job.result()

    # loop runs side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        jobs = {name: pool.submit(simulate, folder / name, corner, name, substitutes, **settings[name]) for name in names}
        waves = {name: job.result() for name, job in jobs.items()}

    figures = {}
    for name in names:
        n = channel(name, corner)
        figures |= analyse(waves[name], name, n, vdd, RUNS[name][3] / (n * F_REF), substitutes)
        refs, errors, fine = step_record(waves[name], vdd)
        np.savetxt(folder / name / "step.csv", np.column_stack([refs, errors, fine]), delimiter=",",
                   header="ref_mark_s,phase_error_s,fine", comments="")
        figures[f"{name}_band"] = settings[name]["band"]
        figures[f"{name}_vctrl_preset_v"] = settings[name]["vctrl"]
        figures[f"{name}_preset_error_ppm"] = settings[name]["preset_error_ppm"]
    figures = summary(figures, names)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["loop_cpu_min"] = (children.ru_utime + children.ru_stime) / 60
    figures["loop_wall_min"] = (time.time() - started) / 60
    figures["loop_ngspice_points"] = spice.effort["points"]
    figures["loop_ngspice_iterations"] = spice.effort["iterations"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
