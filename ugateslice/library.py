"""The library's cells and columns: the one list every writer and the configuration test read."""
from __future__ import annotations

from .circuits import gates

CELLS = {
    "ugs_nand2_1": gates.nand2,
    "ugs_nor2_1": gates.nor2,
}

# two-slice columns: the slice and its MX mirror stacked, so the abutment of slices is judged
COLUMNS = {
    "ugs_col2_nand2": ("ugs_nand2_1", 2),
    "ugs_col2_nor2": ("ugs_nor2_1", 2),
}
