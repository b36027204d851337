import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lynlock import measure, model  # noqa: E402


def loop_figures(params):
    """Fallback bandwidth and peaking of every channel, each at its own band, vctrl, gain and pump current."""
    figures = {}
    for n in model.CHANNELS:
        channel = model.pll_figures(params, n)
        figures[f"bw_n{n}_mhz"] = channel["bandwidth_hz"] / 1e6
        figures[f"peaking_n{n}_db"] = channel["peaking_db"]
        figures[f"stability_margin_n{n}"] = channel["alpha_max"] / channel["alpha_p"]
    bandwidths = {n: figures[f"bw_n{n}_mhz"] for n in model.CHANNELS}
    peaks = {n: figures[f"peaking_n{n}_db"] for n in model.CHANNELS}
    figures["bw_min_n"], figures["bw_min_mhz"] = measure.worst(bandwidths, "min")
    figures["bw_max_n"], figures["bw_max_mhz"] = measure.worst(bandwidths, "max")
    figures["peaking_n"], figures["peaking_db"] = measure.worst(peaks, "max")
    return figures


def jitter_figures(params):
    """Random jitter estimate of every channel in both modes, from simulated sensitivities and device noise."""
    figures = {}
    for mode, name in (("injection", "injection"), ("pll", "fallback")):
        totals = {}
        for n in model.CHANNELS:
            estimate = model.random_jitter(params, n, mode)
            if not estimate["estimate"]:
                raise ValueError("the model's jitter is not labelled as an estimate")
            totals[n] = estimate["total_s"] * 1e12
            figures[f"rj_{name}_n{n}_ps"] = totals[n]
            for source, value in estimate["by_source_s"].items():
                figures[f"rj_{name}_n{n}_{source}_ps"] = value * 1e12
        figures[f"rj_{name}_worst_n"], figures[f"rj_{name}_ps"] = measure.worst(totals, "max")
    return figures


def cold_start_figures(inputs, folder):
    """Cold start of the logic in Icarus around the model, worst N; a channel that never locks leaves no figure."""
    import cold_start
    result = cold_start.cold_start(inputs, folder)
    figures = {f"lock_time_n{n}_us": value for n, value in result["lock_times_us"].items() if value is not None}
    for n in result["no_lock"]:
        print(f"note: the cold start at N = {n} did not lock in three times the 4 us limit, so lock_time_us is not given")
    if result["lock_time_us"] is not None:
        figures["lock_time_us"] = result["lock_time_us"]
    return figures


def measure_model(inputs, folder):
    """Every figure of the model at the corner whose block parameters `inputs` holds."""
    folder = pathlib.Path(folder)
    params = model.CornerParameters.load(inputs)
    figures = loop_figures(params)
    if params.ring_noise is None:
        print(f"note: {inputs} holds no ring_noise, so the model gives no jitter estimate")
    else:
        figures |= jitter_figures(params)
    figures |= cold_start_figures(inputs, folder / "cold_start")
    return figures


def main():
    parser = argparse.ArgumentParser(description="the model's figures from one blocks run's model_inputs.json")
    parser.add_argument("inputs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    args = parser.parse_args()
    for name, value in measure_model(args.inputs, args.dir).items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
