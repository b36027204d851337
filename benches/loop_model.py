import argparse
import json
import math
import pathlib
import re
import sys
from collections.abc import Mapping

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lynlock import model  # noqa: E402

DEAD_ZONE = 3
# the band table is put through each run's own frequency, so a larger offset means the model runs another ring
TABLE_OFFSET_LIMIT = 1e-3
MODES = {"injection": "injection", "fallback": "pll"}
RECORD_KEYS = ("name", "mode", "n", "band", "fine_start", "vctrl_start_v", "steps", "ref_mark_s", "phase_error_s",
               "fine")
TRACES = ("ref_mark_s", "phase_error_s", "fine")


# records

def check_record(record):
    """The record with its traces as arrays, after checking every key, trace and step."""
    if not isinstance(record, Mapping):
        raise ValueError("a record must be a mapping")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ValueError(f"record {record.get('name', '?')} lacks {missing}")
    name = record["name"]
    if record["mode"] not in MODES:
        raise ValueError(f"record {name} has mode {record['mode']!r}, not one of {sorted(MODES)}")

    traces = {}
    for key in TRACES:
        values = np.asarray(record[key], dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise ValueError(f"record {name}: {key} holds {values.size} values where two or more are needed")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"record {name}: {key} holds values that are not finite")
        traces[key] = values
    cycles = traces["phase_error_s"].size
    if any(values.size != cycles for values in traces.values()):
        raise ValueError(f"record {name}: the traces differ in length")
    if np.any(np.diff(traces["ref_mark_s"]) <= 0):
        raise ValueError(f"record {name}: ref_mark_s is not rising")

    steps = []
    for step in record["steps"]:
        if len(step) != 2:
            raise ValueError(f"record {name}: a step is not (cycle, seconds)")
        cycle, seconds = step
        if isinstance(cycle, bool) or not isinstance(cycle, (int, np.integer)) or not 0 <= cycle < cycles - 1:
            raise ValueError(f"record {name}: a step at cycle {cycle!r} leaves no cycle after it")
        if not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds == 0:
            raise ValueError(f"record {name}: a step of {seconds!r} s is not a finite, nonzero time")
        steps.append((int(cycle), float(seconds)))
    if not steps:
        raise ValueError(f"record {name} holds no step")
    if len({cycle for cycle, _ in steps}) != len(steps) or steps != sorted(steps):
        raise ValueError(f"record {name}: the steps are not at rising, distinct cycles")
    return {"name": name, "mode": record["mode"], "n": int(record["n"]), "band": int(record["band"]),
            "fine_start": int(record["fine_start"]), "vctrl_start_v": float(record["vctrl_start_v"]),
            "steps": steps, "power_w": record.get("power_w"), "dead_zone": int(record.get("dead_zone", DEAD_ZONE)),
            **traces}


def observation(params, mode):
    """Centre of the detector's window (s of fb - ref_mark) and the slope of fb - ref_mark against the ring's phase.

    With injection fb follows the ring's phase at the marker's slope, because the pulse holds the crossing that
    clocks the divider. Without it fb follows the ring one for one."""
    for key in ("window_centre_s", "marker_slope"):
        if key not in params:
            raise ValueError(f"the parameters lack {key}, which maps the model's phase onto fb - ref_mark")
    centre = model._number("window_centre_s", params["window_centre_s"])
    slope = model._number("marker_slope", params["marker_slope"], positive=True)
    return centre, slope if mode == "injection" else 1.0


def windows(steps, cycles):
    """Comparisons that judge each step, from the one after it up to and including the next step's own.

    Both runs show the next step at its own comparison, so the difference there is still the earlier step's."""
    spans = []
    for index, (cycle, _) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else cycles - 1
        spans.append(np.arange(cycle + 1, end + 1))
    return spans


# the model from a record's start

def on_frequency(corner, band, n, fine):
    """vctrl at which the model's ring runs at N f_ref in `band` with code `fine`."""
    target = n * corner.f_ref_hz / (1 - corner.fine_step[band] * (fine - model.FINE_MID))
    row = corner.band_hz[band]
    if not row[-1] <= target <= row[0]:
        raise ValueError(f"band {band} of the model does not reach N = {n} with fine code {fine}")
    return float(np.interp(target, row[::-1], corner.vctrl_points_v[::-1]))


def table_offset(params, record):
    """Relative frequency error of the model's band table at the record's start vctrl and code."""
    record = check_record(record)
    corner = model.CornerParameters.from_dict(params)
    f = corner.frequency(record["band"], record["vctrl_start_v"], record["fine_start"])
    return f / (record["n"] * corner.f_ref_hz) - 1


def predict(params, record):
    """The model's fb - ref_mark, fine code and vctrl at each of the record's comparisons.

    The model starts at the record's vctrl, where the loop bench puts the band table through the frequency of
    the run's own trial deck, so the model's ring runs as fast as the transistor ring did before the run's
    entry. The comparison refuses a table more than TABLE_OFFSET_LIMIT off N f_ref there."""
    record = check_record(record)
    corner = model.CornerParameters.from_dict(params)
    centre, slope = observation(params, record["mode"])
    errors = record["phase_error_s"]
    vctrl = record["vctrl_start_v"]
    start = {"band": record["band"], "fine": record["fine_start"], "vctrl_v": vctrl,
             "phase_error_s": corner.t_off_s + (errors[0] - centre) / slope}
    run = model.step_run(corner, record["n"], MODES[record["mode"]], start, errors.size,
                         steps=[step for step in record["steps"] if step[0] > 0], dead_zone=record["dead_zone"])
    return {"phase_error_s": centre + slope * (run["phase_error_s"] - corner.t_off_s), "fine": run["fine"],
            "vctrl_v": run["vctrl_v"]}


def step_errors(predicted, record, slope):
    """Error of the model on each step of one record, in % of the step as fb - ref_mark shows it."""
    measured = record["phase_error_s"]
    predicted = np.asarray(predicted, dtype=float)
    if predicted.shape != measured.shape or not np.all(np.isfinite(predicted)):
        raise ValueError(f"the model's trace for {record['name']} does not match the record")
    result = []
    for (cycle, seconds), span in zip(record["steps"], windows(record["steps"], measured.size)):
        share = (predicted[span] - measured[span]) / (slope * abs(seconds))
        result.append({"cycle": cycle, "step_s": seconds, "side": "early" if seconds > 0 else "late",
                       "error_pct": float(100 * np.max(np.abs(share))),
                       "rms_pct": float(100 * np.sqrt(np.mean(share ** 2)))})
    return result


def worst_step(steps):
    """The step with the largest error."""
    if not steps:
        raise ValueError("no step to judge")
    return max(steps, key=lambda step: step["error_pct"])


def compare(params, records, corner, ring_noise=None):
    """Figures of the model against the transistor records of one corner."""
    if not isinstance(params, Mapping):
        raise ValueError("the parameters must be a mapping in the corner-parameter format")
    if not records:
        raise ValueError("no transistor record to compare")
    figures, judged = {}, {"injection": [], "fallback": []}
    for record in records:
        offset = table_offset(params, record)
        if abs(offset) > TABLE_OFFSET_LIMIT:
            raise ValueError(f"the model's band table is {offset * 1e6:.0f} ppm off {record['name']}'s start, "
                             f"beyond {TABLE_OFFSET_LIMIT * 1e6:.0f} ppm")
    for record in records:
        checked = check_record(record)
        _, slope = observation(params, checked["mode"])
        predicted = predict(params, checked)
        for step in step_errors(predicted["phase_error_s"], checked, slope):
            tag = f"{checked['name']}_step{step['cycle']}_{step['side']}"
            figures[f"{tag}_error_pct"] = step["error_pct"]
            figures[f"{tag}_rms_pct"] = step["rms_pct"]
            figures[f"{tag}_ps"] = step["step_s"] * 1e12
            judged[checked["mode"]].append(step)
        figures[f"{checked['name']}_table_offset_ppm"] = table_offset(params, checked) * 1e6
        figures[f"{checked['name']}_fine_difference_max"] = float(np.max(np.abs(predicted["fine"] - checked["fine"])))

    sides = {step["side"] for step in judged["injection"]}
    if sides != {"early", "late"}:
        raise ValueError(f"the injection records hold {sorted(sides) or 'no'} steps, where an early and a late are needed")
    if not judged["fallback"]:
        raise ValueError("no fallback record holds a step")
    figures["step_error_injection_pct"] = worst_step(judged["injection"])["error_pct"]
    figures["step_error_fallback_pct"] = worst_step(judged["fallback"])["error_pct"]
    if corner == "tt":
        figures |= merit(params, records, ring_noise)
    return figures


# settling runs on the model

HOLD_CYCLES = 32
SETTLE_CYCLES = 80
# steps as shares of the output period, positive for a ring late of the reference. The injection steps stay
# inside the pull curve's measured span (a 16th of a period each side), since the model takes no pull beyond it.
SETTLING = {
    "injection_late": ("injection", 1 / 24),
    "injection_early": ("injection", -1 / 24),
    "fallback": ("fallback", 1 / 8),
}


def held_cycles(inside):
    """Consecutive cycles inside the window at the end of a run."""
    count = 0
    for flag in reversed(list(inside)):
        if not flag:
            break
        count += 1
    return count


def settle(params, runs, cycles=SETTLE_CYCLES, hold=HOLD_CYCLES, dead_zone=DEAD_ZONE):
    """Each run on the model, from on frequency with its phase step, until it has held lock for `hold` cycles.

    runs maps a name to mode, n, band, fine and step_s (positive for a ring late
    of the reference). The ring starts at the window's centre plus the step."""
    corner = model.CornerParameters.from_dict(params)
    figures, verdicts = {}, []
    for name, run in runs.items():
        missing = [key for key in ("mode", "n", "band", "fine", "step_s") if key not in run]
        if missing:
            raise ValueError(f"settling run {name} lacks {', '.join(missing)}")
        if run["mode"] not in MODES:
            raise ValueError(f"settling run {name} has mode {run['mode']!r}")
        n, band, fine = int(run["n"]), int(run["band"]), int(run["fine"])
        vctrl = on_frequency(corner, band, n, fine)
        plant = model.Plant(corner, n, divider_drops=False,
                            start={"vctrl_v": vctrl, "phase_error_s": corner.t_off_s + float(run["step_s"])})
        path = model.IntegralPath(dead_zone, fine, corner.sync_cycles)
        inside, codes, errors = [], [], []
        for _ in range(cycles):
            if run["mode"] == "fallback":
                result = plant.step(band, fine, pump_on=True, preset=False, inject=False)
            else:
                result = plant.step(band, path.fine, pump_on=False, preset=False, inject=True)
                path.clock(result.early, result.late)
            inside.append(not (result.early or result.late))
            codes.append(fine if run["mode"] == "fallback" else path.fine)
            errors.append(result.phase_error_s)
        held = held_cycles(inside)
        locked = held >= hold
        verdicts.append(locked)
        figures[f"settle_{name}_locked"] = int(locked)
        figures[f"settle_{name}_lock_cycle"] = cycles - held if held else -1
        figures[f"settle_{name}_phase_error_start_ps"] = errors[0] * 1e12
        figures[f"settle_{name}_phase_error_end_ps"] = errors[-1] * 1e12
        figures[f"settle_{name}_fine_min"], figures[f"settle_{name}_fine_max"] = min(codes), max(codes)
    figures["settle_locked"] = int(bool(verdicts) and all(verdicts))
    return figures


def merit(params, records, ring_noise=None):
    """Figure of merit from the model's random jitter with injection at the run's N and the run's power.

    The jitter is an estimate from the ring's measured noise, so the figure is one as well."""
    powered = [record for record in records if record["mode"] == "injection" and record.get("power_w")]
    noise = ring_noise if ring_noise is not None else params.get("ring_noise")
    if not powered:
        print("note: no injection record gives its power, so fom_db is not given")
        return {}
    if noise is None:
        print("note: the parameters hold no ring noise, so fom_db is not given")
        return {}
    record = powered[0]
    power = model._number("power_w", record["power_w"], positive=True)
    jitter = model.random_jitter(model.CornerParameters.from_dict(params), int(record["n"]), "injection", noise)
    if not jitter["estimate"]:
        raise ValueError("the model's jitter is not labelled as an estimate")
    return {"fom_db": model.figure_of_merit(jitter["total_s"], power), "fom_is_estimate": 1,
            "fom_rj_estimate_ps": jitter["total_s"] * 1e12, "fom_power_mw": power * 1e3, "fom_channel_n": record["n"]}


# records of the loop bench's step.csv format

def read_figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", pathlib.Path(log).read_text())}


def step_csv_records(folder, params, names=("injection_late", "injection_early", "fallback")):
    """Records from a loop bench run that started each run with its step and saved step.csv.

    The start itself is the step, taken as the run's first comparison shows it,
    so the cycles after it are judged."""
    folder = pathlib.Path(folder)
    figures = read_figures(folder / "command.log")
    records = []
    for name in names:
        wanted = [f"{name}_{key}" for key in ("channel_n", "band", "vctrl_preset_v")]
        missing = [key for key in wanted if key not in figures]
        if missing:
            raise ValueError(f"{folder / 'command.log'} gives no {missing}")
        try:
            data = np.loadtxt(folder / name / "step.csv", delimiter=",", skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise ValueError(f"{folder / name / 'step.csv'} cannot be read: {error}") from None
        if data.shape[0] < 2 or data.shape[1] != 3:
            raise ValueError(f"{folder / name / 'step.csv'} holds no step record")
        mode = "fallback" if name.startswith("fallback") else "injection"
        centre, slope = observation(params, mode)
        records.append({
            "name": name, "mode": mode, "n": int(figures[f"{name}_channel_n"]), "band": int(figures[f"{name}_band"]),
            "trim": None, "fine_start": int(data[0, 2]), "vctrl_start_v": figures[f"{name}_vctrl_preset_v"],
            "steps": [(0, -(data[0, 1] - centre) / slope)], "ref_mark_s": data[:, 0], "phase_error_s": data[:, 1],
            "fine": data[:, 2], "vctrl_v": None,
            "power_w": figures.get(f"power_{name.removeprefix('injection_')}_mw", 0) * 1e-3 or None,
        })
    return records


def main():
    parser = argparse.ArgumentParser(description="the model against the transistor records of one loop run")
    parser.add_argument("parameters", help="model_inputs.json measured at the run's corner")
    parser.add_argument("run", help="folder of a loop bench run with command.log and each run's step.csv")
    parser.add_argument("corner")
    parser.add_argument("--marker-slope", type=float, help="when the parameters lack it")
    parser.add_argument("--window-centre-ps", type=float, help="when the parameters lack it")
    args = parser.parse_args()

    params = json.loads(pathlib.Path(args.parameters).read_text())
    if args.marker_slope is not None:
        params["marker_slope"] = args.marker_slope
    if args.window_centre_ps is not None:
        params["window_centre_s"] = args.window_centre_ps * 1e-12
    records = step_csv_records(args.run, params)
    for name, value in compare(params, records, args.corner).items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
