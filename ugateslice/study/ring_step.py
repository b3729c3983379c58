from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ..sim import ngspice
from . import ring

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "ring"
STEP_LINE = re.compile(r"^(\.param\s.*\bt_step=)(\S+)(.*)$", re.M)


def bench_deck(bench: str, netlists: list[Path], step_s: float | None = None) -> ngspice.Deck:
    """The bench's deck file with the given netlists included, as signoff puts in its cells, and its
    maximum step replaced where one is given."""
    deck = ngspice.read_deck(BENCHES / f"{bench}.sp", list(ring.WINDOW), [])
    missing = [str(p) for p in netlists if not p.is_file()]
    if missing:
        raise ngspice.RunError(f"netlist missing: {', '.join(missing)}")
    body = deck.body
    if step_s is not None:
        body, count = STEP_LINE.subn(lambda m: f"{m.group(1)}{step_s:g}{m.group(3)}", body)
        if count != 1:
            raise ngspice.RunError(f"{BENCHES / bench}.sp: {count} t_step parameters, one expected")
    includes = "".join(f".include {p.resolve()}\n" for p in netlists)
    return ngspice.Deck(deck.title, includes + body, deck.measures, deck.optional)


def run_bench(bench: str, netlists: list[Path], corner: str, name: str, step_s: float | None = None,
              runs: Path = ngspice.RUNS) -> tuple[dict[str, float], float]:
    """The bench through the project's runner and its swing count; the figures and CPU seconds."""
    c = ngspice.corners()[corner]
    result = ngspice.run(bench_deck(bench, netlists, step_s), c.temp, name, ngspice.models_header(c),
                         base=BENCHES, runs=runs)
    folder = result.folder
    figures = ring.measure(ring.read_wave(folder / ring.WAVE), c.vdd, ring.read_window(folder / ring.LOG),
                           str(folder / ring.WAVE))
    return figures, result.cpu_s


def ring_benches() -> list[str]:
    return [p.stem for p in BENCHES.glob("ring_*.sp")]


def deck_step_s(bench: str) -> float:
    """The deck's own maximum step, read from its t_step parameter."""
    text = (BENCHES / f"{bench}.sp").read_text()
    found = STEP_LINE.findall(text)
    if len(found) != 1:
        raise ngspice.RunError(f"{BENCHES / bench}.sp: {len(found)} t_step parameters, one expected")
    value = found[0][1]
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        return float(value[:-1]) * scale[value[-1].lower()] if value[-1].lower() in scale else float(value)
    except ValueError:
        raise ngspice.RunError(f"{BENCHES / bench}.sp: t_step '{value}' is not a time") from None


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ugateslice.study.ring_step",
                                     description="A ring bench at its own maximum step and at half of it.")
    parser.add_argument("bench", choices=sorted(ring_benches()))
    parser.add_argument("netlists", nargs="+", type=Path, help="the column and the cells it uses")
    parser.add_argument("--corner", default="typ_1p20V_27C")
    parser.add_argument("--step", type=float, help="maximum step in s (default: the deck's)")
    args = parser.parse_args(argv)
    try:
        step = args.step if args.step is not None else deck_step_s(args.bench)
        frequencies = []
        for label, value in (("bench", step), ("half", step / 2)):
            figures, cpu_s = run_bench(args.bench, args.netlists, args.corner,
                                       f"ring_step/{args.bench}_{args.corner}_{label}", value)
            text = ", ".join(f"{k} = {v:.6g}" for k, v in figures.items())
            print(f"{args.bench} at {args.corner}, maximum step {value * 1e12:g} ps ({cpu_s:.0f} CPU s): {text}")
            if "frequency_hz" not in figures:
                raise ring.WaveError(f"{args.bench} at {value * 1e12:g} ps: no frequency_hz, the ring did not run")
            frequencies.append(figures["frequency_hz"])
        print(f"{args.bench} at {args.corner}: half the step moves frequency_hz by "
              f"{(frequencies[1] / frequencies[0] - 1) * 100:+.3f}%")
    except (ngspice.RunError, ring.WaveError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
