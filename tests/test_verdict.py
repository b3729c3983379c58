from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / ".ci" / "verdict.py"
CASES = ROOT / "tests" / "cases" / "verdict"


def verdict(*args: str) -> tuple[int, str]:
    done = subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("case", ["pass.out", "open.out", "open_then_blank_line.out"])
def test_pass_and_open_are_accepted(case):
    code, out = verdict(str(CASES / case), "0")
    assert code == 0, out
    assert "FAIL" not in out


@pytest.mark.parametrize("case, says", [
    ("partial.out", "signoff said PARTIAL"),
    ("fail.out", "signoff said FAIL"),
    ("fail_then_blank_lines.out", "signoff said FAIL"),
    ("error.out", "signoff said ERROR"),
    ("pass_garbled.out", "last line is no verdict"),
    ("open_then_traceback.out", "last line is no verdict"),
])
def test_other_verdicts_and_garbled_last_lines_fail(case, says):
    code, out = verdict(str(CASES / case), "0")
    assert code == 1
    assert says in out and case in out


@pytest.mark.parametrize("status", ["1", "2", "-15"])
def test_nonzero_exit_fails_even_when_the_last_line_reads_open(status):
    code, out = verdict(str(CASES / "open.out"), status)
    assert code == 1
    assert f"exited with {status}" in out


def test_garbled_exit_status_fails():
    code, out = verdict(str(CASES / "open.out"), "")
    assert code == 1 and "not a number" in out


@pytest.mark.parametrize("case, says", [
    ("empty.out", "empty"),
    ("blank_lines_only.out", "empty"),
    ("no_signoff_line.out", "no SIGNOFF line"),
    ("missing.out", "no such file"),
])
def test_missing_empty_or_verdictless_output_fails_naming_the_file(case, says):
    code, out = verdict(str(CASES / case), "0")
    assert code == 1
    assert says in out and case in out


def test_no_file_given_fails():
    code, out = verdict()
    assert code == 2 and "usage" in out
