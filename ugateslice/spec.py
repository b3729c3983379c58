from __future__ import annotations

GATES = ["nand2", "nor2", "aoi21", "oai21", "nand3", "nand4", "nor3", "nor4", "aoi22", "oai22", "aoi211"]

# leaf cells, then the helpers of the structures (the enable NAND is ugs_nand2_1)
CELLS = [f"ugs_{g}_1" for g in GATES] + [
    "ugs_rslatch_a", "ugs_rslatch_b", "ugs_dffsr_a", "ugs_dffsr_b",
    "ugs_inv_1", "ugs_buf_1",
]

# shuttle structures
STRUCTURES = [f"ring_{g}" for g in GATES] + ["chain", "delay_line", "ltd", "die"]

# planted faults
FAULTS = ["aoi21_inputs_swapped", "rslatch_cut", "delay_reversed", "ring_even", "lef_off_track", "no_temp"]

# views and studies owed by the library
STUDIES = ["liberty", "kit_compare", "metastability", "predictions"]
