import argparse
import json
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_model  # noqa: E402


def plot(params, records, title, out):
    """One panel a record: the transistors' fb - ref_mark and the model's from the same start and steps."""
    figure, axes = plt.subplots(1, len(records), figsize=(3.2 * len(records), 2.8), dpi=100, squeeze=False)
    for axis, record in zip(axes[0], records):
        checked = loop_model.check_record(record)
        predicted = loop_model.predict(params, checked)["phase_error_s"]
        cycles = np.arange(checked["phase_error_s"].size)
        axis.plot(cycles, checked["phase_error_s"] * 1e12, "o-", markersize=3, label="transistors")
        axis.plot(cycles, predicted * 1e12, "s--", markersize=3, label="model")
        for cycle, _ in checked["steps"]:
            axis.axvline(cycle, color="0.6", linewidth=0.8)
        axis.set_xlabel("reference cycle")
        axis.set_title(f"{checked['name']} (N = {checked['n']}, band {checked['band']})", fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("fb - ref_mark (ps)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="each loop record's phase step beside the model's")
    parser.add_argument("parameters", help="model_inputs.json measured at the run's corner")
    parser.add_argument("run", help="folder of a loop bench run with command.log and each run's step.csv")
    parser.add_argument("corner")
    parser.add_argument("--marker-slope", type=float, help="when the parameters lack it")
    parser.add_argument("--window-centre-ps", type=float, help="when the parameters lack it")
    parser.add_argument("--cycles", type=int, default=0, help="cycles to show, all when 0")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "step.png"))
    args = parser.parse_args()

    params = json.loads(pathlib.Path(args.parameters).read_text())
    if args.marker_slope is not None:
        params["marker_slope"] = args.marker_slope
    if args.window_centre_ps is not None:
        params["window_centre_s"] = args.window_centre_ps * 1e-12
    records = loop_model.step_csv_records(args.run, params)
    if args.cycles:
        for record in records:
            for key in loop_model.TRACES:
                record[key] = record[key][:args.cycles]
    plot(params, records, args.title or f"phase steps at {args.corner}", args.out)


if __name__ == "__main__":
    main()
