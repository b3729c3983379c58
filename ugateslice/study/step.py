from __future__ import annotations

import sys

from ..liberty import characterise as ch
from ..liberty import decks, extracted, logic
from ..sim import ngspice

CELL = "ugs_nand2_1"
CORNER = "typ_1p20V_27C"
REFERENCE_STEP_S = 0.5e-12
REFERENCE_FINE_STEPS = 400


def arc_values(max_step_s: float, fine_steps: int, name: str) -> dict[str, float]:
    corner = ngspice.corners()[CORNER]
    header = ngspice.models_header(corner)
    net = extracted.read(CELL)
    path = str(net.path.resolve())
    a = logic.arcs(["A", "B"], "Y", "!(A & B)")[0]
    drive = ngspice.run(decks.drive(CELL, path, net.ports, ["A", "B"], "Y", [a], corner.vdd),
                        corner.temp, f"step/{name}/drive", header).values
    slews_ns, loads_pf = ch.grid()
    saved = decks.MAX_STEP_S, decks.FINE_STEPS
    decks.MAX_STEP_S, decks.FINE_STEPS = max_step_s, fine_steps
    try:
        deck, _ = decks.arc(CELL, path, net.ports, ["A", "B"], "Y", a, [x * 1e-9 for x in slews_ns],
                            [x * 1e-12 for x in loads_pf], [drive["k_a_0_f"]], [drive["k_a_0_r"]],
                            net.wiring_f("Y"), corner.vdd)
    finally:
        decks.MAX_STEP_S, decks.FINE_STEPS = saved
    result = ngspice.run(deck, corner.temp, f"step/{name}/arc_A", header)
    print(f"{name}: {result.transients} transients, {result.cpu_s:.1f} CPU s")
    return result.values


def main() -> int:
    try:
        normal = arc_values(decks.MAX_STEP_S, decks.FINE_STEPS, "normal")
        reference = arc_values(REFERENCE_STEP_S, REFERENCE_FINE_STEPS, "reference")
    except (ngspice.RunError, extracted.NetlistError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"{CELL} pin A at {CORNER}, 49 points, both edges: maximum step {decks.MAX_STEP_S * 1e12:g} ps "
          f"against {REFERENCE_STEP_S * 1e12:g} ps")
    for kind, label in (("cell_", "delay"), ("_transition_", "slew")):
        diffs = [abs(normal[k] - reference[k]) for k in normal if kind in k]
        print(f"{label}: largest difference {max(diffs) * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
