from __future__ import annotations

from dataclasses import dataclass, field

from .. import kit


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "n" or "p"
    drain: str
    gate: str
    source: str
    w_nm: int
    l_nm: int

    @property
    def model(self) -> str:
        return kit.NMOS if self.kind == "n" else kit.PMOS

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str       # input, output
    track: int           # Metal2 port track of the slice
    via_wide: bool = False   # the via's Metal1 end caps beside it, not above and below


@dataclass
class Circuit:
    """A leaf cell.

    Row plan: `gates` lists the poly columns left to right (None for a diffusion break).
    `nrow` and `prow` alternate S/D nets and device names: net, dev, net, dev, ..., net,
    with '|' for a break. `function` is the Verilog expression of each output.
    """
    name: str
    pins: list[Pin]
    devices: list[Device]
    gates: list[str | None]
    nrow: list[str]
    prow: list[str]
    function: dict[str, str]
    sites: int
    routes: object = None          # callable(geometry) -> list of (layer, x0, y0, x1, y1, net)
    # gate column -> (contact centre offset from the gate or None for the centre of its pin's
    # track, centre y or None for the gate-contact row, True where the Metal1 end caps stand
    # above and below the contact rather than beside it)
    pads: dict[int, tuple[int | None, int | None, bool]] = field(default_factory=dict)
    # ("n" or "p", S/D column) -> nm by which that column's contact and Metal1 stop short of the
    # row's edge at the gap, leaving a lane there for a route of another net
    trim: dict[tuple[str, int], int] = field(default_factory=dict)
    col0: int | None = None       # x of the first S/D column, where centring leaves no track for a pin
    pin_y: object = None          # callable(geometry) -> {pin: via centre y (nm)}, by default the gate-contact row

    @property
    def ports(self) -> list[str]:
        return [p.name for p in self.pins] + ["VDD", "VSS"]

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(f"{self.name}: no device {name}")
