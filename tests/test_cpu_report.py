import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cpu_report  # noqa: E402


def test_totals_add_each_kind_over_benches():
    runs = [{"blocks_cpu_min": 10.0, "blocks_ngspice_iterations": 3e5, "blocks_wall_min": 4.0},
            {"loop_cpu_min": 20.0, "loop_ngspice_iterations": 1e6, "loop_ngspice_points": 5e4}]
    summed = cpu_report.totals(runs)
    assert summed == {"cpu_min": 30.0, "ngspice_points": 5e4, "ngspice_iterations": 1.3e6}


def test_bench_figures_read_only_the_named_lines():
    text = "blocks_cpu_min = 12.5\nblocks_ngspice_iterations = 389129\nrange_low_ghz = 1.5\n"
    assert cpu_report.bench_figures(text) == {"blocks_cpu_min": 12.5, "blocks_ngspice_iterations": 389129.0}


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        cpu_report.bench_figures("loop_ngspice_iterations = many\n")


def test_verdict_over_and_within_the_count():
    assert "within" in cpu_report.verdict(4.10e6, 0)
    assert "over" in cpu_report.verdict(4.51e6, 0)
    assert "within" not in cpu_report.verdict(4.10e6, 0, budget=4.0e6)


def test_an_unfinished_bench_is_never_within():
    line = cpu_report.verdict(1e5, 1)
    assert "within" not in line and "not judged" in line
