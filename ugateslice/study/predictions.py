from __future__ import annotations

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..liberty import extracted
from ..liberty.reader import LibertyError
from ..sim import ngspice
from . import loop
from .meta_report import _commit

GENERATOR = "ugateslice.study.predictions"
TARGET = "reports/predictions.md"
CONFIG = Path("signoff/ugateslice.toml")
RUN = Path("build/signoff/ugateslice")
TOLERANCE = 0.20            # the simulated period may differ from the Liberty's sum by this share
FIGURES = ("frequency_hz", "divided_frequency_x64_hz")
POST_LOG = "post.log"        # where signoff keeps what the bench's post script printed
LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# a miss of the tolerance, by bench and corner, with its written reason
REASONS: dict[tuple[str, str], str] = {}


class ReportError(RuntimeError):
    """A run folder or Liberty that lacks what the report needs; the message names the file."""


@dataclass(frozen=True)
class Point:
    bench: str
    corner: ngspice.Corner
    simulated_hz: float | None            # None: the bench is not in the run
    divided_hz: float | None
    liberty_ns: float
    wired_ns: float | None = None         # the same sum with the column's extracted wiring on each loop net

    @property
    def ratio(self) -> float | None:
        """The simulated period over the Liberty's sum of stage delays with the column's wiring."""
        if self.simulated_hz is None:
            return None
        return 1 / self.simulated_hz / ((self.liberty_ns if self.wired_ns is None else self.wired_ns) * 1e-9)

    @property
    def misses(self) -> bool:
        return self.ratio is not None and abs(self.ratio - 1) > TOLERANCE


def corner_libraries(config: Path = CONFIG) -> dict[str, Path]:
    """The Liberty file of each corner that the configuration lists."""
    if not config.is_file():
        raise ReportError(f"{config}: missing")
    try:
        data = tomllib.loads(config.read_text())
        out = {}
        for c in data["corner"]:
            libs = c["lib"]
            if len(libs) != 1:
                raise ReportError(f"{config}: corner {c['name']} lists {len(libs)} Liberty files, one expected")
            out[c["name"]] = Path(libs[0])
        return out
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as exc:
        raise ReportError(f"{config}: cannot read the corners' Liberty: {exc}") from None


def read_report(run: Path) -> dict:
    path = run / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: missing: run `signoff run signoff/ugateslice.toml` first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise ReportError(f"{path}: not JSON: {exc}") from None
    if not isinstance(report, dict) or "spec" not in report.get("checks", {}):
        raise ReportError(f"{path}: no spec check: the run left the benches out")
    return report


def bench_ran(report: dict, bench: str) -> bool:
    """Whether the run had the bench: its rows fail with 'no [[bench]] named' when it had not."""
    items = [i for i in report["checks"]["spec"].get("items", []) if i.get("name", "").startswith(f"{bench}_")]
    if not items:
        raise ReportError(f"report.json has no spec row of {bench}")
    absent = [f"no [[bench]] named {bench}" in i.get("text", "") for i in items]
    if any(absent) and not all(absent):
        raise ReportError(f"report.json: some rows of {bench} ran and some did not")
    return not absent[0]


def read_figures(path: Path) -> dict[str, float]:
    """The figures that the bench's swing count printed at one corner."""
    if not path.is_file():
        raise ReportError(f"{path}: missing: the run has no such corner")
    values = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        m = LINE.match(line)
        if not m or m.group(1) not in FIGURES:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise ReportError(f"{path}, line {n}: not a number: {line.strip()}") from None
        if not (math.isfinite(value) and value > 0):
            raise ReportError(f"{path}, line {n}: not a positive frequency: {line.strip()}")
        if m.group(1) in values and values[m.group(1)] != value:
            raise ReportError(f"{path}: {m.group(1)} printed twice with different values")
        values[m.group(1)] = value
    missing = [f for f in FIGURES if f not in values]
    if missing:
        raise ReportError(f"{path}: no {' or '.join(missing)}: the ring did not oscillate there")
    return values


def points(run: Path, tap: tuple[tuple[str, str], ...], config: Path = CONFIG,
           root: Path = Path(".")) -> list[Point]:
    report = read_report(run)
    libraries = corner_libraries(config)
    corners = ngspice.corners()
    out = []
    for bench, cell in loop.GATES.items():
        ran = bench_ran(report, bench)
        for name, corner in corners.items():
            if name not in libraries:
                raise ReportError(f"{config}: no Liberty for corner {name}")
            try:
                library = loop.Library(root / libraries[name])
                period, _ = loop.period_ns(library, loop.ring_stages(cell, tap=tap))
                wired = None
                if ran:
                    wiring = loop_wiring_pf(run, bench)
                    wired, _ = loop.period_ns(library, loop.ring_stages(cell, tap=tap, wire_pf=wiring))
            except LibertyError as exc:
                raise ReportError(str(exc)) from None
            simulated = divided = None
            if ran:
                figures = read_figures(run / "spec" / bench / name / POST_LOG)
                simulated, divided = figures["frequency_hz"], figures["divided_frequency_x64_hz"]
            out.append(Point(bench, corner, simulated, divided, period, wired))
    return out


def loop_wiring_pf(run: Path, bench: str) -> tuple[float, ...]:
    """Wiring on each loop net of the column that the run extracted (RING, then each stage's output),
    every capacitor on the net counted whole."""
    path = run / "netlists" / f"{bench}.spice"
    try:
        column = extracted.read(bench, path=path)
    except extracted.NetlistError as exc:
        raise ReportError(str(exc)) from None
    nets = ["RING"] + [f"s{k}" for k in range(1, loop.STAGES + 1)]
    absent = [n for n in nets if not any(n in (a, b) for a, b, _ in column.caps)]
    if absent:
        raise ReportError(f"{path}: no wiring capacitance on the loop nets {' '.join(absent)}")
    return tuple(column.wiring_f(n) * 1e12 for n in nets)


def _mhz(value: float | None) -> str:
    return "not run" if value is None else f"{value / 1e6:.1f}"


def render(run: Path, report: dict, found: list[Point], tap: tuple[tuple[str, str], ...], commit: str) -> str:
    tap_text = " and ".join(f"{c} pin {p}" for c, p in tap)
    out = [f"<!-- Generated by `make {TARGET}` (python3 -m {GENERATOR}) from a signoff run and the committed "
           "Liberty; do not edit. -->", "",
           "# Ring-oscillator predictions", "",
           f"Simulated figures are from `signoff run signoff/ugateslice.toml` on commit {commit} (verdict "
           f"{report.get('verdict', 'unknown')}), read from {run}. The estimate beside them is computed "
           "from the committed Liberty of each corner.", "",
           "## Method", "",
           "- Simulated: `frequency_hz` of the bench ring_GATE, which ugateslice.study.ring counts from "
           "RING's waveform as the mean over its falling swings while EN is high, the first period left "
           "out. `divided_frequency_x64_hz` is 32 over the time between OUT's first two edges.",
           f"- Liberty: the sum over the loop's {loop.STAGES + 1} stages of each stage's rise and fall "
           f"delay. The loop is the enable gate ({loop.ENABLE[0]}, entered on pin {loop.ENABLE[1]}) and "
           f"{loop.STAGES} gates under test, entered on pin {loop.SWITCHING_PIN}. Each stage's load is the "
           f"next stage's pin capacitance for that edge, and RING's also holds the tap ({tap_text}). The "
           "input slew is carried around the loop until it repeats from one period to the next, and "
           "tables are read bilinearly. The sum is given twice: with the cells' pin capacitance alone, "
           "and with the wiring of each loop net added, read from the column that the run extracted "
           "(every capacitor on the net counted whole, so the pins' own metal is counted a second time). "
           "The comparison uses the second.",
           f"- Tolerance: the simulated period must lie within {TOLERANCE:.0%} of the Liberty's sum. The "
           "Liberty's straight input ramps and the coarse table grid move the sum, "
           "so the comparison catches a wrong count of stages or edges and not a few percent.", ""]
    for bench, cell in loop.GATES.items():
        out += [f"## {bench} ({cell})", "",
                "| corner | process | V | C | simulated (MHz) | divided x64 (MHz) | Liberty, pins only (MHz) "
                "| Liberty with wiring (MHz) | simulated / Liberty period |",
                "|---|---|---|---|---|---|---|---|---|"]
        for p in (p for p in found if p.bench == bench):
            c = p.corner
            ratio = "" if p.ratio is None else f"{p.ratio:.3f}"
            out.append(f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {_mhz(p.simulated_hz)} "
                       f"| {_mhz(p.divided_hz)} | {1e3 / p.liberty_ns:.1f} "
                       f"| {'not run' if p.wired_ns is None else f'{1e3 / p.wired_ns:.1f}'} | {ratio} |")
        out.append("")
    unrun = sorted({p.bench for p in found if p.simulated_hz is None})
    misses = [p for p in found if p.misses]
    out += ["## Misses", ""]
    if unrun:
        out += [f"- {b}: not in this run, because the run had no bench of that name." for b in unrun]
    for p in misses:
        out.append(f"- {p.bench} at {p.corner.name}: the simulated period is {p.ratio:.3f} times the "
                   f"Liberty's sum. {REASONS[(p.bench, p.corner.name)]}")
    if not unrun and not misses:
        out.append(f"None: every simulated period lies within {TOLERANCE:.0%} of the Liberty's sum.")
    out.append("")
    return "\n".join(out)


def parse_tap(text: str) -> tuple[tuple[str, str], ...]:
    pairs = []
    for item in text.split(","):
        cell, _, pin = item.partition(":")
        if not cell or not pin:
            raise ReportError(f"tap '{item}' is not CELL:PIN")
        pairs.append((cell, pin))
    return tuple(pairs)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description="Ring frequencies of a signoff run beside the Liberty's estimate.")
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help=f"signoff's run folder (default {RUN})")
    parser.add_argument("output", nargs="?", type=Path, help="the report to write")
    parser.add_argument("--tap", default=",".join(f"{c}:{p}" for c, p in loop.TAP),
                        help="CELL:PIN of every input that RING drives besides stage 1")
    parser.add_argument("--liberty", action="store_true", help="print only the Liberty's estimate")
    args = parser.parse_args(argv)
    try:
        tap = parse_tap(args.tap)
        if args.liberty:
            libraries = corner_libraries()
            for bench, cell in loop.GATES.items():
                for name, path in libraries.items():
                    try:
                        period, _ = loop.period_ns(loop.Library(path), loop.ring_stages(cell, tap=tap))
                    except LibertyError as exc:
                        raise ReportError(str(exc)) from None
                    print(f"{bench} {name}: period {period:.4f} ns, {1e3 / period:.1f} MHz")
            return 0
        if args.output is None:
            raise ReportError("no output file named")
        found = points(args.run, tap)
        missing = [f"{p.bench} at {p.corner.name}" for p in found
                   if p.misses and (p.bench, p.corner.name) not in REASONS]
        if missing:
            raise ReportError(f"misses without a written reason (REASONS in {__name__}): {', '.join(missing)}")
        text = render(args.run, read_report(args.run), found, tap, _commit())
    except ReportError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
