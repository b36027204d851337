import json
import pathlib
import sys

CPU_FIGURES = ("blocks_cpu_min", "loop_cpu_min")


def main():
    reports = sorted(pathlib.Path(sys.argv[1]).glob("*/report.json"))
    if not reports:
        sys.exit(f"no report.json below {sys.argv[1]}")
    for report in reports:
        text = json.loads(report.read_text())
        found = [(key, value) for key, value in walk(text) if key.split(".")[-1] in CPU_FIGURES or key.endswith(CPU_FIGURES)]
        if not found:
            sys.exit(f"{report} holds no CPU figure")
        for key, value in found:
            print(f"{report.parent.name}: {key} = {value}")


def walk(node, path=""):
    if isinstance(node, dict):
        for key, value in node.items():
            yield from walk(value, f"{path}.{key}" if path else str(key))
    elif isinstance(node, list):
        for index, value in enumerate(node):
            yield from walk(value, f"{path}[{index}]")
    else:
        yield path, node


if __name__ == "__main__":
    main()
