import pathlib
import re
import sys

FIGURES = tuple(f"{bench}_{what}" for bench in ("blocks", "loop", "logic")
                for what in ("cpu_min", "wall_min", "ngspice_points", "ngspice_iterations"))


def main():
    logs = sorted(pathlib.Path(sys.argv[1]).glob("*/spec/*/*/command.log"))
    found = 0
    totals = {"cpu_min": 0.0, "ngspice_points": 0.0, "ngspice_iterations": 0.0}
    for log in logs:
        text = log.read_text(errors="replace")
        values = {name: float(value) for name, value in re.findall(rf"(?m)^({'|'.join(FIGURES)}) = (\S+)$", text)}
        bench, point = log.parent.parent.name, log.parent.name
        if values:
            found += 1
            print(f"{bench} {point}: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
            for name, value in values.items():
                for what in totals:
                    if name.endswith("_" + what):
                        totals[what] += value
        else:
            print(f"{bench} {point}: no CPU figure, the bench did not finish")
    if not found:
        sys.exit(f"no bench log with a CPU figure below {sys.argv[1]}")
    print("total over the benches that finished: " + ", ".join(f"{name} {value:.4g}" for name, value in totals.items()))


if __name__ == "__main__":
    main()
