from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..liberty.logic import FunctionError, evaluate

STAGES = 20                 # stages of the gate under test; with the enable the loop has 21
DIVIDER_BITS = 6            # divide by 64
PORTS = ("EN", "SET_N", "RESET_N", "RING", "OUT", "VDD", "VSS")
ENABLE_CELL = "ugs_nand2_1"
TAP_CELL = "ugs_inv_1"
BUFFER_CELL = "ugs_buf_1"
DIVIDER_CELL = "ugs_dffsr_a"
# The enable's loop input takes A, as every stage does, and EN takes B.
ENABLE_LOOP_PIN, ENABLE_PIN = "A", "B"


class RingError(ValueError):
    """A ring that cannot oscillate or be wired as asked. The message names the ring and the cause."""


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict[str, str]        # the cell's port -> the column's net
    role: str                   # stage, enable, tap, divider, buffer


@dataclass(frozen=True)
class Ring:
    """A ring-oscillator column: the loop of stages and enable, the tap, the divider and the output buffer."""
    name: str
    gate: str                   # the cell under test
    switching: str              # its input that the loop drives
    ties: dict[str, int]        # its side inputs and their levels
    instances: tuple[Instance, ...]
    inverting: int              # inverting stages in the loop

    ports = PORTS

    @property
    def loop(self) -> list[Instance]:
        return [i for i in self.instances if i.role in ("stage", "enable")]

    @property
    def divider(self) -> list[Instance]:
        return [i for i in self.instances if i.role == "divider"]

    def instance(self, name: str) -> Instance:
        for i in self.instances:
            if i.name == name:
                return i
        raise KeyError(f"{self.name}: no instance {name}")


def _pins(circuit, direction: str) -> list[str]:
    return [p.name for p in circuit.pins if p.direction == direction]


def _output(circuit) -> str:
    outs = _pins(circuit, "output")
    if len(outs) != 1:
        raise RingError(f"{circuit.name}: a ring stage needs one output, it has {len(outs)}")
    return outs[0]


def inverts(circuit, switching: str, ties: dict[str, int]) -> bool:
    """True when, with the side inputs at `ties`, the output is the complement of `switching`."""
    out = _output(circuit)
    try:
        low = evaluate(circuit.function[out], {**ties, switching: 0})
        high = evaluate(circuit.function[out], {**ties, switching: 1})
    except FunctionError as exc:
        raise RingError(f"{circuit.name}: cannot read its function: {exc}") from None
    return (low, high) == (1, 0)


def non_controlling(circuit, switching: str) -> dict[str, int]:
    """Levels of the side inputs at which the output inverts `switching`, read from the function.

    The side states are tried from all low upwards, and the first that inverts is taken.
    """
    inputs = _pins(circuit, "input")
    if switching not in inputs:
        raise RingError(f"{circuit.name}: {switching} is no input (inputs {', '.join(inputs)})")
    sides = [p for p in inputs if p != switching]
    for levels in itertools.product((0, 1), repeat=len(sides)):
        ties = dict(zip(sides, levels))
        if inverts(circuit, switching, ties):
            return ties
    raise RingError(f"{circuit.name}: no level of {', '.join(sides)} lets {switching} invert the output")


def ring(name: str, gate, cells: dict, stages: int = STAGES, switching: str | None = None,
         ties: dict[str, int] | None = None) -> Ring:
    """The column's circuit: `stages` copies of `gate` and the enable in one loop, tapped into the divider.

    `cells` maps a library cell name to its circuit. The switching input is the gate's first
    input unless named. Side inputs take the levels that `non_controlling` reads from the
    function unless given, and given levels must let the switching input invert the output.
    """
    enable, tap, buffer, flop = (cells[c] for c in (ENABLE_CELL, TAP_CELL, BUFFER_CELL, DIVIDER_CELL))
    # The first input (A of NAND2 and NOR2) is the series device at the rail, so each of its edges
    # also moves the stack's inner node. It is the arc that the kit comparison reads.
    switching = switching or _pins(gate, "input")[0]
    found = non_controlling(gate, switching)
    ties = found if ties is None else dict(ties)
    if set(ties) != set(found):
        raise RingError(f"{name}: ties {sorted(ties)} must name exactly the side inputs {sorted(found)} of {gate.name}")
    for pin, level in ties.items():
        if level not in (0, 1):
            raise RingError(f"{name}: {pin} tied to {level}, a tie is 0 or 1")
    if not inverts(gate, switching, ties):
        levels = ", ".join(f"{p} = {v}" for p, v in sorted(ties.items()))
        raise RingError(f"{name}: with {levels} the output of {gate.name} does not follow {switching}; "
                        "a side input is at its controlling level")
    enable_ties = non_controlling(enable, ENABLE_LOOP_PIN)
    if set(enable_ties) != {ENABLE_PIN} or enable_ties[ENABLE_PIN] != 1:
        raise RingError(f"{name}: the enable {enable.name} must pass the loop while {ENABLE_PIN} (EN) is high")

    rail = {0: "VSS", 1: "VDD"}
    out = _output(gate)
    instances = []
    # ---- LOOP ----
    for k in range(1, stages + 1):
        nets = {switching: "RING" if k == 1 else f"s{k - 1}", out: f"s{k}", "VDD": "VDD", "VSS": "VSS"}
        nets |= {pin: rail[level] for pin, level in ties.items()}
        instances.append(Instance(f"stage{k}", gate.name, nets, "stage"))
    instances.append(Instance("enable", enable.name, {ENABLE_LOOP_PIN: f"s{stages}", ENABLE_PIN: "EN",
                                                      _output(enable): "RING", "VDD": "VDD", "VSS": "VSS"},
                              "enable"))

    # ---- TAP AND DIVIDER ----
    tap_in = _pins(tap, "input")
    if len(tap_in) != 1:
        raise RingError(f"{name}: the tap {tap.name} needs one input, it has {len(tap_in)}")
    instances.append(Instance("tap", tap.name, {tap_in[0]: "RING", _output(tap): "clk0", "VDD": "VDD",
                                                "VSS": "VSS"}, "tap"))
    for k in range(DIVIDER_BITS):
        clock = "clk0" if k == 0 else f"qn{k - 1}"
        q = f"q{k}" if k < DIVIDER_BITS - 1 else "q_last"
        nets = {flop.next_state: f"qn{k}", flop.clocked_on: clock, flop.preset: "SET_N", flop.clear: "RESET_N",
                "Q": q, "Q_N": f"qn{k}", "VDD": "VDD", "VSS": "VSS"}
        instances.append(Instance(f"div{k}", flop.name, nets, "divider"))
    buf_in = _pins(buffer, "input")
    if len(buf_in) != 1:
        raise RingError(f"{name}: the buffer {buffer.name} needs one input, it has {len(buf_in)}")
    instances.append(Instance("outbuf", buffer.name, {buf_in[0]: "q_last", _output(buffer): "OUT",
                                                      "VDD": "VDD", "VSS": "VSS"}, "buffer"))

    for inst in instances:
        ports = cells[inst.cell].ports
        if set(inst.nets) != set(ports):
            raise RingError(f"{name}: {inst.name} joins {sorted(inst.nets)}, {inst.cell} has ports {ports}")

    count = loop_inversions(name, instances, cells, switching, ties)
    if count % 2 == 0:
        raise RingError(f"{name}: the loop has {count} inverting stages, an even count, so it settles and "
                        "never oscillates")
    return Ring(name, gate.name, switching, dict(ties), tuple(instances), count)


def loop_inversions(name: str, instances: list[Instance], cells: dict, switching: str,
                    ties: dict[str, int]) -> int:
    """Inverting stages met once round the loop from RING back to RING, read from each cell's function."""
    by_input: dict[str, list[Instance]] = {}
    for inst in instances:
        if inst.role in ("stage", "enable"):
            pin = switching if inst.role == "stage" else ENABLE_LOOP_PIN
            by_input.setdefault(inst.nets[pin], []).append(inst)
    net, count, seen = "RING", 0, set()
    while True:
        nexts = by_input.get(net, [])
        if len(nexts) != 1:
            raise RingError(f"{name}: the loop net {net} drives {len(nexts)} loop stages, not one")
        inst = nexts[0]
        if inst.name in seen:
            raise RingError(f"{name}: the loop passes {inst.name} twice before it returns to RING")
        seen.add(inst.name)
        circuit = cells[inst.cell]
        if inst.role == "stage":
            side = ties
            pin = switching
        else:
            side = {ENABLE_PIN: 1}
            pin = ENABLE_LOOP_PIN
        count += inverts(circuit, pin, side)
        net = inst.nets[_output(circuit)]
        if net == "RING":
            return count
