from __future__ import annotations

from dataclasses import dataclass

from .circuits.dff import FlipFlop
from .liberty.logic import FunctionError, all_states, evaluate, sr_latch


class VectorError(ValueError):
    """A slice that the sequence writer cannot read, or a sequence that breaks its rules."""


# ---- WALKS ----
# Input states of a sequential slice as a cycle from the power-up state (every input low).
# Each step changes one input, and set and clear are released one at a time.

# (set, reset) of the set-reset latch, both active low
LATCH_WALK = (
    (0, 0),   # both low: Q = Q_N = 1
    (0, 1),   # reset released first: set
    (1, 1),   # hold 1
    (1, 0),   # reset from 1
    (1, 1),   # hold 0
    (0, 1),   # set from 0
    (0, 0),   # both low, entered from 1
    (1, 0),   # set released first: reset
    (0, 0),   # both low, entered from 0
)

# (D, CLK, SET_N, RESET_N) of the flip-flop
FLIP_FLOP_WALK = (
    (0, 0, 0, 0),   # both low: Q = Q_N = 1
    (0, 0, 0, 1),   # clear released first: set
    (0, 0, 1, 1),   # hold 1
    (0, 0, 1, 0),   # clear from 1
    (0, 0, 1, 1),   # hold 0
    (1, 0, 1, 1),   # D rises while CLK is low
    (1, 1, 1, 1),   # clocked from 0 to 1
    (0, 1, 1, 1),   # D falls while CLK is high
    (0, 0, 1, 1),   # hold 1
    (0, 1, 1, 1),   # clocked from 1 to 0
    (1, 1, 1, 1),   # D rises while CLK is high
    (1, 0, 1, 1),   # hold 0
    (1, 0, 0, 1),   # set from 0
    (1, 0, 1, 1),   # hold 1
    (0, 0, 1, 1),   # D falls while CLK is low
    (0, 0, 1, 0),   # clear from 1
    (0, 0, 0, 0),   # both low, entered from 0
    (0, 0, 1, 0),   # preset released first: clear
    (0, 0, 0, 0),   # both low, entered from 0
)


@dataclass(frozen=True)
class Slice:
    cell: str
    inputs: tuple[str, ...]
    walk: tuple[tuple[int, ...], ...] | None = None    # None for a combinational slice
    released_together: tuple[str, str] | None = None    # set and clear, never released in one step

    @property
    def sequential(self) -> bool:
        return self.walk is not None


def gray(inputs: int) -> list[tuple[int, ...]]:
    """Every input state once, one input changing per step, from all low and back to it."""
    codes = [i ^ (i >> 1) for i in range(2 ** inputs)]
    return [tuple((code >> bit) & 1 for bit in range(inputs)) for code in codes]


def read_slice(cell: str, circuit) -> Slice:
    """The slice's inputs and walk, from its pins and function."""
    if isinstance(circuit, FlipFlop):
        names = [p.name for p in circuit.pins if p.direction == "input"]
        roles = (circuit.next_state, circuit.clocked_on, circuit.preset, circuit.clear)
        if sorted(roles) != sorted(names):
            raise VectorError(f"{cell}: flip-flop pins {', '.join(roles)} are not its inputs {', '.join(names)}")
        return Slice(cell, roles, FLIP_FLOP_WALK, (circuit.preset, circuit.clear))

    pins = getattr(circuit, "pins", None)
    function = getattr(circuit, "function", None)
    if not pins or not isinstance(function, dict):
        raise VectorError(f"{cell}: no pins or no function to write a sequence from")
    bad = [p.name for p in pins if p.direction not in ("input", "output")]
    if bad:
        raise VectorError(f"{cell}: pins {', '.join(bad)} are neither input nor output")
    inputs = [p.name for p in pins if p.direction == "input"]
    outputs = [p.name for p in pins if p.direction == "output"]
    if not inputs or not outputs or set(function) != set(outputs):
        raise VectorError(f"{cell}: function of {sorted(function)} does not match outputs {outputs}")
    try:
        latch = sr_latch(inputs, outputs, function)
        if latch is not None:
            return Slice(cell, (latch.set_pin, latch.reset_pin), LATCH_WALK, (latch.set_pin, latch.reset_pin))
        for out in outputs:
            for state in all_states(inputs):
                evaluate(function[out], state)
    except FunctionError as exc:
        raise VectorError(f"{cell}: cannot read its function: {exc}") from None
    return Slice(cell, tuple(inputs))


# ---- SEQUENCE ----

def sequence(slices: list[Slice]) -> list[str]:
    """One step a vector, each naming the inputs that change there as PIN_i=value.

    The first vector names every input low, because signoff starts its transient from the
    first vector's operating point and the walks start from power-up. After it every slice
    moves at every step, a combinational slice to its next Gray state and a sequential one to
    its walk's next state. The sequence lasts one turn of the longest cycle, and shorter cycles
    repeat.
    """
    cycles = [list(s.walk[1:]) if s.sequential else gray(len(s.inputs))[1:] + [gray(len(s.inputs))[0]]
              for s in slices]
    length = max(len(c) for c in cycles)
    current = [tuple([0] * len(s.inputs)) for s in slices]
    vectors = [" ".join(f"{pin}_{i}=0" for i, s in enumerate(slices) for pin in s.inputs)]
    for step in range(length):
        changes = []
        for i, (s, cycle) in enumerate(zip(slices, cycles)):
            state = cycle[step % len(cycle)]
            changes += [f"{pin}_{i}={value}" for pin, old, value in zip(s.inputs, current[i], state) if old != value]
            current[i] = state
        vectors.append(" ".join(changes))
    return vectors


def traces_of(array: str, slices: list[Slice], vectors: list[str]) -> list[list[tuple[int, ...]]]:
    """Each slice's input states, from power-up (all low) through every vector."""
    where = {f"{pin}_{i}": (i, k) for i, s in enumerate(slices) for k, pin in enumerate(s.inputs)}
    states = [[tuple([0] * len(s.inputs))] for s in slices]
    for step, vector in enumerate(vectors, start=1):
        current = [list(trace[-1]) for trace in states]
        seen = set()
        for item in vector.split():
            name, _, value = item.partition("=")
            if name not in where or value not in ("0", "1"):
                raise VectorError(f"{array} step {step}: cannot read '{item}'")
            if name in seen:
                raise VectorError(f"{array} step {step}: {name} is set twice")
            seen.add(name)
            i, k = where[name]
            current[i][k] = int(value)
        for trace, state in zip(states, current):
            trace.append(tuple(state))
    return states


def check(array: str, slices: list[Slice], vectors: list[str]) -> None:
    """Refuse a sequence that breaks a rule or leaves part of a slice's function unjudged."""
    if not vectors:
        raise VectorError(f"{array}: the sequence is empty")
    traces = traces_of(array, slices, vectors)
    for i, (s, trace) in enumerate(zip(slices, traces)):
        for step, (before, after) in enumerate(zip(trace, trace[1:]), start=1):
            moved = [pin for pin, a, b in zip(s.inputs, before, after) if a != b]
            if s.released_together and set(s.released_together) <= set(moved) and \
                    all(after[s.inputs.index(p)] == 1 for p in s.released_together):
                raise VectorError(f"{array} step {step}: slice {i} ({s.cell}) releases "
                                  f"{' and '.join(s.released_together)} together, a race the model does not predict")
            if len(moved) > 1:
                raise VectorError(f"{array} step {step}: slice {i} ({s.cell}) changes {', '.join(moved)} at once")
    for i, (s, trace) in enumerate(zip(slices, traces)):
        if s.sequential:
            walk = list(s.walk)
            if not any(trace[k:k + len(walk)] == walk for k in range(1, len(trace) - len(walk) + 1)):
                raise VectorError(f"{array}: slice {i} ({s.cell}) never walks its whole sequence of "
                                  f"{len(walk) - 1} steps")
        else:
            missing = [row for row in gray(len(s.inputs)) if row not in trace[1:]]
            if missing:
                rows = ", ".join(" ".join(f"{p}={v}" for p, v in zip(s.inputs, row)) for row in missing)
                raise VectorError(f"{array}: slice {i} ({s.cell}) misses rows {rows}")


# ---- CONFIGURATION ----

def arrays(cells: dict, columns: dict, rows: dict) -> dict[str, list[Slice]]:
    """The slices of every column and row, bottom to top or left to right."""
    read = {}

    def slice_of(array: str, cell: str) -> Slice:
        if cell not in cells:
            raise VectorError(f"{array}: {cell} is no cell of the library")
        if cell not in read:
            read[cell] = read_slice(cell, cells[cell]())
        return read[cell]

    found = {name: [slice_of(name, cell)] * copies for name, (cell, copies) in columns.items()}
    found |= {name: [slice_of(name, cell) for cell, _ in slices] for name, slices in rows.items()}
    return found


def toml(generator: str, sequences: dict[str, list[str]]) -> str:
    lines = [f"# Generated by {generator}; do not edit: `make views` writes it to build/views and "
             "`make update-views` copies it here."]
    for name, vectors in sequences.items():
        lines += ["", "[[cell]]", f'name = "{name}"', "vectors = ["]
        lines += [f'  "{v}",' for v in vectors]
        lines.append("]")
    return "\n".join(lines) + "\n"


def write(cells: dict, columns: dict, rows: dict, generator: str = "ugateslice.vectors") -> str:
    """The [[cell]] entries with each array's sequence, each checked before anything is written."""
    sequences = {}
    for name, slices in arrays(cells, columns, rows).items():
        vectors = sequence(slices)
        check(name, slices, vectors)
        sequences[name] = vectors
    return toml(generator, sequences)
