#!/usr/bin/env python3
import re
import sys
from pathlib import Path

USAGE = "usage: verdict.py SIGNOFF_OUTPUT EXIT_STATUS"
ACCEPTED = ("PASS", "OPEN")
VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)(?: .*)?")


def judge(path: Path, exit_status: str) -> tuple[bool, str]:
    """(accepted, message) for signoff's saved output and its exit status."""
    if not path.is_file():
        return False, f"{path}: no such file"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line]
    if not lines:
        return False, f"{path}: empty, signoff printed no verdict"
    if not any(line.startswith("SIGNOFF") for line in lines):
        return False, f"{path}: no SIGNOFF line"
    last = lines[-1]
    match = VERDICT.fullmatch(last)
    if not match:
        return False, f"{path}: last line is no verdict: {last!r}"
    if not re.fullmatch(r"-?\d+", exit_status):
        return False, f"{path}: signoff's exit status is not a number: {exit_status!r}"
    if int(exit_status) != 0:
        return False, f"{path}: signoff exited with {exit_status} ({match.group(1)})"
    if match.group(1) not in ACCEPTED:
        return False, f"{path}: signoff said {match.group(1)}"
    return True, f"{path}: signoff said {match.group(1)}"


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    accepted, message = judge(Path(argv[0]), argv[1])
    print(("verdict: " if accepted else "verdict: FAIL: ") + message)
    return 0 if accepted else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
