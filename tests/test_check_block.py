import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "check_block.py"


def check(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True,
        text=True,
    )


def test_full_correct_set_passes():
    run = check(CASES / "block_sums_good.txt")
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("check_block: 32 of 32 vectors match")


@pytest.mark.parametrize(
    "case, message",
    [
        ("wrong_sum", "line 14: 1 + 2 + 1: wrong sum S = 1, expected 0"),
        ("wrong_carry", "line 23: 2 + 3 + 0: wrong carry CO = 0, expected 1"),
        ("garbled", "line 10: cannot read '1 0 1 2'"),
        ("unknown", "line 31: cannot read '3 3 0 x x', unknown value"),
        ("wide", "line 32: A = 4 does not fit in 2 bits"),
        ("missing", "missing 1 of 32 vectors: 2 + 0 + 1"),
        ("repeated", "line 21: 0 + 3 + 0 repeats line 7"),
        ("empty", "file is empty"),
    ],
)
def test_bad_result_file_fails(case, message):
    run = check(CASES / f"block_sums_{case}.txt")
    assert run.returncode == 1
    assert "check_block: FAIL" in run.stderr
    assert message in run.stderr


def test_missing_file_fails(tmp_path):
    run = check(tmp_path / "results.txt")
    assert run.returncode == 1
    assert "no such file" in run.stderr


def test_static_path_passes():
    run = check("--no-carry-in", CASES / "block_static_good.txt")
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("check_block: 32 of 32 vectors match the 2-bit A + B model")


def test_static_path_adding_carry_in_fails():
    run = check("--no-carry-in", CASES / "block_static_carry_in.txt")
    assert run.returncode == 1
    assert "line 2: 0 + 0 + 1: wrong sum T = 1, expected 0" in run.stderr


def test_static_results_fail_as_adder_results():
    run = check(CASES / "block_static_good.txt")
    assert run.returncode == 1
    assert "wrong sum" in run.stderr
