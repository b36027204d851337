import os
import pathlib
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in ("integral_path", "feedback_counter", "register_block",
                                                     "lynlock_logic")]


def corners_folder():
    committed = ROOT / "tests" / "cases" / "corners"
    if all((committed / f"{corner}.json").exists() for corner in ("tt", "ss_hot", "ff_cold")):
        return committed
    return ROOT / "tests" / "cases" / "provisional_corners"


def run_cases(folder, cases, extra_env):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="lynlock_logic", build_dir=folder / "sim_build", always=True,
                 build_args=["-g2012"], log_file=folder / "build.log")
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner.test(hdl_toplevel="lynlock_logic", test_module="logic_cases", test_dir=ROOT / "benches",
                build_dir=folder / "sim_build", testcase=list(cases), results_xml=str(results),
                extra_env={"LYNLOCK_CORNERS": str(corners_folder()), **extra_env}, log_file=folder / "sim.log")
    return verdicts(results, cases)


def verdicts(results, cases):
    """Pass or fail of every expected case; a case missing from the results fails."""
    passed = {}
    if pathlib.Path(results).exists():
        for testcase in ElementTree.parse(results).getroot().iter("testcase"):
            failed = testcase.find("failure") is not None or testcase.find("error") is not None \
                or testcase.find("skipped") is not None
            passed[testcase.get("name")] = not failed
    return {case: passed.get(case, False) for case in cases}
