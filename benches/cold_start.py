import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cocotb_run  # noqa: E402
import logic_cases  # noqa: E402


def cold_start(params_json_path, folder):
    """Cold start of the logic around the model for N = 14 to 18 at one corner's parameters.

    lock_time_us is the worst lock time, or None when any N fails to lock within 4 us;
    the failed N are listed in failed_cases.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "cold_start.jsonl"
    if record.exists():
        record.unlink()
    verdicts = cocotb_run.run_cases(folder / "cold_start", logic_cases.GIVEN_CASES,
                                    {"LYNLOCK_PARAMS": str(pathlib.Path(params_json_path).resolve()),
                                     "LYNLOCK_RECORD": str(record)})
    times = {}
    if record.exists():
        for line in record.read_text().splitlines():
            entry = json.loads(line)
            times[entry["n"]] = entry["lock_time_us"]
    failed = [case for case, passed in verdicts.items() if not passed]
    worst = None if failed or len(times) != len(verdicts) else max(times.values())
    return {"lock_time_us": worst, "lock_times_us": times, "failed_cases": failed}


if __name__ == "__main__":
    print(json.dumps(cold_start(sys.argv[1], sys.argv[2]), indent=1))
