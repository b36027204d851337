import argparse
import concurrent.futures
import json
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
import loop_model  # noqa: E402
import loop_spur  # noqa: E402
import loop_settle  # noqa: E402
import loop_params  # noqa: E402
import presets  # noqa: E402
from lynlock import measure, spice  # noqa: E402
from loop_deck import F_REF, T_REF  # noqa: E402

WINDOW = 11e-12
CYCLES = 10
INJECTION_N = 18
FALLBACK_N = {"tt": 16, "ss_hot": 18, "ff_cold": 14}
SAMPLE_LEAD = T_REF / 4
PARALLEL = 4
# The ngspice settling runs cost about 0.6 million Newton iterations a corner (four runs of some 140 thousand,
# with their calibration and start states, doc/notes/settle.md), and CI holds them at tt alone within its budget;
# `make settle CORNER=C` makes them at the other corners, where lock_corners stays open without them.
SETTLE_CORNERS = ("tt",)

# Steps are shares of the ring period on the ring's side: a late step leaves the ring late of the reference, so the
# reference itself moves earlier. The early step comes while the late step's residue still holds the ring 4 to 5 ps
# late of its null, so a 24th of a period leaves it about 5 ps early.
RUNS = {
    "injection": {"mode": "injection", "steps": ((3, "late", 1 / 8), (7, "early", 1 / 24))},
    "fallback": {"mode": "fallback", "steps": ((3, "late", 1 / 8),)},
}


def channel(name, corner):
    return INJECTION_N if RUNS[name]["mode"] == "injection" else FALLBACK_N[corner]


def reference_steps(name, n):
    """(comparison index, step in seconds) with the record's sign: positive when the reference moves later."""
    period = 1 / (n * F_REF)
    return [(index, (share if side == "early" else -share) * period) for index, side, share in RUNS[name]["steps"]]


def reference_edges(first, steps, cycles=CYCLES):
    edges = first + T_REF * np.arange(cycles)
    for index, step in steps:
        edges[index:] += step
    return edges


def log_iterations(path):
    """Newton iterations that one ngspice log reports, counted as lynlock.spice counts them."""
    iterations = spice.log_iterations(pathlib.Path(path).read_text())
    if not iterations:
        raise spice.SimulationError(f"{path} reports no iterations")
    return iterations


def sample(time_axis, values, instants):
    index = np.searchsorted(time_axis, instants)
    if np.any(index >= len(time_axis)) or np.any(index == 0):
        raise ValueError("a sample instant lies outside the record")
    return values[index]


def fine_codes(time_axis, waves, vdd, instants):
    """The fine code on the ring's pins at each instant."""
    bits = [(sample(time_axis, waves[f"v(fine{bit})"], instants) > vdd / 2).astype(int) << bit for bit in range(7)]
    return np.sum(bits, axis=0)


def record(waves, vdd, n, release, cycles=CYCLES):
    """ref_mark edges after the release, feedback minus ref_mark at each, and the fine code and vctrl a quarter
    reference period before each, clear of the pump's pulses and the integral path's update."""
    time_axis = waves["time"]
    marks = measure.crossings(time_axis, waves["v(xtop.ref_mark)"], vdd / 2)
    marks = marks[marks > release]
    feedback = measure.crossings(time_axis, waves["v(fb)"], vdd / 2)
    feedback = feedback[feedback > release]
    if len(marks) < cycles or len(feedback) < 2:
        raise ValueError(f"{len(marks)} ref_mark and {len(feedback)} feedback edges after the release, "
                         f"{cycles} comparisons needed")
    marks = marks[:cycles]
    errors = measure.phase_error(feedback, marks)
    if len(errors) < cycles:
        raise ValueError(f"the feedback record ends before comparison {len(errors)}")
    instants = marks - SAMPLE_LEAD
    return {"ref_mark_s": marks, "phase_error_s": errors, "fine": fine_codes(time_axis, waves, vdd, instants),
            "vctrl_v": sample(time_axis, waves["v(vctrl)"], instants)}


def count_check(waves, vdd, n, marks):
    """One feedback edge within half a reference period of every ref_mark edge, and exactly n output cycles between
    consecutive feedback edges."""
    time_axis = waves["time"]
    feedback = measure.crossings(time_axis, waves["v(fb)"], vdd / 2)
    output = measure.crossings(time_axis, waves["v(clk_out)"], vdd / 2)
    near = [int(np.sum((feedback >= mark - T_REF / 2) & (feedback < mark + T_REF / 2))) for mark in marks]
    paired = feedback[(feedback >= marks[0] - T_REF / 2) & (feedback < marks[-1] + T_REF / 2)]
    cycles = [int(np.sum((output >= early) & (output < late))) for early, late in zip(paired, paired[1:])]
    passed = all(count == 1 for count in near) and len(cycles) == len(marks) - 1 and all(c == n for c in cycles)
    return passed, near, cycles


def sign_check(errors, steps, window=WINDOW):
    """Every step shows with its sign, its error falls in magnitude within two cycles, and the error never crosses
    to the other sign by more than the window before the next step.

    Errors are taken from the rest phase, the mean of the comparisons before the first step but the first, which
    still shows where the run was placed. A step of the record's sign (positive = reference later) leaves the ring
    early, a negative error."""
    errors = np.asarray(errors, dtype=float)
    first = steps[0][0]
    if first < 2:
        raise ValueError("a step needs two comparisons before it for the rest phase")
    rest = float(np.mean(errors[1:first]))
    relative = errors - rest
    results = []
    bounds = [index for index, _ in steps[1:]] + [len(errors)]
    for (index, step), end in zip(steps, bounds):
        if index + 2 >= len(errors) or index + 2 >= end:
            raise ValueError(f"the step at comparison {index} has fewer than two cycles after it")
        side = -np.sign(step)
        shown = relative[index] * side > 0
        falls = min(abs(relative[index + 1]), abs(relative[index + 2])) < abs(relative[index])
        crossed = float(np.max(-side * relative[index:end]))
        results.append({"index": index, "shown": bool(shown), "falls": bool(falls), "crossed": crossed,
                        "first": float(relative[index]), "second": float(relative[index + 2]),
                        "passed": bool(shown and falls and crossed <= window)})
    return rest, results


def vctrl_check(vctrl, steps):
    """In fallback the step must turn vctrl the way that removes the error: down for a late ring, which speeds it up.

    vctrl is sampled once a cycle, so its change over the step's cycle, less its change over the cycle before,
    is the charge that the step itself added."""
    results = []
    for index, step in steps:
        if index < 1 or index + 1 >= len(vctrl):
            raise ValueError(f"vctrl needs a sample on each side of the step at comparison {index}")
        moved = float((vctrl[index + 1] - vctrl[index]) - (vctrl[index] - vctrl[index - 1]))
        results.append({"index": index, "moved": moved, "passed": bool(moved * np.sign(step) > 0)})
    return results


def analyse(waves, name, n, vdd, steps, release):
    """The run's record and its figures."""
    data = record(waves, vdd, n, release)
    counted, near, cycles = count_check(waves, vdd, n, data["ref_mark_s"])
    rest, signs = sign_check(data["phase_error_s"], steps)
    figures = {f"{name}_channel_n": n, f"{name}_count_ok": int(counted), f"{name}_rest_ps": rest * 1e12,
               f"{name}_phase_error_start_ps": data["phase_error_s"][0] * 1e12,
               f"{name}_fine_min": int(data["fine"].min()), f"{name}_fine_max": int(data["fine"].max())}
    if not counted:
        print(f"note: {name} feedback edges per comparison {near}, output cycles per feedback period {cycles}")
    for k, (result, (_, step)) in enumerate(zip(signs, steps), start=1):
        figures[f"{name}_step{k}_ps"] = step * 1e12
        figures[f"{name}_step{k}_first_ps"] = result["first"] * 1e12
        figures[f"{name}_step{k}_after2_ps"] = result["second"] * 1e12
        figures[f"{name}_step{k}_crossed_ps"] = result["crossed"] * 1e12
    turned = vctrl_check(data["vctrl_v"], steps) if RUNS[name]["mode"] == "fallback" else []
    for k, result in enumerate(turned, start=1):
        figures[f"{name}_step{k}_vctrl_uv"] = result["moved"] * 1e6
    signed = all(result["passed"] for result in signs + turned)
    figures[f"{name}_sign_ok"] = int(signed)
    figures[f"{name}_ok"] = int(counted and signed)

    if RUNS[name]["mode"] == "injection":
        held = (data["ref_mark_s"][0], data["ref_mark_s"][steps[0][0]])
        data["power_w"] = measure.power(waves["time"], waves["i(vsupply)"], vdd, *held)
        figures[f"{name}_power_mw"] = data["power_w"] * 1e3
    else:
        data["power_w"] = None
    return figures, data


def logic_flags(waves, name, mode, vdd, first):
    """The logic's own lock and fallback flags at the run's end, and how many reference edges the run lacks to
    reach the logic's first judgement of lock (loop_deck.LOGIC_JUDGEMENT_CYCLES after the first comparison)."""
    time = waves["time"]
    end = len(time) - 1
    compared = int(np.floor((time[end] - first) / T_REF)) + 1
    high = {key: bool(waves[f"v({key})"][end] > vdd / 2) for key in ("lock", "fallback", "div_rstb", "inj_en", "park")}
    entered = loop_deck.mode_entered(mode, high["div_rstb"], high["inj_en"], high["park"])
    return {f"{name}_logic_lock": int(high["lock"]), f"{name}_logic_fallback": int(high["fallback"]),
            f"{name}_logic_mode_entered": int(entered),
            f"{name}_logic_cycles_to_judgement": loop_deck.LOGIC_JUDGEMENT_CYCLES + 1 - compared}


def write_step(path, data):
    columns = [data["ref_mark_s"], data["phase_error_s"], data["fine"], data["vctrl_v"]]
    np.savetxt(path, np.column_stack(columns), delimiter=",", header="ref_mark_s,phase_error_s,fine,vctrl_v",
               comments="# generated by benches/loop.py\n")


def presets_for(folder, corner, names, substitutes):
    """Trim, band table, and every run's band, vctrl, start state and reference edges."""
    common = presets.common_presets(folder / "preset", corner, substitutes)
    channels = sorted({channel(name, corner) for name in names}, reverse=True)
    # the first channel's first probe tells the others how far the table sits from the loop deck
    ratio = concurrent.futures.Future()

    def tuned_channel(n):
        if n == channels[0]:
            try:
                return presets.on_frequency(folder / f"preset_n{n}", corner, n, common, substitutes,
                                            tell=ratio.set_result)
            finally:
                if not ratio.done():
                    ratio.set_exception(spice.SimulationError(f"the first probe at N = {n} gave no frequency"))
        return presets.on_frequency(folder / f"preset_n{n}", corner, n, common, substitutes, scale=ratio.result())

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(channels)) as pool:
        tuned = dict(zip(channels, pool.map(tuned_channel, channels)))

    # the trial enters acquisition whatever the run's mode, so runs of one channel share its deck and its trial
    trials = {}
    for name in names:
        trials.setdefault(channel(name, corner), name)

    def tried(n):
        band, vctrl = tuned[n]["band"], tuned[n]["vctrl"]
        return presets.trial(folder / f"preset_n{n}" / trials[n], corner, "fallback", n, band, loop_deck.FINE_MID,
                             vctrl, common, substitutes)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(trials)) as pool:
        found_by_channel = dict(zip(trials, pool.map(tried, trials)))

    def one(name):
        n, mode = channel(name, corner), RUNS[name]["mode"]
        band, vctrl = tuned[n]["band"], tuned[n]["vctrl"]
        found = found_by_channel[n]
        # the injection run starts at the null that the trim's test run found, the fallback run at the detector's zero
        start_error = common.get("trim_test", {}).get("window_offset", 0.0) if mode == "injection" else 0.0
        first = presets.placed_first(found, n, start_error)
        steps = reference_steps(name, n)
        return {"name": name, "mode": mode, "n": n, "band": band, "vctrl": vctrl, "fine": loop_deck.FINE_MID,
                "trim": common["trim"], "start_error": start_error, "steps": steps,
                "edges": reference_edges(first, steps), "mark_delay": found["mark_delay"],
                "probe_error": tuned[n]["error"], "trial_error": found["error"], "trial": found,
                "start": presets.run_start(common, corner, band, loop_deck.FINE_MID, vctrl, substitutes)}

    settings = {name: one(name) for name in names}
    return common, tuned, settings


def simulate(folder, corner, setting, substitutes):
    loop_deck.link_logic(folder, loop_deck.LOGIC_VVP)
    stop = np.ceil((setting["edges"][-1] + setting["mark_delay"] + T_REF / 8) * 1e12) * 1e-12
    text = loop_deck.logic_deck(corner, setting["mode"], setting["n"], setting["band"], setting["vctrl"],
                                setting["edges"][0], setting["edges"], stop, substitutes, fine=setting["fine"],
                                trim=setting["trim"], start=setting["start"])
    return spice.run(text, folder, setting["name"], loop_deck.SIGNALS, stop=stop)


def transistor_runs(folder, corner, names, substitutes, settings):
    """The ten-cycle runs side by side; returns their figures and per-cycle records."""
    vdd = spice.supply(spice.header(corner))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        jobs = {name: pool.submit(simulate, folder / name, corner, settings[name], substitutes) for name in names}
        waves = {name: job.result() for name, job in jobs.items()}
    figures, records = {}, {}
    for name in names:
        setting = settings[name]
        # the divider leaves reset on the entry edge, a period before the first comparison
        release = setting["edges"][0] - T_REF / 2
        found, data = analyse(waves[name], name, setting["n"], vdd, setting["steps"], release)
        found |= logic_flags(waves[name], name, setting["mode"], vdd, setting["edges"][0])
        found[f"{name}_ok"] = int(found[f"{name}_ok"] and found[f"{name}_logic_mode_entered"])
        write_step(folder / name / "step.csv", data)
        figures |= found
        figures[f"{name}_band"] = setting["band"]
        figures[f"{name}_vctrl_preset_v"] = setting["vctrl"]
        figures[f"{name}_probe_error_ppm"] = setting["probe_error"] * 1e6
        figures[f"{name}_trial_error_ppm"] = setting["trial_error"] * 1e6
        records[name] = {"name": name, "mode": setting["mode"], "n": setting["n"], "band": setting["band"],
                         "trim": setting["trim"], "fine_start": setting["fine"], "vctrl_start_v": setting["vctrl"],
                         "steps": [(index, step) for index, step in setting["steps"]], **data}
    return figures, records


def whole_iterations(folder, names):
    """Newton iterations of every whole-loop deck of the bench: the trials, the ten-cycle runs and the spur run."""
    logs = [folder / name / f"{name}.log" for name in [*names, "spur"]]
    logs += sorted(folder.glob("preset_n*/*/trial.log"))
    return sum(log_iterations(path) for path in logs if path.exists())


def print_record(record):
    print(f"record {record['name']}: comparison, ref_mark (ns), phase error (ps), fine, vctrl (V)")
    for k in range(len(record["ref_mark_s"])):
        print(f"  {record['name']} {k}: {record['ref_mark_s'][k] * 1e9:.4f} {record['phase_error_s'][k] * 1e12:.2f} "
              f"{record['fine'][k]} {record['vctrl_v'][k]:.5f}")


def settling_runs(settings, corner):
    """The model's settling runs at the transistor runs' channels, bands and codes. They are a figure of
    the model's own, named model_settle_*, and feed no lock row."""
    runs = {}
    for name, (mode, share) in loop_model.SETTLING.items():
        base = next((s for s in settings.values() if s["mode"] == mode), None)
        if base is None:
            raise ValueError(f"no transistor run gives the settling run {name} its channel")
        runs[name] = {"mode": mode, "n": base["n"], "band": base["band"], "fine": base["fine"],
                      "step_s": share / (base["n"] * F_REF)}
    return runs


def settle_channels(settings):
    """The channel of each mode for the ngspice settling runs: the transistor runs' N, band, vctrl and trim."""
    channels = {}
    for setting in settings.values():
        channels[setting["mode"]] = {key: setting[key] for key in ("n", "band", "vctrl", "trim")}
    return channels


def spur_figures(folder, corner, settings, records, params, substitutes):
    """The spur run at the injection channel, or a note and no figures where it cannot run."""
    try:
        injection = {"aim": settings["injection"]["start_error"], "read": records["injection"]["phase_error_s"][0]}
        spur = loop_spur.setting(settings["injection"], params, INJECTION_N, injection)
        figures, data = loop_spur.run(folder / "spur", corner, spur, params, substitutes)
    except (KeyError, ValueError, RuntimeError, spice.SimulationError) as error:
        print(f"note: the spur run gave no figures: {error}")
        return {}
    plan = spur["plan"]
    print(f"note: spur run at fine code {spur['fine']}, {figures['spur_fine_steps_slow']:.2f} steps slow of the "
          f"channel's on-frequency code, planned to rest {plan['rest_s'] * 1e12:.1f} ps late of the null against "
          f"the slow edge at {plan['edge_s'] * 1e12:.1f} ps; the code reached the pins at "
          f"{data['switch_seen'] * 1e9 if data['switch_seen'] else float('nan'):.3f} ns, the entry edge at "
          f"{(spur['edges'][0] - T_REF) * 1e9:.3f} ns")
    rest = data["rest"]
    if "spur_dbc" in figures:
        print("note: the spur run rests at the slow (late) edge of the detector's window, the worst edge: the pull "
              "is steepest for a ring late of the null, so the largest correction a cycle, and the largest spur, "
              "that the integral path leaves standing is the pull at that edge")
    else:
        failed = [text for key, text in (("code_still", "the fine code moved"),
                                         ("inside", f"the detector read early {rest['early']} and late "
                                                    f"{rest['late']} times"),
                                         ("phase_still", f"the phase moved {rest['moved_s'] * 1e12:.2f} ps against "
                                                         f"{figures['spur_rest_bound_ps']:.2f} ps"),
                                         ("counted", "a reference cycle held other than N output cycles"))
                  if not rest[key]]
        print(f"note: the spur run does not rest over its span ({'; '.join(failed)}), so no spur figure is given")
    return figures


def modelled(folder, corner, settings, records, presets_data, substitutes=()):
    """The loop's own model inputs, the spur run and the ngspice settling runs on them, the model's own settling
    runs, and the model against the transistor records.

    A part that fails prints a note and gives no figures, so its rows fail and the others still print."""
    # each channel carries its own deck's frequency from the run's trial, which the model's band table is put through
    channels = [{**{key: setting[key] for key in ("n", "band", "vctrl", "trim", "mode")},
                 "frequency_hz": setting["n"] * F_REF * (1 + setting["trial_error"])} for setting in settings.values()]
    params = loop_params.measure(folder / "params", corner, channels, presets_data)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        spur = pool.submit(spur_figures, folder, corner, settings, records, params, substitutes)
        figures = settled_and_compared(folder, corner, settings, records, params)
        return figures | spur.result()


def settled_and_compared(folder, corner, settings, records, params):
    settled, modelled_settle, compared, corrected = {}, {}, {}, {}
    for name, setting in settings.items():
        for correction in params.get("table_corrections", []):
            if correction["band"] == setting["band"] and correction["vctrl_v"] == setting["vctrl"]:
                corrected[f"{name}_table_correction_ppm"] = correction["offset"] * 1e6
    if corner in SETTLE_CORNERS:
        try:
            runs = loop_settle.loop_runs(params, settle_channels(settings), corner)
            settled = loop_settle.settle(folder / "settle", corner, params, runs, jobs=len(runs))
        except (ValueError, RuntimeError, spice.SimulationError) as error:
            print(f"note: the ngspice settling runs gave no figures: {error}")
        settled["settle_made"] = int("settle_locked" in settled)
    else:
        print(f"note: the ngspice settling runs are made at {', '.join(SETTLE_CORNERS)} only within the CI budget, "
              f"so locked stays 0 at {corner}; make settle CORNER={corner} makes them")
        settled["settle_made"] = 0
    try:
        modelled_settle = {f"model_{key}": value
                           for key, value in loop_model.settle(params, settling_runs(settings, corner)).items()}
    except (ValueError, RuntimeError) as error:
        print(f"note: the model's settling runs gave no figures: {error}")
    try:
        compared = loop_model.compare(params, list(records.values()), corner, ring_noise=params.get("ring_noise"))
    except (ValueError, RuntimeError) as error:
        print(f"note: the model comparison gave no figures: {error}")
    clash = (set(settled) & set(compared)) | (set(modelled_settle) & (set(settled) | set(compared)))
    if clash:
        raise ValueError(f"the settling runs and the comparison repeat {sorted(clash)}")
    return settled | modelled_settle | compared | corrected


def write_records(path, records):
    """Every run's record as JSON, for the step plot."""
    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, (np.integer, np.floating)):
            return value.item()
        return value
    rows = {name: {key: plain(value) for key, value in record.items()} for name, record in records.items()}
    path.write_text("# generated by benches/loop.py\n" + json.dumps(rows, indent=1) + "\n")


def spur_alone(folder, corner, substitutes, started):
    """The injection channel's presets, its ten-cycle run and model inputs, and the spur run on them, while
    designing."""
    common, _, settings = presets_for(folder, corner, ["injection"], substitutes)
    _, records = transistor_runs(folder, corner, ["injection"], substitutes, settings)
    setting = settings["injection"]
    channel = {**{key: setting[key] for key in ("n", "band", "vctrl", "trim", "mode")},
               "frequency_hz": setting["n"] * F_REF * (1 + setting["trial_error"])}
    presets_data = {"trim": common["trim"], "law": common.get("law"), "table": common.get("table")}
    params = loop_params.measure(folder / "params", corner, [channel], presets_data, noise=False)
    figures = spur_figures(folder, corner, settings, records, params, substitutes)
    figures["loop_wall_min"] = (time.time() - started) / 60
    figures["loop_ngspice_iterations"] = spice.effort["iterations"]
    figures["loop_whole_iterations"] = whole_iterations(folder, ["injection"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--behavioural", default="", help="blocks to take from spice/dev/behavioural.sp")
    parser.add_argument("--runs", default=",".join(RUNS), help="comma-separated runs")
    parser.add_argument("--spur-only", action="store_true",
                        help="the injection channel's presets, ten-cycle run and model inputs, and the spur run")
    args = parser.parse_args()

    corner = args.corner
    folder = pathlib.Path(args.dir)
    substitutes = [name for name in args.behavioural.split(",") if name]
    names = [name for name in args.runs.split(",") if name]
    unknown = set(names) - set(RUNS)
    if unknown:
        parser.error(f"unknown runs {sorted(unknown)}")
    spice.limit_runs(PARALLEL)
    started = time.time()
    if args.spur_only:
        return spur_alone(folder, corner, substitutes, started)

    common, tuned, settings = presets_for(folder, corner, names, substitutes)
    figures, records = transistor_runs(folder, corner, names, substitutes, settings)
    presets_data = {"trim": common["trim"], "trim_test": common.get("trim_test"), "table": common.get("table"),
                    "law": common.get("law"), "channels": tuned, "runs": settings}

    write_records(folder / "records.json", records)

    # a failed model part leaves the transistor figures standing, and locked at 0; locked takes the ten-cycle
    # transistor runs and the ngspice settling runs, never the model's
    parts = {f"{name}_ok": figures[f"{name}_ok"] for name in names}
    figures["transistor_runs_ok"] = int(all(parts.values()))
    if set(names) == set(RUNS) and not substitutes:
        try:
            figures |= modelled(folder, corner, settings, records, presets_data)
        except (ValueError, RuntimeError) as error:
            print(f"note: the loop's own model inputs could not be measured: {error}")
    else:
        print("note: a subset of the runs, or behavioural blocks, so no settling run and no model comparison")
    parts["settle_locked"] = figures.get("settle_locked", 0)
    figures["locked"] = int(all(parts.values()) and set(names) == set(RUNS))
    if "injection_power_mw" in figures and not substitutes:
        figures["power_mw"] = figures["injection_power_mw"]

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["loop_cpu_min"] = (children.ru_utime + children.ru_stime) / 60
    figures["loop_wall_min"] = (time.time() - started) / 60
    figures["loop_ngspice_points"] = spice.effort["points"]
    figures["loop_ngspice_iterations"] = spice.effort["iterations"]
    figures["loop_whole_iterations"] = whole_iterations(folder, names)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in names:
        print_record(records[name])
    return figures, records, presets_data


if __name__ == "__main__":
    main()
