from __future__ import annotations

import sys
from pathlib import Path

from .. import kit, vectors
from ..layout import column as column_layout
from ..layout import magic
from ..layout import ring as ring_layout
from ..layout import row as row_layout
from ..layout.slice import FitError
from ..liberty import reader
from ..circuits.ring import RingError
from ..library import CELLS, COLUMNS, RINGS, ROWS, draw, ring_circuit
from ..vectors import VectorError
from . import lef, spice, verilog

# Verilog specify delays come from the committed typical Liberty
TYPICAL_LIB = Path("lib/ugateslice_typ_1p20V_27C.lib")

USAGE = "usage: python3 -m ugateslice.views OUT   (writes OUT/layout, OUT/lef, OUT/cells, OUT/verilog, OUT/signoff)"


def write_all(out: Path) -> list[Path]:
    views: dict[str, str] = {}
    layouts = {}
    circuits = {}
    delays = reader.specify_delays(TYPICAL_LIB)
    checks = reader.specify_checks(TYPICAL_LIB)
    slew_ns, load_pf = reader.specify_point(TYPICAL_LIB)
    source = f"{TYPICAL_LIB.stem} at {slew_ns * 1000:g} ps input slew and {load_pf * 1000:g} fF load"

    # ---- CELLS ----
    for name, make in CELLS.items():
        c = make()
        circuits[name] = c
        lay, drawn_by = draw(c)
        layouts[name] = lay
        views[f"layout/{name}.tcl"] = magic.tcl(lay, drawn_by)
        views[f"lef/{name}.lef"] = lef.write(lay)
        views[f"cells/{name}.spice"] = spice.subckt(c)
        if name not in delays:
            print(f"note: {name} is not in {TYPICAL_LIB}, so its Verilog has no specify", file=sys.stderr)
        views[f"verilog/{name}.v"] = verilog.module(c, arcs=delays.get(name), source=source, checks=checks.get(name))

    # ---- COLUMNS ----
    for name, (cell, copies) in COLUMNS.items():
        c = circuits[cell]
        lay = column_layout.stack(name, layouts[cell], copies)
        views[f"layout/{name}.tcl"] = magic.tcl(lay, "ugateslice.layout.column")
        views[f"lef/{name}.lef"] = lef.write(lay)
        views[f"cells/{name}.spice"] = spice.column(name, cell, c.ports, copies)
        views[f"verilog/{name}.v"] = verilog.column(name, c, copies)

    # ---- ROWS ----
    for name, slices in ROWS.items():
        lay = row_layout.place(name, [(layouts[cell], mirrored) for cell, mirrored in slices])
        views[f"layout/{name}.tcl"] = magic.tcl(lay, "ugateslice.layout.row")
        views[f"lef/{name}.lef"] = lef.write(lay)
        views[f"cells/{name}.spice"] = spice.array(name, [(cell, circuits[cell].ports) for cell, _ in slices])
        views[f"verilog/{name}.v"] = verilog.array(name, [circuits[cell] for cell, _ in slices])

    # ---- RING COLUMNS ----
    for name in RINGS:
        r = ring_circuit(name, circuits)
        lay = ring_layout.build(r, layouts, circuits)
        views[f"layout/{name}.tcl"] = magic.tcl(lay, "ugateslice.layout.ring")
        views[f"lef/{name}.lef"] = lef.write(lay)
        views[f"cells/{name}.spice"] = spice.ring(r, {cell: c.ports for cell, c in circuits.items()})

    # ---- ARRAY SEQUENCES ----
    views["signoff/arrays.toml"] = vectors.write(CELLS, COLUMNS, ROWS)

    written = []
    for rel, text in views.items():
        path = out / rel
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        written = write_all(Path(argv[0]))
    except (FitError, RingError, VectorError, kit.KitError, reader.LibertyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {len(written)} views under {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
