import argparse
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from lynlock import model  # noqa: E402


def read_step(path):
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise ValueError(f"{path} holds no step record")
    return data[:, 1], data[:, 2].astype(int)


def read_presets(log):
    """Band and preset vctrl of every run, from the figures that the bench printed."""
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", pathlib.Path(log).read_text()))
    return {name: (int(float(figures[f"{name}_band"])), float(figures[f"{name}_vctrl_preset_v"]))
            for name in loop.RUNS if f"{name}_band" in figures and f"{name}_vctrl_preset_v" in figures}


def main():
    parser = argparse.ArgumentParser(description="phase steps of one loop bench run, with the model's beside them")
    parser.add_argument("run", help="folder of a loop bench run")
    parser.add_argument("log", help="the bench's printed figures")
    parser.add_argument("corner")
    parser.add_argument("--parameters", help="the model's corner parameters, measured at the same corner")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()

    settings = read_presets(args.log)
    params = model.CornerParameters.load(args.parameters) if args.parameters else None
    for name, (band, vctrl) in settings.items():
        errors, fine = read_step(pathlib.Path(args.run) / name / "step.csv")
        figure, axis = plt.subplots(figsize=(4.0, 2.6), dpi=100)
        axis.plot(np.arange(errors.size), errors * 1e12, "o-", markersize=2, label="transistors")
        if params is not None:
            n = loop.channel(name, args.corner)
            mode = "pll" if loop.RUNS[name][0] == "fallback" else "injection"
            start = {"band": band, "fine": int(fine[0]), "vctrl_v": vctrl, "phase_error_s": float(errors[0])}
            predicted = model.step_response(params, n, mode, start, errors.size, dead_zone=loop.loop_deck.DEAD_ZONE)
            axis.plot(np.arange(errors.size), predicted * 1e12, "-", label="model")
        axis.axhspan(-loop.WINDOW * 1e12, loop.WINDOW * 1e12, color="0.9")
        axis.set_xlabel("reference cycle")
        axis.set_ylabel("fb - ref_mark (ps)")
        axis.set_title(f"{name}, {args.corner}", fontsize=9)
        axis.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(pathlib.Path(args.out) / f"loop_step_{name}_{args.corner}.png")
        plt.close(figure)


if __name__ == "__main__":
    main()
