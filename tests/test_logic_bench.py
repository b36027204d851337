import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cocotb_run  # noqa: E402
import cold_start  # noqa: E402
import logic_bench  # noqa: E402
import logic_cases  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="alpha" classname="logic_cases"/>
<testcase name="beta" classname="logic_cases"><failure message="no lock"/></testcase>
<testcase name="gamma" classname="logic_cases"><skipped/></testcase>
</testsuite></testsuites>
"""


def test_verdicts_pass_fail_skip_and_missing(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    verdicts = cocotb_run.verdicts(path, ["alpha", "beta", "gamma", "delta"])
    assert verdicts == {"alpha": True, "beta": False, "gamma": False, "delta": False}


def test_verdicts_without_results_fail(tmp_path):
    assert cocotb_run.verdicts(tmp_path / "missing.xml", ["alpha"]) == {"alpha": False}


def test_verdicts_garbled_results_raise(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(Exception):
        cocotb_run.verdicts(path, ["alpha"])


def test_reset_log_parsed():
    text = "FAIL something\nreset_unknowns = 3\n17 passed, 2 failed\n"
    assert logic_bench.parse_reset_log(text) == (3, 2)


@pytest.mark.parametrize("text", ["", "reset_unknowns = 0\n", "12 passed, 0 failed\n", "reset_unknowns = x\n1 passed, 0 failed\n"])
def test_reset_log_incomplete(text):
    assert logic_bench.parse_reset_log(text) is None


def test_scaled_band_table_and_edges():
    data = {"band_hz": [[9e9, 6e9], [3e9, 2e9]], "f_ref_hz": 250e6}
    copy = logic_cases.scaled(data, 0.5)
    assert copy["band_hz"] == [[4.5e9, 3e9], [1.5e9, 1e9]]
    assert data["band_hz"][0][0] == 9e9
    assert logic_cases.range_edges(copy) == (1e9, 4.5e9)
    assert logic_cases.range_edges({"band_hz": [[1e9, 2e9], [5e9, 0.5e9]]}) == (0.5e9, 5e9)


def test_case_lists():
    assert len(logic_cases.CASES) == len(set(logic_cases.CASES))
    for corner in ("tt", "ss_hot", "ff_cold"):
        for n in range(14, 19):
            assert f"cold_start_{corner}_n{n}" in logic_cases.CASES
    assert logic_cases.GIVEN_CASES == [f"cold_start_given_n{n}" for n in range(14, 19)]
    assert not set(logic_cases.GIVEN_CASES) & set(logic_cases.CASES)


def test_cold_start_worst_time_either_order():
    verdicts = {"cold_start_given_n14": True, "cold_start_given_n15": False}
    for times in ({14: 2.5, 15: 5.1}, {15: 5.1, 14: 2.5}):
        result = cold_start.summary(times, verdicts)
        assert result["lock_time_us"] == 5.1
        assert result["no_lock"] == []
        assert result["failed_cases"] == ["cold_start_given_n15"]
    assert cold_start.summary({14: 5.1, 15: 2.5}, verdicts)["lock_time_us"] == 5.1


def test_cold_start_without_lock_or_record():
    verdicts = {"cold_start_given_n14": True, "cold_start_given_n15": False, "cold_start_given_n16": False}
    result = cold_start.summary({14: 2.5, 15: None}, verdicts)
    assert result["lock_time_us"] is None
    assert result["no_lock"] == [15, 16]
    assert result["lock_times_us"] == {14: 2.5, 15: None, 16: None}
    assert cold_start.summary({}, {})["lock_time_us"] is None


def test_cold_start_record_read_and_garbled():
    text = '{"case": "cold_start_given_n14", "n": 14, "lock_time_us": 2.5, "band": 3}\n' \
           '{"case": "cold_start_given_n15", "n": 15, "lock_time_us": null, "band": 0}\n'
    assert cold_start.read_record(text) == {14: 2.5, 15: None}
    with pytest.raises(Exception):
        cold_start.read_record('{"case": "cold_start_given_n14", "n": 14\n')
    with pytest.raises(KeyError):
        cold_start.read_record('{"case": "cold_start_given_n14", "n": 14}\n')
