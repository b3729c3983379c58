from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from ugateslice import library, spec
from ugateslice.liberty import reader

ROOT = Path(__file__).resolve().parents[1]


def read_pending(path: Path) -> dict[str, str]:
    rows = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}:{n}: row {key} has no reason")
        if key in rows:
            raise ValueError(f"{path}:{n}: row {key} stands twice")
        rows[key] = reason.strip()
    return rows


# the study reports, by study
REPORTS = {"kit_compare": "kit-comparison.md", "metastability": "metastability.md", "predictions": "predictions.md"}


def config() -> dict:
    return tomllib.loads((ROOT / "signoff/ugateslice.toml").read_text())


def deck_cells(deck: Path) -> set[str]:
    """The subcircuits that a deck instantiates (its x lines' last word)."""
    return {line.split()[-1] for line in deck.read_text().splitlines() if line[:1].lower() == "x"}


def built_parts() -> dict[str, set[str]]:
    cfg = config()
    cells = set(cfg["library"]["cells"]) | {c["name"] for c in cfg.get("cell", [])}
    # a deck bench counts once every cell it instantiates is in the configuration: until then its
    # rows cannot pass and stay pending
    benches = {b["name"] for b in cfg.get("bench", [])
               if "deck" not in b or deck_cells(ROOT / b["deck"]) <= cells}
    libs = [c for c in cfg.get("corner", []) if c.get("lib")]
    return {
        "cell": cells,
        "structure": {s for s in spec.STRUCTURES if s in benches or s in cells or f"ugs_{s}" in cells},
        "fault": {f["name"] for f in cfg.get("fault", [])},
        "study": ({"liberty"} if libs else set())
        | {s for s, report in REPORTS.items() if (ROOT / "reports" / report).exists()},
        "bench": benches,
    }


PARTS = {"cell": spec.CELLS, "structure": spec.STRUCTURES, "fault": spec.FAULTS, "study": spec.STUDIES}


@pytest.mark.parametrize("kind", sorted(PARTS))
def test_each_part_is_built_or_pending(kind):
    pending = read_pending(ROOT / "signoff/pending")
    built = built_parts()[kind]
    for part in PARTS[kind]:
        key = f"unbuilt:{kind}:{part}"
        assert (part in built) != (key in pending), f"{part}: built {part in built}, pending {key in pending}"


def test_each_locked_row_has_its_bench_or_is_pending():
    pending = read_pending(ROOT / "signoff/pending")
    limits = tomllib.loads((ROOT / "signoff/ugateslice.limits.toml").read_text())
    benches = built_parts()["bench"]
    for row in limits["spec"]:
        bench = row["figure"].split(".")[0]
        key = f"ugateslice:spec:{row['name']}"
        assert (bench in benches) != (key in pending), row["name"]


def test_no_pending_row_stands_for_nothing():
    pending = read_pending(ROOT / "signoff/pending")
    limits = tomllib.loads((ROOT / "signoff/ugateslice.limits.toml").read_text())
    rows = {f"ugateslice:spec:{r['name']}" for r in limits["spec"]}
    parts = {f"unbuilt:{k}:{p}" for k, ps in PARTS.items() for p in ps}
    owed = {f"unbuilt:{view}:{cell}" for view in OWED_VIEWS for cell in library.CELLS} | benchless_rows() | \
        uncatchable_faults(pending)
    for key in pending:
        assert key in rows or key in parts or key in owed or key.startswith(("review2:", "ci:")) or \
            pending[key].startswith("tool:"), f"pending row {key} names no part of the specification"


def benchless_rows() -> set[str]:
    """The logic rows of cells whose [[cell]] entry names a bench that is not configured yet."""
    cfg = config()
    benches = {b["name"] for b in cfg.get("bench", [])}
    return {f"ugateslice:logic:{c['name']}/bench" for c in cfg.get("cell", [])
            if "bench" in c and c["bench"] not in benches}


def uncatchable_faults(pending: dict[str, str]) -> set[str]:
    """The fault rows whose catch is a spec row that fails without the fault, because it is pending."""
    return {f"ugateslice:faults:{f['name']}" for f in config().get("fault", [])
            if f.get("fails", "").startswith("spec:") and f"ugateslice:{f['fails']}" in pending}


def test_a_fault_whose_spec_row_is_pending_is_pending():
    pending = read_pending(ROOT / "signoff/pending")
    for fault in config().get("fault", []):
        key = f"ugateslice:faults:{fault['name']}"
        assert (key in uncatchable_faults(pending)) == (key in pending), key


def test_a_cell_whose_bench_is_missing_is_pending():
    pending = read_pending(ROOT / "signoff/pending")
    cfg = config()
    for cell in cfg.get("cell", []):
        if "bench" not in cell:
            continue
        key = f"ugateslice:logic:{cell['name']}/bench"
        assert (key in benchless_rows()) == (key in pending), key


# views of a cell that signoff notes and does not fail when they are missing
OWED_VIEWS = ("liberty", "arcs")


@pytest.mark.parametrize("view", OWED_VIEWS)
def test_each_cell_has_liberty_or_is_pending(view):
    pending = read_pending(ROOT / "signoff/pending")
    corners = [c for c in config().get("corner", []) if c.get("lib")]
    assert corners
    for corner in corners:
        for path in corner["lib"]:
            in_lib = {g.args[0] for g in reader.read(ROOT / path).get_groups("cell")}
            for cell in library.CELLS:
                key = f"unbuilt:{view}:{cell}"
                assert (cell in in_lib) != (key in pending), f"{cell} in {path}: {cell in in_lib}, {key} pending"


def test_library_cells_are_the_configured_cells():
    cells = set(config()["library"]["cells"])
    assert set(library.CELLS) | set(library.COLUMNS) | set(library.ROWS) | set(library.RINGS) == cells


def test_rows_meet_every_pair_of_side_edges():
    edges = [(cell, side) for cell in library.CELLS for side in "LR"]
    wanted = {frozenset((a, b)) for a in edges for b in edges}
    met = set().union(*(library.side_pairings(s) for s in library.ROWS.values()))
    assert wanted <= met, sorted(map(sorted, wanted - met))
    for cell in library.CELLS:
        placed = {(c, my) for s in library.ROWS.values() for c, my in s}
        assert {(cell, False), (cell, True)} <= placed, cell


def test_side_pairings_name_the_edges_that_face():
    assert library.side_pairings([("x", False), ("y", False)]) == {frozenset({("x", "R"), ("y", "L")})}
    assert library.side_pairings([("x", True), ("y", True)]) == {frozenset({("x", "L"), ("y", "R")})}
    assert library.side_pairings([("x", False), ("x", True)]) == {frozenset({("x", "R")})}
    assert library.side_pairings([("x", False)]) == set()


def test_a_row_short_of_one_group_misses_its_pairing():
    slices = library.row_slices("x", ["y"])
    full = library.side_pairings(slices)
    assert len(full) == 7
    assert frozenset({("x", "L"), ("y", "R")}) not in library.side_pairings(slices[:-1])


def test_a_row_without_reason_or_twice_is_refused(tmp_path):
    bad = tmp_path / "pending"
    bad.write_text("unbuilt:cell:ugs_nor3_1\n")
    with pytest.raises(ValueError, match="no reason"):
        read_pending(bad)
    bad.write_text("unbuilt:cell:ugs_nor3_1  a\nunbuilt:cell:ugs_nor3_1  b\n")
    with pytest.raises(ValueError, match="twice"):
        read_pending(bad)


def test_bench_counts_only_with_its_cells():
    assert deck_cells(ROOT / "benches/ring/ring_nand2.sp") == {"ring_nand2"}
    assert deck_cells(ROOT / "benches/hold/hold_dffsr_a.sp") == {"ugs_dffsr_a"}
    cells = set(config()["library"]["cells"]) | {c["name"] for c in config().get("cell", [])}
    assert ("ring_nand2" in built_parts()["bench"]) == ("ring_nand2" in cells)
