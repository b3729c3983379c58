from __future__ import annotations

from dataclasses import dataclass

from .. import kit
from .gates import nand3
from .netlist import Device

# The first stage: (output, its feedback input, the other two inputs from VSS upwards). The
# feedback input is the output of the gate's partner in the cross-coupled pair g1/g2 or g3/g4.
FIRST_STAGE = [
    ("g1", "g2", ("SET_N", "g4")),
    ("g2", "g1", ("RESET_N", "CLK")),
    ("g3", "g4", ("g2", "CLK")),
    ("g4", "g3", ("RESET_N", "D")),
]
# The output latch is the same in both configurations. Preset or clear sits next to VSS and the
# feedback, which arrives last after a clock edge, next to the output.
OUTPUT_STAGE = [
    ("Q", ("SET_N", "g2", "Q_N")),
    ("Q_N", ("RESET_N", "g3", "Q")),
]
CONFIGURATIONS = ("a", "b")
NAND3_INPUTS = ("A", "B", "C")      # ugs_nand3_1's inputs from VSS upwards


@dataclass(frozen=True)
class Signal:
    name: str
    direction: str                   # input, output


@dataclass(frozen=True)
class Gate:
    name: str                        # g1 to g6
    output: str
    stack: tuple[str, str, str]      # input nets from the nMOS next to VSS up to the one next to the output


@dataclass(frozen=True)
class FlipFlop:
    """A positive-edge D flip-flop with active-low preset and clear, of six ugs_nand3_1 gates."""
    name: str
    configuration: str
    pins: tuple[Signal, ...]
    gates: tuple[Gate, ...]
    devices: tuple[Device, ...]
    clocked_on: str = "CLK"
    next_state: str = "D"
    preset: str = "SET_N"            # active low
    clear: str = "RESET_N"           # active low

    @property
    def ports(self) -> list[str]:
        return [p.name for p in self.pins] + ["VDD", "VSS"]

    @property
    def function(self) -> dict[str, str]:
        return {}

    def gate(self, name: str) -> Gate:
        for g in self.gates:
            if g.name == name:
                return g
        raise KeyError(f"{self.name}: no gate {name}")


def stacks(configuration: str) -> list[Gate]:
    """The six gates of configuration A or B.

    A puts each first-stage feedback input on the nMOS next to VSS, with the two devices that
    are on while data and clock are high stacked above it as a double cascode. B moves the
    feedback input next to the output and keeps the other two in their order.
    """
    if configuration not in CONFIGURATIONS:
        raise ValueError(f"flip-flop configuration '{configuration}': there are only {', '.join(CONFIGURATIONS)}")
    gates = []
    for k, (output, feedback, others) in enumerate(FIRST_STAGE, start=1):
        stack = (feedback, *others) if configuration == "a" else (*others, feedback)
        gates.append(Gate(f"g{k}", output, stack))
    for k, (output, stack) in enumerate(OUTPUT_STAGE, start=len(FIRST_STAGE) + 1):
        gates.append(Gate(f"g{k}", output, stack))
    return gates


def dffsr(configuration: str, name: str | None = None) -> FlipFlop:
    """The netlist: each gate is a copy of ugs_nand3_1's devices with its nets renamed."""
    gates = stacks(configuration)
    cell = nand3()
    devices = []
    for g in gates:
        nets = dict(zip(NAND3_INPUTS, g.stack)) | {"Y": g.output, "VDD": "VDD", "VSS": "VSS",
                                                  "n1": f"{g.name}_n1", "n2": f"{g.name}_n2"}
        for d in cell.devices:
            devices.append(Device(f"{g.name.upper()}_{d.name}", d.kind, nets[d.drain], nets[d.gate],
                                  nets[d.source], d.w_nm, d.l_nm))
    pins = tuple(Signal(n, "input") for n in ("D", "CLK", "SET_N", "RESET_N")) + \
        tuple(Signal(n, "output") for n in ("Q", "Q_N"))
    return FlipFlop(name or f"ugs_dffsr_{configuration}", configuration, pins, tuple(gates), tuple(devices))


def dffsr_a() -> FlipFlop:
    return dffsr("a")


def dffsr_b() -> FlipFlop:
    return dffsr("b")


def read_stacks(devices: list[tuple[str, str, dict[str, str]]], outputs: list[str]) -> dict[str, tuple[str, ...]]:
    """Each output's nMOS stack in a netlist, as gate nets from the device at VSS up to the one at the output.

    `devices` are (name, model, terminals) as the netlist reader gives them. A series node must
    join exactly two nMOS, so a chain that branches or never reaches VSS is refused.
    """
    nmos = [(name, t) for name, model, t in devices if model == kit.NMOS]
    found = {}
    for output in outputs:
        chain, node, came = [], output, None
        while node != "VSS":
            touching = [(name, t) for name, t in nmos if node in (t["drain"], t["source"]) and name != came]
            if len(touching) != 1 or len(chain) > len(NAND3_INPUTS):
                raise ValueError(f"the nMOS chain of {output} branches or breaks at {node} "
                                 f"({len(touching)} further devices there)")
            came, t = touching[0]
            chain.append(t["gate"])
            node = t["source"] if t["drain"] == node else t["drain"]
        found[output] = tuple(reversed(chain))
    return found
