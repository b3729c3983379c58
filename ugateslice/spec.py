"""The specification's list of parts: every cell, structure, study and fault the plan names.

Sources: the plan's requirements (section 1), cells (section 5), structures (section 10) and
sign-off faults (section 12). tests/test_spec_list.py holds this list against the sign-off
configuration and signoff/pending: each part is built (listed in the configuration) or has a
pending row `unbuilt:KIND:NAME` with its reason, and no pending row stands for a built part.
"""
from __future__ import annotations

GATES = ["nand2", "nor2", "aoi21", "oai21", "nand3", "nand4", "nor3", "nor4", "aoi22", "oai22", "aoi211"]

CELLS = [f"ugs_{g}_1" for g in GATES] + [
    "ugs_rslatch_a", "ugs_rslatch_b", "ugs_dffsr_a", "ugs_dffsr_b",
    # helpers the structures need (section 5): inverter and buffer; the enable NAND is ugs_nand2_1
    "ugs_inv_1", "ugs_buf_1",
]

# structures of R4 (section 10, 11): a ring column per gate type, the chain, the late-transition
# detector with its delay line, the padded die
STRUCTURES = [f"ring_{g}" for g in GATES] + ["chain", "delay_line", "ltd", "die"]

# faults of A3, A5-A7 (section 12)
FAULTS = ["aoi21_inputs_swapped", "rslatch_cut", "delay_reversed", "ring_even", "lef_off_track", "no_temp"]

# views and studies that each built cell or the library owes (sections 6, 8, 9)
STUDIES = ["liberty", "kit_compare", "metastability", "predictions"]
