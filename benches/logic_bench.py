import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cocotb_run  # noqa: E402
import logic_cases  # noqa: E402

RESET_SOURCES = cocotb_run.SOURCES + [ROOT / "tests" / "rtl" / "tb_lynlock_logic_reset.sv"]


def reset_test(folder):
    """Builds and runs the Icarus reset test; returns (unknowns, failed checks) or None if it did not finish."""
    vvp = folder / "tb_lynlock_logic_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_lynlock_logic_reset", "-o", str(vvp),
                            *map(str, RESET_SOURCES)], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        return None
    run = subprocess.run(["vvp", "-N", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    return parse_reset_log(run.stdout)


def parse_reset_log(text):
    unknowns = re.search(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    if not unknowns or not summary:
        return None
    return int(unknowns.group(1)), int(summary.group(2))


def band_table(record):
    """The band each cold start kept beside the model's band for the same channel, and every channel without both."""
    rows = [json.loads(line) for line in record.read_text().splitlines()] if record.exists() else []
    found = {(row["corner"], row["n"]): row for row in rows
             if row["case"].startswith("cold_start_") and "model_band" in row}
    lines, missing = [], []
    for corner in logic_cases.BAND_CORNERS:
        for n in range(14, 19):
            row = found.get((corner, n))
            if row is None:
                missing.append(f"band_{corner}_n{n} (no cold start record)")
                continue
            same = "same" if row["band"] == row["model_band"] else "differs"
            lines.append(f"band {corner} n{n}: logic {row['band']}, model {row['model_band']} ({same})")
    return lines, missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "/tmp/lynlock-runs/logic/bench"))
    folder = pathlib.Path(parser.parse_args().dir)
    folder.mkdir(parents=True, exist_ok=True)

    failed = []
    reset = reset_test(folder)
    if reset is None:
        failed.append("reset_test (did not finish, see reset.log)")
    elif reset[1] != 0:
        failed.append(f"reset_test ({reset[1]} checks failed)")

    record = folder / "record.jsonl"
    if record.exists():
        record.unlink()
    verdicts = cocotb_run.run_cases(folder / "cocotb", logic_cases.CASES, {"LYNLOCK_RECORD": str(record)})
    failed += [case for case, passed in verdicts.items() if not passed]

    bands, missing = band_table(record)
    failed += missing
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (usage.ru_utime + usage.ru_stime) / 60
    print(f"plant parameters from {cocotb_run.corners_folder().relative_to(ROOT)}")
    print(f"cases = {len(verdicts)}")
    print(f"failures = {len(failed)}")
    if reset is not None:
        print(f"reset_unknowns = {reset[0]}")
    for line in bands:
        print(line)
    for case in failed:
        print(f"failed: {case}")
    print(f"logic_cpu_min = {cpu_min:.2f}")
    return 1 if reset is None else 0


if __name__ == "__main__":
    sys.exit(main())
