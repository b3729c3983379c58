from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MESSAGE = "error: make needs python3.11 on PATH to build build/venv (README section 3)"
TOOLS = ["make", "sh", "bash", "rm", "mkdir", "touch", "find", "mv", "cat"]


def _repo(tmp_path: Path) -> Path:
    repo = tmp_path / "repo"
    repo.mkdir()
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, repo / name)
    shutil.copytree(ROOT / "ugateslice", repo / "ugateslice", ignore=shutil.ignore_patterns("__pycache__"))
    return repo


def _bin(tmp_path: Path, extra: dict[str, str] | None = None) -> Path:
    """A PATH of the few tools make needs, with no python at all unless EXTRA adds a script."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        os.symlink(shutil.which(tool), folder / tool)
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
        (folder / name).chmod(0o755)
    return folder


def _make(repo: Path, folder: Path) -> subprocess.CompletedProcess:
    env = {"PATH": str(folder), "HOME": str(repo), "PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    return subprocess.run(["make", "-C", str(repo), "build/leaf.mk"], env=env, capture_output=True, text=True,
                          timeout=60)


def test_no_python311_stops_with_one_line(tmp_path):
    repo, folder = _repo(tmp_path), _bin(tmp_path)

    # a half-made environment from an earlier stopped run
    (repo / "build/venv/bin").mkdir(parents=True)
    (repo / "build/venv/bin/python3.11").write_text("#!/bin/sh\nexit 0\n")
    (repo / "build/venv/bin/python3.11").chmod(0o755)

    for _ in range(2):
        run = _make(repo, folder)
        assert run.returncode != 0
        ours = [ln for ln in (run.stdout + run.stderr).splitlines() if "python3.11" in ln]
        assert ours == [MESSAGE]
        assert not (repo / "build/venv").exists()
        assert not (repo / "build/leaf.mk").exists()


def test_failed_environment_is_removed(tmp_path):
    # a python3.11 whose venv step writes half an environment and fails
    broken = "#!/bin/sh\nmkdir -p \"$4/bin\"\ntouch \"$4/bin/python3\"\nexit 1\n"
    repo, folder = _repo(tmp_path), _bin(tmp_path, {"python3.11": broken})
    run = _make(repo, folder)
    assert run.returncode != 0
    assert not (repo / "build/venv").exists()
    assert not (repo / "build/leaf.mk").exists()


def test_readme_section_names_the_environment():
    text = (ROOT / "README.md").read_text()
    section = re.search(r"^## 3\. .*?(?=^## 4\. )", text, re.S | re.M)
    assert section, "README has no section 3"
    assert "build/venv" in section.group(0) and "python3.11" in section.group(0)
