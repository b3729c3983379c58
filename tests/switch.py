from __future__ import annotations

from ugateslice import kit

STEPS = 200      # net updates before a settle counts as oscillating


class SettleError(RuntimeError):
    """Nets that keep changing, or a net driven to both rails."""


def _conducts(model: str, gate: int | None) -> bool | None:
    """True when on, False when off, None when the gate is unknown."""
    if gate is None:
        return None
    return gate == 1 if model == kit.NMOS else gate == 0


def _reach(start: str, devices, values, sure: bool) -> set[str]:
    """Nets joined to `start` through devices that are on (sure) or may be on."""
    seen, todo = {start}, [start]
    while todo:
        net = todo.pop()
        for _, model, t in devices:
            on = _conducts(model, values.get(t["gate"]))
            if on is False or (sure and on is None):
                continue
            for a, b in ((t["drain"], t["source"]), (t["source"], t["drain"])):
                if a == net and b not in seen and b not in ("VDD", "VSS"):
                    seen.add(b)
                    todo.append(b)
    return seen


def level(net: str, devices, values) -> int | None:
    """1 or 0 where only one rail can reach the net; the held value where none can; None otherwise."""
    high_sure, high_maybe = net in _reach("VDD", devices, values, True), net in _reach("VDD", devices, values, False)
    low_sure, low_maybe = net in _reach("VSS", devices, values, True), net in _reach("VSS", devices, values, False)
    if high_sure and low_sure:
        raise SettleError(f"{net} is driven to both rails")
    if high_sure and not low_maybe:
        return 1
    if low_sure and not high_maybe:
        return 0
    if not high_maybe and not low_maybe:
        return values.get(net)
    return None


def settle(devices, inputs: dict[str, int], state: dict[str, int | None] | None = None) -> dict[str, int | None]:
    """Switch-level settling of a netlist: one net changes at a time, in name order, until none does."""
    values = dict(state or {}) | inputs | {"VDD": 1, "VSS": 0}
    nets = sorted({t[k] for _, _, t in devices for k in ("drain", "source")} - {"VDD", "VSS"} - set(inputs))
    for _ in range(STEPS):
        for net in nets:
            new = level(net, devices, values)
            if new != values.get(net):
                values[net] = new
                break
        else:
            return values
    raise SettleError(f"nets still change after {STEPS} updates")
