import pathlib
import re
import sys

FIGURES = tuple(f"{bench}_{what}" for bench in ("blocks", "loop", "logic")
                for what in ("cpu_min", "wall_min", "ngspice_points", "ngspice_iterations"))
TOTALS = ("cpu_min", "ngspice_points", "ngspice_iterations")
# CPU minutes move twofold between hosts, so the budget is ngspice's own count
ITERATION_BUDGET = 4.5e6


def bench_figures(text):
    return {name: float(value) for name, value in re.findall(rf"(?m)^({'|'.join(FIGURES)}) = (\S+)$", text)}


def totals(runs):
    """Sums of the CPU minutes, time points and Newton iterations over the benches' figures."""
    summed = dict.fromkeys(TOTALS, 0.0)
    for values in runs:
        for name, value in values.items():
            for what in TOTALS:
                if name.endswith("_" + what):
                    summed[what] += value
    return summed


def verdict(iterations, unfinished, budget=ITERATION_BUDGET):
    """The budget line: a bench that did not finish leaves the count unknown, never within."""
    if unfinished:
        return f"ngspice Newton iterations: {iterations:.4g} counted, {unfinished} bench runs unfinished, so the " \
               f"budget of {budget:.3g} is not judged"
    state = "within" if iterations <= budget else "over"
    return f"ngspice Newton iterations: {iterations:.4g}, {state} the budget of {budget:.3g}"


def main():
    logs = sorted(pathlib.Path(sys.argv[1]).glob("*/spec/*/*/command.log"))
    runs, unfinished = [], 0
    for log in logs:
        values = bench_figures(log.read_text(errors="replace"))
        bench, point = log.parent.parent.name, log.parent.name
        if values:
            runs.append(values)
            print(f"{bench} {point}: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
        else:
            unfinished += 1
            print(f"{bench} {point}: no CPU figure, the bench did not finish")
    if not runs:
        sys.exit(f"no bench log with a CPU figure below {sys.argv[1]}")
    summed = totals(runs)
    print("total over the benches that finished: " + ", ".join(f"{name} {value:.4g}" for name, value in summed.items()))
    print(verdict(summed["ngspice_iterations"], unfinished))


if __name__ == "__main__":
    main()
