from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ugateslice.checks import tracks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tracks"
FAULT = ROOT / "tests" / "faults" / "lef_off_track.patch"


def run(capsys, *paths: Path) -> tuple[int, str]:
    code = tracks.main([str(p) for p in paths])
    out = capsys.readouterr()
    return code, out.out + out.err


def test_cases_say_what_they_test():
    for case in CASES.glob("*.lef"):
        assert case.read_text().startswith("# "), case


def test_committed_lefs_pass():
    # the command line itself, as make and signoff call it
    done = subprocess.run([sys.executable, "-m", "ugateslice.checks.tracks", "lef"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lefs = len(list((ROOT / "lef").glob("*.lef")))
    assert done.stdout.splitlines()[-1].endswith(f"pins on track in {lefs} files")


@pytest.mark.parametrize("case", ["on_track.lef", "rail_power_metal1.lef"])
def test_case_passes(capsys, case):
    code, text = run(capsys, CASES / case)
    assert code == 0, text
    assert text.splitlines()[-1] == "tracks: 1 pins on track in 1 files"


@pytest.mark.parametrize("case, words", [
    ("off_track_5nm.lef", "is off track (centre x 0.245 um; tracks at 0.24 + k x 0.48 um)"),
    ("signal_metal1.lef", "on Metal1: signal pins must be on Metal2"),
    ("no_use_metal1.lef", "on Metal1: signal pins must be on Metal2"),
    ("wrong_width.lef", "is 0.22 um wide, not the Metal2 width 0.2 um"),
    ("outside_size.lef", "lies outside the macro's SIZE 0.96 BY 3.78"),
])
def test_case_fails(capsys, case, words):
    code, text = run(capsys, CASES / case)
    assert code == 1, text
    lines = text.splitlines()
    assert len(lines) == 2 and words in lines[0] and "case pin A:" in lines[0], text
    assert lines[-1] == "tracks: FAIL, 1 pins off track or off Metal2"


@pytest.mark.parametrize("case, words", [
    ("broken_rect_count.lef", "3 numbers where 4 belong"),
    ("broken_rect_text.lef", "not a number: 'x0.34'"),
    ("macro_no_end.lef", "MACRO not terminated"),
    ("pin_no_end.lef", "PIN not terminated"),
    ("macro_no_size.lef", "has no SIZE"),
    ("pin_no_port.lef", "has no PORT shapes"),
    ("no_macro.lef", "no MACRO"),
])
def test_garbled_case_cannot_pass(capsys, case, words):
    code, text = run(capsys, CASES / case)
    assert code == 2, text
    assert words in text and case in text and "pins on track" not in text


def test_missing_file_fails(capsys, tmp_path):
    code, text = run(capsys, tmp_path / "missing.lef")
    assert code == 2 and "missing.lef: no such file" in text


def test_empty_folder_fails(capsys, tmp_path):
    code, text = run(capsys, tmp_path)
    assert code == 2 and "holds no .lef file" in text


def test_empty_file_fails(capsys, tmp_path):
    (tmp_path / "empty.lef").write_text("")
    code, text = run(capsys, tmp_path / "empty.lef")
    assert code == 2 and "empty.lef: empty file" in text


def test_no_paths_fails(capsys):
    code, text = run(capsys)
    assert code == 2 and "usage" in text


def test_one_bad_file_fails_the_folder(capsys, tmp_path):
    shutil.copy(ROOT / "lef" / "ugs_nand2_1.lef", tmp_path)
    shutil.copy(CASES / "off_track_5nm.lef", tmp_path)
    code, text = run(capsys, tmp_path)
    assert code == 1 and "off_track_5nm.lef: case pin A" in text


def test_planted_fault_fails_off_track(capsys, tmp_path):
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    code, text = run(capsys, tmp_path / "lef")
    assert code == 0, text
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=tmp_path, check=True)
    code, text = run(capsys, tmp_path / "lef")
    assert code == 1, text
    lines = text.splitlines()
    assert len(lines) == 2 and "ugs_nand2_1.lef: ugs_nand2_1 pin A:" in lines[0] and "off track" in lines[0]
