import argparse
import concurrent.futures
import importlib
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

from lynlock import spice  # noqa: E402
import channels  # noqa: E402

BENCHES = ["ring_bench", "pump_bench", "beta_bench", "pfd_bench", "buffer_bench", "receiver_bench", "divider_bench",
           "noise_bench"]
MODEL_BENCHES = ["ring_bench", "pump_bench", "beta_bench", "pfd_bench", "divider_bench", "noise_bench"]
WITH_DATA = {"ring_bench", "pump_bench", "beta_bench"}
PARALLEL = 2
F_REF = 250e6


def run_benches(folder, corner, names):
    """Figures of every named bench, and the raw data that the model and channel figures need.

    The divider is benched up to the fastest band at the preset vctrl, and the noise bench
    runs at the channels' bands and vctrl, so both wait for the ring and pump of the same run."""
    folder = pathlib.Path(folder)
    for later in ("divider_bench", "noise_bench"):
        if later in names and not {"ring_bench", "pump_bench"} <= set(names):
            raise ValueError(f"the {later.removesuffix('_bench')} bench needs the ring and pump benches of the same run")
    data = {name: {} for name in names}
    jobs = {}

    def one(name):
        module = importlib.import_module(name)
        place = folder / name.removesuffix("_bench")
        if name == "divider_bench":
            jobs["ring_bench"].result()
            jobs["pump_bench"].result()
            data[name]["probe_hz"] = probe_frequency(data["ring_bench"], data["pump_bench"])
            # with wire loads doubled the divider is counted where the rows read it, at the fastest probe
            figures = module.measure(place, corner, data[name]["probe_hz"], data["pump_bench"]["preset_v"],
                                     bottom=spice.parameter(spice.header(corner), "wire_scale") == 1.0)
        elif name in WITH_DATA:
            figures = module.measure(place, corner, data=data[name])
        elif name == "noise_bench":
            # the noise estimate feeds the jitter rows alone, so its failure must not take the block figures with it
            try:
                jobs["ring_bench"].result()
                jobs["pump_bench"].result()
                figures = module.measure(place, corner, data["ring_bench"], data["pump_bench"])
            except (ValueError, RuntimeError) as error:
                print(f"note: the noise bench failed, so the model gives no jitter estimate: {error}")
                figures = {"noise_bench_failed": 1}
        else:
            figures = module.measure(place, corner)
        if not figures:
            raise spice.SimulationError(f"{name} gave no figures")
        return figures

    # the waiting benches go last, so that no worker waits on them while a bench could run
    order = sorted(names, key=lambda name: name in ("divider_bench", "noise_bench"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(order)) as pool:
        for name in order:
            jobs[name] = pool.submit(one, name)
        results = {name: jobs[name].result() for name in order}

    figures = {}
    for name in names:
        clash = set(figures) & set(results[name])
        if clash:
            raise ValueError(f"{name} repeats the figures {sorted(clash)}")
        figures |= results[name]
    return figures, data


def probe_frequency(ring, pump):
    """Fastest ring frequency a search can probe, band 0 at the preset vctrl."""
    return float(np.interp(pump["preset_v"], ring["vctrl"], ring["table_ghz"][0])) * 1e9


def loop_delay(figures):
    """Ring crossing to the PFD's decision: buffer, divider and retime to fb, then fb to dn."""
    return (figures["div_in_to_fb_ps"] + figures["pfd_fb_to_dn_ps"]) * 1e-12


def window_in_ring_phase(cases, figures):
    """Half-width of the detector's inside window and its centre's offset from the null, both in
    the ring's phase, for every beta case.

    fb follows the ring's phase at the marker line's slope, so a window of plus or
    minus delta at the PFD is delta / slope wide in the ring's phase."""
    half = 0.5 * (figures["window_delta_early_ps"] + figures["window_delta_late_ps"]) * 1e-12
    centre = 0.5 * (figures["window_delta_late_ps"] - figures["window_delta_early_ps"]) * 1e-12
    rows = []
    for case in cases:
        slope = case["marker_slope"]
        rows.append((half / slope, (centre - case["marker_intercept"]) / slope - case["null"]))
    return rows


def combine(figures, data, corner):
    """Channel figures, loop delay and the model's inputs from the benches of this run.

    A key of the model's inputs is present only when the benches that measure it ran."""
    extra, inputs = {}, {"corner": corner, "f_ref_hz": F_REF}
    ring, pump, beta = data.get("ring_bench"), data.get("pump_bench"), data.get("beta_bench")

    if ring:
        inputs["vctrl_points_v"] = [float(v) for v in ring["vctrl"]]
        inputs["band_hz"] = [[float(f) * 1e9 for f in row] for row in ring["table_ghz"]]
        inputs["fine_step"] = [float(span) / 127 for span in ring["fine_range"]]
        inputs["fine_range"] = [float(span) for span in ring["fine_range"]]
    if pump:
        inputs["vctrl_preset_v"] = pump["preset_v"]
        inputs["pump_window_v"] = list(pump["window_v"])
        inputs["icp_a"] = pump["icp_a"]
        inputs["icp_vctrl_v"] = [float(v) for v in pump["icp_vctrl_v"]]
        inputs["icp_curve_a"] = [float(i) for i in pump["icp_curve_a"]]
        inputs["prop_resistance_ohm"] = pump["prop_resistance_ohm"]
        inputs["loop_cap_f"] = pump["loop_cap_f"]
        inputs["droop_v_per_s"] = pump["droop_v_per_s"]
        inputs["ring_gain_vbp_ratio"] = pump["ring_gain_vbp_ratio"]
    if ring and pump:
        inputs["vctrl_window_v"] = list(channels.usable_window(pump["window_v"], ring["vctrl"]))
        extra |= channels.channel_figures(ring, pump)[0]
    if "divider_max_ghz" in figures:
        inputs["divider_max_hz"] = figures["divider_max_ghz"] * 1e9
    if "div_in_to_fb_ps" in figures and "pfd_fb_to_dn_ps" in figures:
        delay = loop_delay(figures)
        inputs["loop_delay_s"] = delay
        extra["loop_delay_ps"] = delay * 1e12
        for n in (min(channels.CHANNELS), max(channels.CHANNELS)):
            extra[f"loop_delay_n{n}_cycles"] = delay * n * F_REF

    if beta:
        cases = beta["cases"]
        import beta_bench
        worst = min(cases, key=lambda case: case["hold_early"])
        phase, shift = beta_bench.pull_curve(worst)
        inputs["pull_phase_s"] = [float(v) for v in phase]
        inputs["pull_shift_s"] = [float(v) for v in shift]
        inputs["pull_channel"] = worst["n"]
        inputs["pull_band"] = worst["band"]
        inputs["beta_early"] = min(case["beta_early_low"] for case in cases)
        inputs["beta_late"] = min(case["beta_late_low"] for case in cases)
        inputs["hold_early"] = min(case["hold_early"] for case in cases)
        inputs["hold_late"] = min(case["hold_late"] for case in cases)
        if "window_delta_early_ps" in figures:
            windows = window_in_ring_phase(cases, figures)
            deltas = [delta for delta, _ in windows]
            offsets = [offset for _, offset in windows]
            inputs["delta_s"] = max(deltas)
            inputs["t_off_s"] = max(offsets, key=abs)
            extra["delta_ring_min_ps"] = min(deltas) * 1e12
            extra["delta_ring_max_ps"] = max(deltas) * 1e12
            extra["t_off_ring_max_ps"] = abs(inputs["t_off_s"]) * 1e12

    # with the pump on fb follows the ring one to one, so the PFD's own window is the lock detector's
    if "window_delta_early_ps" in figures:
        inputs["pfd_delta_s"] = 0.5 * (figures["window_delta_early_ps"] + figures["window_delta_late_ps"]) * 1e-12
        inputs["pfd_window_offset_s"] = figures["window_offset_ps"] * 1e-12

    if any(name.startswith("ring_noise_") for name in figures):
        import noise_bench
        inputs["ring_noise"] = noise_bench.ring_noise(figures)

    clash = set(figures) & set(extra)
    if clash:
        raise ValueError(f"the combined figures repeat {sorted(clash)}")
    return figures | extra, inputs


def model_figures(folder, inputs_path):
    """Bandwidth, peaking, random jitter and cold-start lock time of the loop model at this corner."""
    import model_bench
    return model_bench.measure_model(inputs_path, pathlib.Path(folder) / "model")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/blocks"))
    parser.add_argument("--only", default="", help="comma-separated bench modules")
    args = parser.parse_args()

    folder = pathlib.Path(args.dir)
    names = [name for name in args.only.split(",") if name] or BENCHES
    started = time.time()
    spice.limit_runs(PARALLEL)

    figures, data = run_benches(folder, args.corner, names)
    figures, inputs = combine(figures, data, args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    inputs_path = folder / "model_inputs.json"
    inputs_path.write_text(json.dumps(inputs, indent=1) + "\n")
    if set(MODEL_BENCHES) <= set(names):
        # a model that cannot run leaves its rows without a figure, so they fail, and the block figures still print
        try:
            modelled = model_figures(folder, inputs_path)
        except (ValueError, RuntimeError) as error:
            print(f"note: the model gave no figures at this corner: {error}")
            modelled = {}
        clash = set(figures) & set(modelled)
        if clash:
            raise ValueError(f"the model repeats the figures {sorted(clash)}")
        figures |= modelled
    else:
        print("note: a subset of the benches ran, so the model gives no figures")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["blocks_cpu_min"] = (children.ru_utime + children.ru_stime) / 60
    figures["blocks_wall_min"] = (time.time() - started) / 60
    figures["blocks_ngspice_points"] = spice.effort["points"]
    figures["blocks_ngspice_iterations"] = spice.effort["iterations"]
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
