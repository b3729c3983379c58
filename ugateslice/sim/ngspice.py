from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ugateslice.limits.toml"
# UGATESLICE_RUNS moves every run folder, so that the tests can run beside the characteriser
RUNS = Path(os.environ.get("UGATESLICE_RUNS") or ROOT / "build" / "runs")
MOS_LIB = "cornerMOSlv.lib"
GUARD_S = 900          # only kills a hung ngspice; a killed run is a failure

TEMP_LINE = re.compile(r"^\s*\.temp\b", re.I)
INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
ERROR_WORD = re.compile(r"\berror\b|\bfailed\b", re.I)
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\S+)|^\s*meas\s+\S+\s+(\S+)\s.*failed!", re.I)


class RunError(RuntimeError):
    """A run that cannot count: the message names the deck, log or file."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Deck:
    title: str
    body: str                                    # netlist and .control block, without models or .temp
    measures: list[str] = field(default_factory=list)
    optional: list[str] = field(default_factory=list)    # measures that may be absent
    analyses: int | None = None                  # analyses the deck runs, where it knows


@dataclass
class Result:
    values: dict[str, float | None]              # None: an optional measure that is absent
    analyses: int
    transients: int
    cpu_s: float
    folder: Path


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    if not path.is_file():
        raise RunError(f"corner file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
        return {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
                for c in data["corner"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as exc:
        raise RunError(f"cannot read the corners of {path}: {exc}") from exc


def models_header(corner: Corner) -> str:
    """The kit's .lib line for the corner's process, after checking that the section exists."""
    path = kit.kit_file(f"{kit.MODELS_DIR}/{MOS_LIB}")
    section = f"mos_{corner.process}"
    if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", path.read_text(), re.I | re.M):
        raise RunError(f"corner {corner.name}: no models for process '{corner.process}' "
                       f"(no section {section} in {path})")
    return f".lib {path} {section}\n.option seed=1\n.param vdd={corner.vdd:g}\n"


def strip_temp(text: str) -> str:
    return "".join(line for line in text.splitlines(keepends=True) if not TEMP_LINE.match(line))


def _absolute_includes(text: str, base: Path) -> str:
    out = []
    for line in text.splitlines(keepends=True):
        m = INCLUDE_LINE.match(line)
        if m:
            target = m.group(2).strip("\"'")
            path = Path(target)
            if not path.is_absolute() and (base / path).exists():
                line = f".{m.group(1)} {(base / path).resolve()}{m.group(3)}\n"
        out.append(line)
    return "".join(out)


def assemble(deck: Deck, temp: float, header: str, base: Path = ROOT) -> str:
    """Title, the header with its .temp removed, exactly one .temp, then the deck's body."""
    if any(TEMP_LINE.match(x) for x in deck.body.splitlines()):
        raise RunError(f"deck '{deck.title}' sets its own .temp; the runner sets the temperature")
    lines = [f"* {deck.title}", _absolute_includes(strip_temp(header), base).rstrip("\n"),
             f".temp {temp:g}", _absolute_includes(deck.body, base).rstrip("\n"), ""]
    return "\n".join(lines)


def _search_path() -> list[Path]:
    return [kit.pdk_root() / kit.MODELS_DIR]


def count_temp(text: str, base: Path, seen: set[Path] | None = None) -> int:
    """.temp lines in a deck and every file it reaches through .include and .lib."""
    seen = set() if seen is None else seen
    count = 0
    for line in text.splitlines():
        if TEMP_LINE.match(line):
            count += 1
            continue
        m = INCLUDE_LINE.match(line)
        if not m:
            continue
        if m.group(1).lower() == "lib" and not m.group(3).strip():
            continue                     # `.lib NAME` alone opens a section in a library file
        target = Path(m.group(2).strip("\"'"))
        candidates = [target] if target.is_absolute() else [base / target] + [p / target for p in _search_path()]
        found = next((p for p in candidates if p.is_file()), None)
        if found is None:
            raise RunError(f"included file not found: {target} (from {base})")
        found = found.resolve()
        if found in seen:
            continue
        seen.add(found)
        count += count_temp(found.read_text(errors="replace"), found.parent, seen)
    return count


def spiceinit(folder: Path) -> None:
    shutil.copyfile(kit.kit_file(kit.SPICEINIT), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as f:
        f.write("\nset num_threads=1\n")


def check_log(log: str, deck: Deck, temp: float, where: Path) -> dict[str, float | None]:
    """Measures of a finished run; raises on an error line, another TEMP or a missing measure."""
    optional = set(deck.optional)
    temps = [m.group(1) for m in ANALYSIS_TEMP.finditer(log)]
    if not temps:
        raise RunError(f"{where}: no 'Doing analysis at TEMP' line: the temperature is unproven")
    for t in temps:
        try:
            value = float(t)
        except ValueError:
            raise RunError(f"{where}: unreadable TEMP '{t}'") from None
        if not math.isclose(value, temp, abs_tol=1e-6):
            raise RunError(f"{where}: an analysis ran at TEMP = {value:g}, not the requested {temp:g}")
    if deck.analyses is not None and len(temps) != deck.analyses:
        raise RunError(f"{where}: {len(temps)} analyses reported TEMP, the deck runs {deck.analyses}")

    for line in log.splitlines():
        if not ERROR_WORD.search(line):
            continue
        m = MEASURE_ERROR.match(line)
        name = (m.group(1) or m.group(2)) if m else None
        if name is not None and name.lower() in {o.lower() for o in optional}:
            continue
        raise RunError(f"{where}: {line.strip()}")

    values: dict[str, float | None] = {}
    wanted = {n.lower(): n for n in list(deck.measures) + list(deck.optional)}
    for line in log.splitlines():
        m = MEASURE_LINE.match(line)
        if not m or m.group(1).lower() not in wanted:
            continue
        name = wanted[m.group(1).lower()]
        try:
            value = float(m.group(2))
        except ValueError:
            raise RunError(f"{where}: measure {name} has no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise RunError(f"{where}: measure {name} is not finite: {line.strip()}")
        if name in values and values[name] != value:
            raise RunError(f"{where}: measure {name} printed twice with different values")
        values[name] = value
    missing = [n for n in deck.measures if n not in values]
    if missing:
        raise RunError(f"{where}: measure missing: {', '.join(missing[:5])}"
                       + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    for name in deck.optional:
        values.setdefault(name, None)
    return values


def run(deck: Deck, temp: float, name: str, header: str, base: Path = ROOT,
        runs: Path = RUNS, guard_s: float = GUARD_S) -> Result:
    folder = runs / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = assemble(deck, temp, header, base)
    (folder / "deck.sp").write_text(text)
    n_temp = count_temp(text, folder)
    if n_temp == 0:
        raise RunError(f"{folder / 'deck.sp'}: no .temp in the deck or its includes; ngspice would "
                       "run silently at its default temperature")
    if n_temp > 1:
        raise RunError(f"{folder / 'deck.sp'}: {n_temp} .temp lines over the deck and its includes; "
                       "ngspice would take the last one silently")
    spiceinit(folder)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log_file:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                stdout=log_file, stderr=subprocess.STDOUT, start_new_session=True)
        killed = threading.Event()

        def guard() -> None:
            killed.set()
            os.killpg(proc.pid, signal.SIGKILL)

        timer = threading.Timer(guard_s, guard)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text(errors="replace")
    if killed.is_set():
        raise RunError(f"{folder / 'run.log'}: ngspice hung and was killed after {guard_s:g} s")
    if proc.returncode != 0:
        raise RunError(f"{folder / 'run.log'}: ngspice exited with {proc.returncode}")
    values = check_log(log, deck, temp, folder / "run.log")
    analyses = len(ANALYSIS_TEMP.findall(log))
    transients = len(re.findall(r"^\s*\.?tran\b", text, re.I | re.M))
    return Result(values, analyses, transients, usage.ru_utime + usage.ru_stime, folder)


def signoff_header() -> str | None:
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        return None
    header = Path(path)
    if not header.is_file():
        raise RunError(f"SIGNOFF_HEADER names no file: {path}")
    return header.read_text()


def read_deck(path: Path, measures: list[str], optional: list[str], include: Path | None = None) -> Deck:
    """A deck file as the runner takes it, with a netlist .include after its title where given."""
    if not path.is_file():
        raise RunError(f"deck missing: {path}")
    lines = path.read_text().splitlines()
    body = lines[1:]
    if include is not None:
        if not include.is_file():
            raise RunError(f"netlist missing: {include}")
        body = [f".include {include.resolve()}"] + body
    return Deck(title=lines[0].lstrip("* ").strip() if lines else path.name,
                body="\n".join(body) + "\n", measures=measures, optional=optional)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ugateslice.sim.ngspice",
                                     description="Run one deck through the project's ngspice runner.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="typ_1p20V_27C")
    parser.add_argument("--temp", type=float, help="default: the corner's")
    parser.add_argument("--measure", default="", help="comma-separated measures that must be printed")
    parser.add_argument("--optional", default="", help="comma-separated measures that may be absent")
    parser.add_argument("--include", type=Path, help="a netlist put in after the title, as signoff puts in its cells")
    args = parser.parse_args(argv)
    try:
        deck = read_deck(args.deck, [m for m in args.measure.split(",") if m],
                         [m for m in args.optional.split(",") if m], args.include)
        corner = corners()[args.corner] if args.corner in corners() else None
        if corner is None:
            raise RunError(f"corner {args.corner} is not in {LIMITS}")
        header = signoff_header() or models_header(corner)
        temp = corner.temp if args.temp is None else args.temp
        result = run(deck, temp, f"cli/{args.deck.stem}", header, base=args.deck.resolve().parent)
    except (RunError, kit.KitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for key, value in result.values.items():
        print(f"{key} = {'absent' if value is None else f'{value:.6g}'}")
    print(f"ran at TEMP = {temp:g}: {result.analyses} analyses, {result.cpu_s:.2f} CPU s, in {result.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
