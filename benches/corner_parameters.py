import argparse
import json
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lynlock import spice  # noqa: E402
import blocks  # noqa: E402

KEYS = ["corner", "f_ref_hz", "vctrl_points_v", "band_hz", "fine_step", "fine_range", "vctrl_preset_v",
        "vctrl_window_v", "icp_a", "icp_vctrl_v", "icp_curve_a", "prop_resistance_ohm", "loop_cap_f",
        "ring_gain_vbp_ratio", "loop_delay_s", "divider_max_hz", "droop_v_per_s", "delta_s", "t_off_s", "pfd_delta_s",
        "pfd_window_offset_s", "pull_phase_s", "pull_shift_s", "beta_early", "beta_late", "hold_early",
        "hold_late", "ring_noise"]
MOST_RUNS = 3


def dump(document):
    """JSON with one key a line, so that a change shows as a change of that key."""
    lines = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in document.items()]
    return "{\n" + ",\n".join(lines) + "\n}\n"


def main():
    parser = argparse.ArgumentParser(description="corner parameters of the loop model from the block benches")
    parser.add_argument("--corner", required=True, choices=sorted(spice.corners()))
    parser.add_argument("--dir", help="run folder, build/corners/CORNER by default")
    parser.add_argument("--out", help="tests/cases/corners/CORNER.json by default")
    parser.add_argument("--parallel", type=int, default=blocks.PARALLEL, choices=range(1, MOST_RUNS + 1),
                        help="ngspice runs at once")
    args = parser.parse_args()

    folder = pathlib.Path(args.dir or ROOT / "build" / "corners" / args.corner)
    out = pathlib.Path(args.out or ROOT / "tests" / "cases" / "corners" / f"{args.corner}.json")
    spice.limit_runs(args.parallel)

    figures, data = blocks.run_benches(folder, args.corner, blocks.MODEL_BENCHES)
    figures, inputs = blocks.combine(figures, data, args.corner)
    # a file without every key would leave the logic bench's plant without its noise or window
    absent = [key for key in KEYS if key not in inputs]
    if absent:
        print(f"keys not measured: {', '.join(absent)}; {out} not written")
        return 1
    document = {"generated_by": f"python3 benches/corner_parameters.py --corner {args.corner}"} | inputs
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dump(document))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["corner_parameters_cpu_min"] = (children.ru_utime + children.ru_stime) / 60
    figures["corner_parameters_ngspice_points"] = spice.effort["points"]
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
