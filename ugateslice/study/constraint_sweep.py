from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..liberty import characterise as ch
from ..liberty import extracted, flipflop, reader
from ..liberty.cells import cell_table
from ..sim import ngspice

CELL = "ugs_dffsr_a"
CORNER = "typ_1p20V_27C"
STEP_S = 1e-12          # between swept offsets
SPAN_S = 6e-12          # each side of the Liberty's value
AGREE_S = 2e-12         # the swept value against the Liberty's
SWEPT = (("setup", "rise"), ("hold", "fall"))


class SweepError(RuntimeError):
    """A sweep that cannot give a figure; the message names the constraint and the run."""


@dataclass(frozen=True)
class Swept:
    kind: str
    edge: str
    liberty_s: float
    swept_s: float
    verdicts: tuple[tuple[float, bool], ...]     # offset in seconds, works

    @property
    def difference_s(self) -> float:
        return self.swept_s - self.liberty_s


def constraint_entry() -> int:
    """The constraint grid's index of the delay grid's specify slew."""
    return flipflop.CONSTRAINT_SLEWS.index(reader.SPECIFY_POINT[0])


def liberty_value(path: Path, cell: str, ff: flipflop.FlipFlopPins, kind: str, edge: str) -> float:
    """Seconds: the Liberty's constraint of the data pin at the specify slew of data and clock."""
    lib = reader.read(path)
    where = f"{path}: {kind} of {cell} {ff.data} ({edge})"
    cells = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise SweepError(f"{where}: {len(cells)} cells named {cell}, one expected")
    pins = [p for p in cells[0].get_groups("pin") if str(p.args[0]).strip('"') == ff.data]
    timings = [t for p in pins for t in p.get_groups("timing")
               if str(t.get("related_pin")).strip('"') == ff.clock and str(t.get("timing_type")) == f"{kind}_rising"]
    if len(timings) != 1:
        raise SweepError(f"{where}: {len(timings)} {kind}_rising groups against {ff.clock}, one expected")
    tables = timings[0].get_groups(f"{edge}_constraint")
    if len(tables) != 1:
        raise SweepError(f"{where}: {len(tables)} {edge}_constraint tables, one expected")
    n = constraint_entry()
    try:
        return float(tables[0].get_array("values")[n][n]) * 1e-9
    except (IndexError, ValueError, TypeError) as exc:
        raise SweepError(f"{where}: no entry ({n}, {n}): {exc}") from None


def offsets(centre_s: float) -> list[float]:
    """Whole steps across the centre, so that the swept value does not start from the Liberty's."""
    middle, steps = round(centre_s / STEP_S), round(SPAN_S / STEP_S)
    return [k * STEP_S for k in range(middle - steps, middle + steps + 1)]


def least_working(verdicts: list[tuple[float, bool]], where: str) -> float:
    """The least offset from which every greater swept offset works. The sweep must fail at its
    least offset and work at its greatest, or it does not hold the constraint."""
    if not verdicts:
        raise SweepError(f"{where}: no swept offset")
    ordered = sorted(verdicts)
    if not ordered[-1][1]:
        raise SweepError(f"{where}: the greatest offset {ordered[-1][0] * 1e12:.3f} ps fails, so the sweep "
                         "holds no constraint")
    if ordered[0][1]:
        raise SweepError(f"{where}: the least offset {ordered[0][0] * 1e12:.3f} ps works, so the constraint "
                         "lies below the sweep")
    n = len(ordered) - 1
    while ordered[n - 1][1]:
        n -= 1
    return ordered[n][0]


def check_agreement(s: Swept, where: str) -> None:
    if abs(s.difference_s) > AGREE_S + 1e-18:
        raise SweepError(f"{where}: swept {s.swept_s * 1e12:.3f} ps against the Liberty's "
                         f"{s.liberty_s * 1e12:.3f} ps, {s.difference_s * 1e12:+.3f} ps apart, over "
                         f"{AGREE_S * 1e12:g} ps")


def sweep(liberty: Path, cell: str = CELL, corner_name: str = CORNER, swept=SWEPT,
          folder: Path = extracted.EXTRACTED, runs: Path = ngspice.RUNS) -> list[Swept]:
    """One deck: for each (kind, edge) the working end of the characteriser's bracket, whose delay
    is the reference, then the data edge at every offset, each judged by the characteriser's rule."""
    corners = ngspice.corners()
    if corner_name not in corners:
        raise SweepError(f"corner {corner_name} is not in {ngspice.LIMITS}")
    corner = corners[corner_name]
    ff = cell_table([cell])[cell].flip_flop
    if ff is None:
        raise SweepError(f"{cell} is not a flip-flop")
    net = extracted.read(cell, folder)
    slews_ns, loads_pf = ch.grid()
    slews = [x * 1e-9 for x in slews_ns]
    load = loads_pf[0] * 1e-12
    entry = reader.SPECIFY_POINT[0]

    plans, trials = [], []
    for kind, edge in swept:
        s = flipflop.Search(kind, ff.data, edge, entry, entry)
        value = liberty_value(liberty, cell, ff, kind, edge)
        working, _ = flipflop.bracket(s, slews)
        points = offsets(value)
        plans.append((s, value, points, len(trials)))
        trials += [flipflop.trial(s, ff, x, slews, load, corner.vdd) for x in [working] + points]
    title = f"constraint sweep of {cell} at {corner_name}"
    deck = flipflop.trial_deck(cell, str(net.path.resolve()), net.ports, ff, trials, load, corner.vdd, title)
    result = ngspice.run(deck, corner.temp, f"sweep/{corner_name}/{cell}", ngspice.models_header(corner),
                         runs=runs)

    found = []
    for s, value, points, first in plans:
        where = f"{cell} at {corner_name}: {s.kind} of {s.pin} ({s.edge}), slew entry {entry} ({result.folder})"
        ends = flipflop.outcome(trials[first], ff, result.values, first)
        if not flipflop.works(ends, trials[first].value, None, corner.vdd):
            raise SweepError(f"{where}: the bracket's working end fails")
        verdicts = []
        for n, x in enumerate(points, start=first + 1):
            o = flipflop.outcome(trials[n], ff, result.values, n)
            verdicts.append((x, flipflop.works(o, trials[n].value, ends.delay_s, corner.vdd)))
        found.append(Swept(s.kind, s.edge, value, least_working(verdicts, where), tuple(verdicts)))
    return found


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ugateslice.study.constraint_sweep",
                                     description="Sweep the data edge in 1 ps steps across a flip-flop's "
                                                 "setup and hold in the Liberty, at the specify slew.")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--extracted", type=Path, default=extracted.EXTRACTED)
    args = parser.parse_args(argv)
    try:
        found = sweep(args.liberty, args.cell, args.corner, folder=args.extracted)
        for s in found:
            print(f"{args.cell} {s.kind} {s.edge} at {args.corner}: Liberty {s.liberty_s * 1e12:.3f} ps, "
                  f"swept {s.swept_s * 1e12:.3f} ps, difference {s.difference_s * 1e12:+.3f} ps")
        for s in found:
            check_agreement(s, f"{args.cell} {s.kind} {s.edge} at {args.corner}")
    except (SweepError, ch.CharacteriseError, reader.LibertyError, extracted.NetlistError, ngspice.RunError,
            kit.KitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
