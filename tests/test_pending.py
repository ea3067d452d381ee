# ----------------------------------------------------------------------------
# test_pending.py : rows of the open-items list
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def rows(text):
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        found.append((number, key, reason.strip()))
    return found


def problems(text):
    found = []
    for number, key, reason in rows(text):
        if not reason:
            found.append(f"line {number}: {key} gives no reason")
        if key.startswith("misses:") and ("*" in key or key == "misses:"):
            found.append(f"line {number}: {key} names no failing case")
    return found


def test_pending_rows_are_specific():
    assert problems(PENDING.read_text()) == []


@pytest.mark.parametrize("text, problem", [
    ("misses:*   a failing own test case\n", "names no failing case"),
    ("misses:    a failing own test case\n", "names no failing case"),
    ("v0.3:rows_64\n", "gives no reason"),
])
def test_vague_rows_are_found(text, problem):
    assert any(problem in line for line in problems(text))


def test_a_named_miss_stands():
    assert problems("misses:test_cells.py::test_case   fails because of a stated reason\n") == []
