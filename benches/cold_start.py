import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cocotb_run  # noqa: E402
import logic_cases  # noqa: E402


def read_record(text):
    """Lock time of every N in a cold-start record, None for an N that never locked."""
    times = {}
    for line in text.splitlines():
        entry = json.loads(line)
        times[int(entry["n"])] = entry["lock_time_us"]
    return times


def summary(times, verdicts):
    """Worst lock time over N, the N that never locked, and the failed cases.

    A late lock keeps its figure, so the worst time shows it. The worst time is None when
    any N never locked or left no record, because no figure bounds it then.
    """
    expected = [int(case.rsplit("_n", 1)[1]) for case in verdicts]
    no_lock = sorted(n for n in expected if times.get(n) is None)
    locked = [times[n] for n in expected if times.get(n) is not None]
    worst = None if no_lock or not locked else max(locked)
    failed = [case for case, passed in verdicts.items() if not passed]
    return {"lock_time_us": worst, "lock_times_us": {n: times.get(n) for n in expected},
            "no_lock": no_lock, "failed_cases": failed}


def cold_start(params_json_path, folder):
    """Cold start of the logic around the model for N = 14 to 18 at one corner's parameters.

    Each N runs for up to REPORT_LIMIT_CYCLES, three times the 4 us limit, so a late lock still
    gives its time, while its case fails above 4 us.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "cold_start.jsonl"
    if record.exists():
        record.unlink()
    verdicts = cocotb_run.run_cases(folder / "cold_start", logic_cases.GIVEN_CASES,
                                    {"LYNLOCK_PARAMS": str(pathlib.Path(params_json_path).resolve()),
                                     "LYNLOCK_RECORD": str(record)})
    times = read_record(record.read_text()) if record.exists() else {}
    return summary(times, verdicts)


if __name__ == "__main__":
    print(json.dumps(cold_start(sys.argv[1], sys.argv[2]), indent=1))
