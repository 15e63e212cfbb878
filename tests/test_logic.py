import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import logic  # noqa: E402

NAMES = ("checks", "failures")
OUTPUT = """dies: steps 0.146 to 0.369 % of the centre
FAIL restart at clock 3 at 140.0 us
logic.checks = 65523
logic.failures = 4
"""


def case(top):
    return logic.Testbench(top, (f"tests/cases/{top}.sv",), NAMES, "checks")


# COUNTS

def test_counts_known_answer():
    assert logic.parse_counts(OUTPUT, NAMES, "bench") == {"checks": 65523, "failures": 4}


def test_counts_in_either_order():
    lines = OUTPUT.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]])
    assert logic.parse_counts(swapped, NAMES, "bench") == logic.parse_counts(OUTPUT, NAMES, "bench")
    assert logic.parse_counts(swapped, tuple(reversed(NAMES)), "bench") == {"checks": 65523, "failures": 4}


def test_counts_keep_their_names():
    counts = logic.parse_counts("logic.failures = 1\nlogic.checks = 9\n", NAMES, "bench")
    assert counts["failures"] == 1
    assert counts["checks"] == 9


@pytest.mark.parametrize("drop", ["logic.checks", "logic.failures"])
def test_missing_count_fails(drop):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(drop))
    with pytest.raises(MeasureError, match=f"no count of {drop.removeprefix('logic.')}"):
        logic.parse_counts(text, NAMES, "bench")


def test_empty_output_fails():
    with pytest.raises(MeasureError, match="no count of checks, failures"):
        logic.parse_counts("", NAMES, "bench")


@pytest.mark.parametrize("line", [
    "logic.failures = 3x",
    "logic.failures = -1",
    "logic.failures = 2.0",
    "logic.failures =",
    "logic.failures 0",
    "logic.failures = 0 of 9",
])
def test_garbled_count_fails(line):
    text = OUTPUT.replace("logic.failures = 4", line)
    with pytest.raises(MeasureError, match="is not a count"):
        logic.parse_counts(text, NAMES, "bench")


def test_count_printed_twice_fails():
    with pytest.raises(MeasureError, match="failures is printed twice"):
        logic.parse_counts(OUTPUT + "logic.failures = 0\n", NAMES, "bench")


def test_unknown_count_fails():
    with pytest.raises(MeasureError, match="unknown count passes"):
        logic.parse_counts(OUTPUT + "logic.passes = 3\n", NAMES, "bench")


@pytest.mark.parametrize("checks, fails", [(0, True), (1, False), (65523, False)])
def test_no_check_fails(checks, fails):
    counts = {"checks": checks, "failures": 0}
    if fails:
        with pytest.raises(MeasureError, match="checked nothing"):
            logic.check_ran(counts, "checks", "bench")
    else:
        logic.check_ran(counts, "checks", "bench")


# RUNS

def test_testbench_counts(tmp_path):
    assert logic.run_testbench(ROOT, tmp_path, case("logic_counts")) == {"checks": 7, "failures": 2}


def test_testbench_without_counts_fails(tmp_path):
    with pytest.raises(MeasureError, match="no count of checks, failures"):
        logic.run_testbench(ROOT, tmp_path, case("logic_no_counts"))


def test_testbench_error_exit_fails(tmp_path):
    with pytest.raises(MeasureError, match="exited with 1"):
        logic.run_testbench(ROOT, tmp_path, case("logic_fatal"))


def test_compile_error_fails(tmp_path):
    with pytest.raises(MeasureError, match="compile exited with"):
        logic.run_testbench(ROOT, tmp_path, case("logic_syntax_error"))


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        logic.run_testbench(ROOT, tmp_path, case("logic_absent"))


def test_hung_testbench_times_out(tmp_path):
    with pytest.raises(MeasureError, match="timed out after 2 s"):
        logic.run_testbench(ROOT, tmp_path, case("logic_hang"), timeout=2)


def test_bench_files_exist():
    for testbench in logic.TESTBENCHES:
        for name in (logic.DESIGN, *testbench.files):
            assert (ROOT / name).is_file(), name
        assert testbench.ran in testbench.counts


def test_bench_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        logic.main()
