import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "rtl" / "tb" / "run_logic.py"

spec = importlib.util.spec_from_file_location("run_logic", RUNNER)
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)

NAMES = ("failures", "cases")


def test_well_formed_summary_is_read():
    text = "FAIL: search 3, rst glitched at 100.0 ns\nfailures = 2\ncases = 88\n$finish called\n"
    assert run_logic.parse_summary(text, NAMES) == {"failures": 2, "cases": 88}
    assert run_logic.failure_lines(text) == ["FAIL: search 3, rst glitched at 100.0 ns"]


def test_missing_line_fails():
    with pytest.raises(run_logic.BenchError, match="missing"):
        run_logic.parse_summary("failures = 0\n", NAMES)


def test_duplicated_line_fails():
    with pytest.raises(run_logic.BenchError, match="twice"):
        run_logic.parse_summary("failures = 0\ncases = 40\nfailures = 0\n", NAMES)


@pytest.mark.parametrize("line", ["failures = 1x", "failures = -1", "failures = ", "failures=0", "failures = 0.5"])
def test_garbled_number_fails(line):
    with pytest.raises(run_logic.BenchError, match="not understood"):
        run_logic.parse_summary(f"{line}\ncases = 40\n", NAMES)


def test_bench_at_its_time_limit_fails():
    with pytest.raises(run_logic.BenchError, match="did not finish"):
        run_logic.check_finished("FAIL: time limit of 5000000 ns reached\n")


def test_runner_on_the_rtl(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(RUNNER)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    summary = [line for line in result.stdout.splitlines() if not line.startswith("FAIL:")]
    assert len(summary) == 3, result.stdout
    values = run_logic.parse_summary(result.stdout, ("failures", "cases", "unknown_outputs"))
    assert values["failures"] == 0, result.stdout
    assert values["cases"] >= 32
    assert values["unknown_outputs"] == 0
