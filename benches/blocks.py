import argparse
import concurrent.futures
import importlib
import os
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lynlock import spice  # noqa: E402

BENCHES = ["ring_bench", "beta_bench", "pump_bench", "pfd_bench", "divider_bench", "buffer_bench", "receiver_bench"]
PARALLEL = 2


def run_bench(name, folder, corner):
    module = importlib.import_module(name)
    figures = module.measure(folder / name.removesuffix("_bench"), corner)
    if not figures:
        raise spice.SimulationError(f"{name} gave no figures")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/blocks"))
    parser.add_argument("--only", default="", help="comma-separated bench modules")
    args = parser.parse_args()

    folder = pathlib.Path(args.dir)
    names = [name for name in args.only.split(",") if name] or BENCHES
    started = time.time()

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {name: pool.submit(run_bench, name, folder, args.corner) for name in names}
        results = {name: job.result() for name, job in jobs.items()}

    figures = {}
    for name in names:
        clash = set(figures) & set(results[name])
        if clash:
            raise ValueError(f"{name} repeats the figures {sorted(clash)}")
        figures |= results[name]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["blocks_cpu_min"] = (children.ru_utime + children.ru_stime) / 60
    figures["blocks_wall_min"] = (time.time() - started) / 60
    figures["blocks_ngspice_points"] = spice.effort["points"]
    figures["blocks_ngspice_iterations"] = spice.effort["iterations"]
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
