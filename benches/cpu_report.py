import pathlib
import re
import sys

FIGURES = ("blocks_cpu_min", "blocks_wall_min", "loop_cpu_min", "loop_wall_min")


def main():
    logs = sorted(pathlib.Path(sys.argv[1]).glob("*/spec/*/*/command.log"))
    found = 0
    for log in logs:
        text = log.read_text(errors="replace")
        values = {name: float(value) for name, value in re.findall(rf"(?m)^({'|'.join(FIGURES)}) = (\S+)$", text)}
        bench, point = log.parent.parent.name, log.parent.name
        if values:
            found += 1
            print(f"{bench} {point}: " + ", ".join(f"{name} {value:.1f}" for name, value in values.items()))
        else:
            print(f"{bench} {point}: no CPU figure, the bench did not finish")
    if not found:
        sys.exit(f"no bench log with a CPU figure below {sys.argv[1]}")


if __name__ == "__main__":
    main()
