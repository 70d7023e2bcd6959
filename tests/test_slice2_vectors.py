import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "slice2_vectors.py"
sys.path.insert(0, str(ROOT / "model"))

import slice2_vectors  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_committed_file_is_the_generators():
    assert (CASES / "slice2_vectors.txt").read_text() == slice2_vectors.text()


def test_committed_file_agrees_with_the_model():
    result = run("--check", CASES / "slice2_vectors.txt")
    assert result.returncode == 0, result.stderr


def test_pairs_counting_then_shuffled():
    pairs = slice2_vectors.pairs()
    assert len(pairs) == 64
    assert pairs[:32] == sorted(pairs[:32])
    assert sorted(pairs[32:]) == pairs[:32]
    assert pairs[32:] != pairs[:32]


def test_same_seed_same_order():
    assert slice2_vectors.pairs(1) == slice2_vectors.pairs(1)
    assert slice2_vectors.pairs(1) != slice2_vectors.pairs(2)


@pytest.mark.parametrize(
    "case, message",
    [
        ("wrong_sum", "line 4: 0 + 1 + 0 gives S = 1, CO = 0, not 2, 0"),
        ("wrong_carry", "line 4: 3 + 3 + 1 gives S = 3, CO = 1, not 3, 0"),
        ("garbled", "line 4: cannot read '1 2 0 3'"),
        ("wide", "line 3: a = 4 does not fit in 2 bits"),
        ("empty", "no operand pair"),
    ],
)
def test_bad_vectors_file_fails(case, message):
    result = run("--check", CASES / f"slice2_vectors_{case}.txt")
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_vectors_file_fails(tmp_path):
    result = run("--check", tmp_path / "none.txt")
    assert result.returncode == 1
    assert "no such file" in result.stderr
