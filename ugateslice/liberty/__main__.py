from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .. import kit
from ..layout.slice import FitError
from ..library import CHARACTERISED
from ..sim import ngspice
from . import characterise as ch
from . import extracted, writer
from .cells import cell_table


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ugateslice.liberty",
                                     description="Characterise the library's cells and write one Liberty a corner.")
    parser.add_argument("out", type=Path)
    parser.add_argument("--cells", nargs="*", default=CHARACTERISED)
    parser.add_argument("--corners", nargs="*", help="default: every corner of the specification")
    parser.add_argument("--extracted", type=Path, default=extracted.EXTRACTED)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    for old in args.out.glob("ugateslice_*.lib"):
        old.unlink()
    try:
        table = ngspice.corners()
        names = args.corners or list(table)
        missing = [n for n in names if n not in table]
        if missing:
            raise ch.CharacteriseError(f"corners not in {ngspice.LIMITS}: {', '.join(missing)}")
        results = ch.characterise(cell_table(args.cells), [table[n] for n in names], args.extracted, args.jobs)
        texts = {n: writer.library(n, [r for r in results if r.corner.name == n]) for n in names}
    except (ch.CharacteriseError, extracted.NetlistError, ngspice.RunError, kit.KitError, FitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        print("error: no Liberty written", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for n, text in texts.items():
        (args.out / f"ugateslice_{n}.lib").write_text(text)
    print(f"{'cell':<14} {'corner':<18} {'transients':>10} {'cpu_s':>8}")
    for r in results:
        print(f"{r.cell:<14} {r.corner.name:<18} {r.transients:>10} {r.cpu_s:>8.1f}")
    transients = sum(r.transients for r in results)
    cpu_min = sum(r.cpu_s for r in results) / 60
    print(f"characterisation: {transients} transients, {cpu_min:.2f} CPU-min, "
          f"{len(texts)} Liberty files in {args.out}")
    (args.out / "transients.txt").write_text(f"{transients}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
