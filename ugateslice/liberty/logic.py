from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class FunctionError(ValueError):
    """A Verilog function expression this module cannot evaluate."""


def _tokens(expr: str) -> list[str]:
    out, pos = [], 0
    while pos < len(expr.rstrip()):
        m = TOKEN.match(expr, pos)
        if not m:
            raise FunctionError(f"cannot read '{expr}' at '{expr[pos:]}'")
        out.append(m.group(1) or m.group(2))
        pos = m.end()
    return out


def evaluate(expr: str, values: dict[str, int]) -> int:
    """A Verilog expression of !, &, ^, | (in that precedence) and parentheses, for 0/1 inputs."""
    tokens = _tokens(expr)
    pos = 0

    def take(expected: str | None = None) -> str:
        nonlocal pos
        if pos >= len(tokens) or (expected and tokens[pos] != expected):
            raise FunctionError(f"cannot read '{expr}': expected {expected or 'more'}")
        pos += 1
        return tokens[pos - 1]

    def peek() -> str | None:
        return tokens[pos] if pos < len(tokens) else None

    def unary() -> int:
        tok = take()
        if tok == "!":
            return 1 - unary()
        if tok == "(":
            value = either()
            take(")")
            return value
        if tok not in values:
            raise FunctionError(f"'{expr}' names {tok}, which is no input")
        return int(bool(values[tok]))

    def both() -> int:
        value = unary()
        while peek() == "&":
            take()
            value &= unary()
        return value

    def differ() -> int:
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either() -> int:
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    value = either()
    if pos != len(tokens):
        raise FunctionError(f"cannot read '{expr}': '{tokens[pos]}' is left over")
    return value


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    negative: bool                      # negative unate: the output falls as the pin rises
    states: tuple[dict[str, int], ...]  # side-input states that let the pin switch the output


def arcs(inputs: list[str], output: str, expr: str) -> list[Arc]:
    found = []
    for pin in inputs:
        side = [p for p in inputs if p != pin]
        states, senses = [], set()
        for bits in itertools.product((0, 1), repeat=len(side)):
            state = dict(zip(side, bits))
            low = evaluate(expr, state | {pin: 0})
            high = evaluate(expr, state | {pin: 1})
            if low != high:
                states.append(state)
                senses.add(high < low)
        if not states:
            continue
        if len(senses) != 1:
            raise FunctionError(f"{pin} -> {output} of '{expr}' is not unate; such arcs are not characterised")
        found.append(Arc(pin, output, senses.pop(), tuple(states)))
    return found


def when(state: dict[str, int]) -> str:
    """The Liberty condition of a state, empty where there is no side input, so a one-input cell's
    groups carry no `when`."""
    return " & ".join(p if v else f"!{p}" for p, v in state.items())


def all_states(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


@dataclass(frozen=True)
class SRLatch:
    set_pin: str        # active low; drives q high
    reset_pin: str      # active low; drives qn high
    q: str
    qn: str


def sr_latch(inputs: list[str], outputs: list[str], function: dict[str, str]) -> SRLatch | None:
    """The cross-coupled NAND2 pair, read from its functions; None for a cell without feedback."""
    feedback = [o for o in outputs if set(_tokens(function[o])) & set(outputs)]
    if not feedback:
        return None
    if len(inputs) != 2 or len(outputs) != 2 or len(feedback) != 2:
        raise FunctionError(f"outputs {', '.join(outputs)} feed back, and only the NAND2 set-reset latch is "
                            "characterised")
    found = {}
    for out, other in ((outputs[0], outputs[1]), (outputs[1], outputs[0])):
        pins = [p for p in inputs if p in _tokens(function[out])]
        if len(pins) != 1:
            raise FunctionError(f"{out} = '{function[out]}' is not a NAND of one input and {other}")
        pin = pins[0]
        for a, b in itertools.product((0, 1), repeat=2):
            if evaluate(function[out], {pin: a, other: b}) != 1 - (a & b):
                raise FunctionError(f"{out} = '{function[out]}' is not !({pin} & {other})")
        found[out] = pin
    q, qn = outputs
    if found[q] == found[qn]:
        raise FunctionError(f"{q} and {qn} are set by the same input {found[q]}")
    return SRLatch(found[q], found[qn], q, qn)
