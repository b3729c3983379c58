from __future__ import annotations

from .circuits import dff, gates, latch
from .circuits import ring
from .layout import dff as dff_layout
from .layout import slice as slice_layout

CELLS = {
    "ugs_nand2_1": gates.nand2,
    "ugs_nor2_1": gates.nor2,
    "ugs_aoi21_1": gates.aoi21,
    "ugs_oai21_1": gates.oai21,
    "ugs_nand3_1": gates.nand3,
    "ugs_inv_1": gates.inv,
    "ugs_buf_1": gates.buf,
    "ugs_rslatch_a": latch.rslatch_a,
    "ugs_rslatch_b": latch.rslatch_b,
    "ugs_dffsr_a": dff.dffsr_a,
    "ugs_dffsr_b": dff.dffsr_b,
}
CHARACTERISED = list(CELLS)


def draw(circuit):
    """The cell's layout and the module that drew it."""
    if isinstance(circuit, dff.FlipFlop):
        return dff_layout.build(circuit), "ugateslice.layout.dff"
    return slice_layout.build(circuit), "ugateslice.layout.slice"


def short_name(cell: str) -> str:
    return cell.removeprefix("ugs_").removesuffix("_1")


# three-slice columns: the cell, its MX mirror and the cell, so a VDD and a VSS junction abut
COLUMNS = {f"ugs_col3_{short_name(cell)}": (cell, 3) for cell in CELLS}


def row_slices(cell: str, others: list[str]) -> list[tuple[str, bool]]:
    """Slices left to right as (cell, mirrored about its y axis) for the row of `cell`.

    The first four slices meet `cell` with itself right to left, right to right and left to
    left; each further group of four meets it with one of `others` at all four pairings.
    """
    slices = [(cell, False), (cell, False), (cell, True), (cell, False)]
    for other in others:
        slices += [(other, False), (cell, True), (other, False), (cell, False)]
    return slices


def side_pairings(slices: list[tuple[str, bool]]) -> set[frozenset[tuple[str, str]]]:
    """The pairs of side edges that meet in a row, as {(cell, "L" or "R"), ...}."""
    pairs = set()
    for (left, left_my), (right, right_my) in zip(slices, slices[1:]):
        facing_right = (left, "L" if left_my else "R")
        facing_left = (right, "R" if right_my else "L")
        pairs.add(frozenset((facing_right, facing_left)))
    return pairs


# one row a cell with itself, and one row for each pair of cells at all four pairings, so that
# no row holds more inputs than signoff's logic check can walk through
ROWS = {f"ugs_row_{short_name(cell)}": row_slices(cell, []) for cell in CELLS}
ROWS |= {f"ugs_row_{short_name(cell)}_{short_name(other)}": row_slices(cell, [other])[3:]
         for i, cell in enumerate(CELLS) for other in list(CELLS)[i + 1:]}


# ring-oscillator columns, each of its gate under test
RINGS = {"ring_nand2": "ugs_nand2_1", "ring_nor2": "ugs_nor2_1"}


def ring_circuit(name: str, circuits: dict | None = None) -> ring.Ring:
    """The circuit of ring column `name`, from the library's circuits (made afresh unless given)."""
    circuits = circuits or {cell: make() for cell, make in CELLS.items()}
    return ring.ring(name, circuits[RINGS[name]], circuits)
