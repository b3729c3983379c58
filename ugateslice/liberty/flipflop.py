from __future__ import annotations

import statistics
from dataclasses import dataclass, field

from ..sim.ngspice import Deck
from . import decks

# ---- CONSTRAINT RULE ----
# A constraint is the least offset at which the flip-flop still works: its later output crosses
# 50% within PUSHOUT of the settled delay, and both outputs end within REACHED of their rails.
# A removal works while both outputs stay within REACHED of the asserted state throughout.
PUSHOUT = 0.10
REACHED = 0.10
HALVINGS = 12
CONSTRAINT_SLEWS = (0, 1, 6)    # entries of the delay grid's slews, so entry 1 is the specify point
SETTLED_MARGIN_S = 1e-9         # the working end: the two edges this far apart beyond their half ramps
OUTPUT_WINDOW_S = 3e-9          # a trial runs on this long after its last ramp: at the slow corner Q_N of B falls 1.06 ns after CLK
PREPARE_SETTLE_S = 1e-9         # after an edge that only prepares the stored value
QUIET_S = 1e-9                  # a window in which only charge is measured
PREPARE_SLEW_S = 400e-12        # edges that only prepare a state, as the latch's
PROBE_WINDOW_S = 30e-9          # a probe's window after its edge, as the latch's
# A flip-flop's energy windows last at least 30 ns. At 125 C, 10 ns after CLK stored 0 the supply
# still drew 25.5 nA against the state's 14.8 nA of leakage, past the 10 nA that section 8 allows.
MIN_WINDOW_S = 30e-9
PIN_WINDOW_S = MIN_WINDOW_S
LEAKAGE_S = 100e-6              # a leakage state's hold before its power is read (within 2% of 1 ms's)


class FlipFlopError(RuntimeError):
    """A flip-flop that cannot be characterised; the message names cell, pin, edge and corner."""


@dataclass(frozen=True)
class FlipFlopPins:
    clock: str                   # rising edge
    data: str
    q: str
    qn: str
    clear: str                   # active low
    preset: str | None = None    # active low
    ties: tuple[tuple[str, int], ...] = ()        # inputs held at a level throughout
    follows: tuple[tuple[str, bool], ...] = ()    # inner nets at Q's level (True) or Q_N's while CLK is high
    both_qn: int = 1             # Q_N with preset and clear asserted together (Q is high)

    @property
    def inputs(self) -> list[str]:
        return [self.data, self.clock] + ([self.preset] if self.preset else []) + [self.clear]


# ---- WAVEFORMS ----

class Wave:
    """A piecewise-linear source built edge by edge, in time order."""

    def __init__(self, level: float):
        self.points = [(0.0, level)]

    @property
    def level(self) -> float:
        return self.points[-1][1]

    def to(self, start: float, ramp: float, level: float) -> None:
        if start <= self.points[-1][0]:
            raise ValueError(f"an edge at {start:.4g} s does not follow the last point at {self.points[-1][0]:.4g} s")
        self.points += [(start, self.level), (start + ramp, level)]

    def pulse(self, start: float, ramp: float, width: float, level: float) -> None:
        """A pulse to `level` whose 50% points lie `width` apart, a triangle when width < ramp."""
        base = self.level
        if width >= ramp:
            self.to(start, ramp, level)
            if width > ramp:
                self.to(start + width, ramp, base)
            else:
                self.points.append((start + 2 * ramp, base))
            return
        peak = base + (level - base) * (0.5 + width / (2 * ramp))
        if width <= 0:
            return
        self.points += [(start, base), (start + (ramp + width) / 2, peak), (start + ramp + width, base)]

    def pwl(self, stop: float) -> list[tuple[float, float]]:
        return self.points + [(max(stop, self.points[-1][0]) + 1e-9, self.level)]


def _forced(spans: list[tuple[float, float]]) -> list[float]:
    """Time points across each (start, length) span, FINE_STEPS a span at most MAX_STEP_S apart,
    half a step off the span's start as in decks."""
    times = []
    for start, length in spans:
        step = min(length / decks.FINE_STEPS, decks.MAX_STEP_S)
        times += [start + (n + 0.5) * step for n in range(int(length / step) + 1)]
    out = []
    for t in sorted(times):
        if not out or t - out[-1] > 1e-15:
            out.append(t)
    return out


@dataclass
class Stimulus:
    """One transient: sources, loads and the spans that get fine time points."""
    waves: dict[str, Wave]
    loads: dict[str, float]
    stop: float = 0.0
    spans: list[tuple[float, float]] = field(default_factory=list)

    def lines(self) -> list[str]:
        out = [f"alter @v{p.lower()}[pwl] = [ {decks._pwl(w.pwl(self.stop))} ]" for p, w in self.waves.items()]
        out += [f"alter c{n.lower()} = {c:.6g}" for n, c in self.loads.items()]
        fine = _forced(self.spans) or [self.stop / 2]
        out += [f"alter @vstep[pwl] = [ {decks._pwl([(t, n % 2) for n, t in enumerate(fine)])} ]",
                f"tran {decks.MAX_STEP_S / 10:.4g} {self.stop + decks.MAX_STEP_S:.6g} 0 {decks.MAX_STEP_S:.4g}"]
        return out


def _header(ports: list[str], cell: str, netlist: str, ff: FlipFlopPins, loads: dict[str, float]) -> list[str]:
    lines = decks._dut(ports, cell, netlist)
    lines += [f"v{p.lower()} {p.lower()} 0 pwl(0 0)" for p in ff.inputs + [t for t, _ in ff.ties]]
    lines += [f"c{n.lower()} {n.lower()} 0 {c:.6g}" for n, c in loads.items()]
    return lines + ["vstep step 0 pwl(0 0)", "rstep step 0 1k", ".option method=gear"]


def _start(ff: FlipFlopPins, vdd: float, levels: dict[str, int]) -> dict[str, Wave]:
    """A source a pin at its level at the operating point; pins not named are high (inactive)."""
    waves = {p: Wave(levels.get(p, 1) * vdd) for p in ff.inputs}
    waves |= {p: Wave(v * vdd) for p, v in ff.ties}
    return waves


def prepare(ff: FlipFlopPins, value: int, vdd: float, levels: dict[str, int]) -> tuple[dict[str, Wave], float, list]:
    """Sources that store `value` and return to `levels`, the time they are ready, and the spans
    of their edges. The stored value comes from the operating point with preset or clear
    asserted, or, for a one without preset, from a clock pulse after clear."""
    ramp = decks.ramp_s(PREPARE_SLEW_S)
    force = ff.clear if value == 0 else ff.preset
    op = dict(levels)
    if force is not None:
        op[force] = 0
        waves = _start(ff, vdd, op)
        waves[force].to(decks.START_S, ramp, vdd)
        return waves, decks.START_S + ramp + PREPARE_SETTLE_S, [(decks.START_S, ramp)]
    op |= {ff.clear: 0, ff.clock: 0, ff.data: 1}
    waves = _start(ff, vdd, op)
    waves[ff.clear].to(decks.START_S, ramp, vdd)
    t = decks.START_S + ramp + PREPARE_SETTLE_S
    waves[ff.clock].pulse(t, ramp, ramp + PREPARE_SETTLE_S, vdd)
    spans = [(decks.START_S, ramp), (t, 4 * ramp)]
    t += 2 * ramp + PREPARE_SETTLE_S + QUIET_S
    for pin in (ff.clock, ff.data):      # the clock first: a rise after D moved would store D
        if waves[pin].level != levels.get(pin, 1) * vdd:
            waves[pin].to(t, ramp, levels.get(pin, 1) * vdd)
            spans.append((t, ramp))
            t += ramp + QUIET_S
    return waves, t + PREPARE_SETTLE_S, spans


# ---- LEAKAGE ----

@dataclass(frozen=True)
class State:
    inputs: tuple[tuple[str, int], ...]
    q: int
    qn: int

    def key(self) -> tuple:
        return tuple(sorted(self.inputs)) + (self.q,)

    def when(self, ff: FlipFlopPins) -> str:
        levels = dict(self.inputs)
        terms = [p if levels[p] else f"!{p}" for p in ff.inputs]
        return " & ".join(terms + [ff.q if self.q else f"!{ff.q}", ff.qn if self.qn else f"!{ff.qn}"])


def states(ff: FlipFlopPins, value: int) -> list[State]:
    """The static states that hold `value` in Q: data and clock at each level, with preset and
    clear inactive, the one that forces the value asserted, and (for Q high) both asserted."""
    found = []
    asserted = [{}]
    force = ff.preset if value else ff.clear
    if force:
        asserted.append({force: 0})
    if value and ff.preset:
        asserted.append({ff.preset: 0, ff.clear: 0})
    for extra in asserted:
        for d in (0, 1):
            for c in (0, 1):
                levels = {p: 1 for p in ff.inputs} | {ff.data: d, ff.clock: c} | extra
                both = ff.preset is not None and levels[ff.preset] == 0 and levels[ff.clear] == 0
                found.append(State(tuple(levels.items()), value, ff.both_qn if both else 1 - value))
    return found


def leakage(cell: str, netlist: str, ports: list[str], ff: FlipFlopPins, value: int, vdd: float) -> Deck:
    """A transient a state that holds `value`: the value is stored from the operating point with
    preset or clear asserted, and the power is read LEAKAGE_S later.

    An operating point with a .nodeset is not used: where the flip-flop could hold either value,
    ngspice's operating point fell into the balance between them or into the other value, even
    with every gate output guessed.
    """
    pins = ff.inputs + [p for p, _ in ff.ties]
    lines = _header(ports, cell, netlist, ff, {}) + [".control"]
    measures = []
    found = states(ff, value)
    for n, st in enumerate(found):
        levels = dict(st.inputs)
        asserted = [p for p in (ff.preset, ff.clear) if p and levels[p] == 0]
        if asserted:
            waves = _start(ff, vdd, levels)
        else:
            waves, _, _ = prepare(ff, value, vdd, levels)
        s = Stimulus(waves, {}, LEAKAGE_S)
        tag = f"q{value}_{n}"
        power = " + ".join(f"v({x})*i(v{x})" for x in ["vdd"] + [p.lower() for p in pins])
        lines += [line for line in s.lines() if not line.startswith("tran ")]
        lines += [f"tran {LEAKAGE_S / 1e4:.4g} {LEAKAGE_S:.6g} 0 {LEAKAGE_S / 100:.4g}",
                  f"let p = -({power})",
                  f"meas tran leak_{tag} find p at={LEAKAGE_S:.6g}",
                  f"meas tran q_{tag} find v({ff.q.lower()}) at={LEAKAGE_S:.6g}",
                  f"meas tran qn_{tag} find v({ff.qn.lower()}) at={LEAKAGE_S:.6g}",
                  "destroy all", "reset"]
        measures += [f"leak_{tag}", f"q_{tag}", f"qn_{tag}"]
    lines += [".endc", ".end"]
    return Deck(f"leakage of {cell}, {ff.q} {'high' if value else 'low'}", "\n".join(lines) + "\n", measures,
                analyses=len(found))


def read_leakage(ff: FlipFlopPins, values: dict, vdd: float, where: str) -> dict[tuple, tuple[State, float]]:
    """State key -> (state, watts), after checking that each operating point holds its outputs."""
    found = {}
    for value in (1, 0):
        for n, s in enumerate(states(ff, value)):
            tag = f"q{value}_{n}"
            q, qn = values[f"q_{tag}"], values[f"qn_{tag}"]
            if abs(q - s.q * vdd) > decks.SETTLED * vdd or abs(qn - s.qn * vdd) > decks.SETTLED * vdd:
                raise FlipFlopError(f"{where}: in the state {s.when(ff)} the operating point has {ff.q} {q:.4g} V "
                                    f"and {ff.qn} {qn:.4g} V")
            found[s.key()] = (s, values[f"leak_{tag}"])
    return found


def leak_of(table: dict, ff: FlipFlopPins, levels: dict[str, int], q: int) -> float:
    key = tuple(sorted(({p: 1 for p in ff.inputs} | levels).items())) + (q,)
    if key not in table:
        raise FlipFlopError(f"no leakage state for {levels} with {ff.q}={q}")
    return table[key][1]


# ---- CLOCK ARCS: Q takes 1 at one rising edge and 0 at the next ----

@dataclass
class Event:
    """A measured window of a transient: the edge of `pin` at `start`, which ends at `end`."""
    pin: str
    rising: bool
    start: float
    end: float
    after: tuple[dict[str, int], int]      # the static inputs and Q after it, for its leakage


def _event_measures(tag: str, e: Event, y: str, y_rises: bool | None, z: str, vdd: float) -> tuple[list, list]:
    half = vdd / 2
    lines, names = [], []
    if y_rises is not None:
        edge = "rise" if y_rises else "fall"
        lo, hi = (0.2 * vdd, 0.8 * vdd) if y_rises else (0.8 * vdd, 0.2 * vdd)
        lines += [f"meas tran delay_{tag} trig v({e.pin.lower()}) val={half:.6g} td={e.start:.6g} "
                  f"{'rise' if e.rising else 'fall'}=1 targ v({y}) val={half:.6g} td={e.start:.6g} {edge}=1",
                  f"meas tran slew_{tag} trig v({y}) val={lo:.6g} td={e.start:.6g} {edge}=1 "
                  f"targ v({y}) val={hi:.6g} td={e.start:.6g} {edge}=1"]
        names += [f"delay_{tag}", f"slew_{tag}"]
    lines += [f"meas tran supply_charge_{tag} integ i(vvdd) from={e.start:.6g} to={e.end:.6g}",
              f"meas tran input_charge_{tag} integ i(v{e.pin.lower()}) from={e.start:.6g} to={e.end:.6g}",
              f"meas tran y_end_{tag} find v({y}) at={e.end:.6g}",
              f"meas tran z_end_{tag} find v({z}) at={e.end:.6g}",
              f"meas tran supply_current_{tag} find i(vvdd) at={e.end:.6g}"]
    names += [f"{k}_{tag}" for k in ("supply_charge", "input_charge", "y_end", "z_end", "supply_current")]
    return lines, names


def clock_arc(cell: str, netlist: str, ports: list[str], ff: FlipFlopPins, y: str, points: list[tuple[int, int]],
              slews: list[float], loads: list[float], window, vdd: float, probe: bool = False) -> tuple[Deck, dict]:
    """A transient a grid point: after clear, CLK rises and stores 1 (event 0), falls, D falls, and
    CLK rises again and stores 0 (event 2). `window(i, j)` is the time after each measured ramp.

    In a probe the delays and slews may be absent, so that a clock edge which stores nothing is
    named by the characteriser rather than by ngspice's measure."""
    z = ff.qn if y == ff.q else ff.q
    lines = _header(ports, cell, netlist, ff, {y: 1e-15, z: loads[0]}) + [".control"]
    measures, events = [], {}
    for i, j in points:
        r, prep = decks.ramp_s(slews[i]), decks.ramp_s(PREPARE_SLEW_S)
        waves, t0, spans = prepare(ff, 0, vdd, {ff.data: 1, ff.clock: 0})
        w = window(i, j)
        t1 = t0 + r + w
        t2 = t1 + r + QUIET_S
        t3 = t2 + prep + QUIET_S
        t4 = t3 + r + w
        waves[ff.clock].to(t0, r, vdd)
        waves[ff.clock].to(t1, r, 0)
        waves[ff.data].to(t2, prep, 0)
        waves[ff.clock].to(t3, r, vdd)
        s = Stimulus(waves, {y: loads[j]}, t4, spans + [(t0, r + 2 * w / decks.SETTLE_T50), (t1, r),
                                                       (t2, prep), (t3, r + 2 * w / decks.SETTLE_T50)])
        lines += s.lines()
        ev = [Event(ff.clock, True, t0, t1, ({ff.data: 1, ff.clock: 1}, 1)),
              Event(ff.clock, False, t1, t2, ({ff.data: 1, ff.clock: 0}, 1)),
              Event(ff.clock, True, t3, t4, ({ff.data: 0, ff.clock: 1}, 0))]
        events[(i, j)] = ev
        for n, e in enumerate(ev):
            y_rises = None if n == 1 else ((n == 0) == (y == ff.q))
            more, names = _event_measures(f"{i}_{j}_{n}", e, y.lower(), y_rises, z.lower(), vdd)
            lines += more
            measures += names
        lines += ["destroy all", "reset"]
    lines += [".endc", ".end"]
    crossings = [m for m in measures if m.startswith(("delay_", "slew_"))] if probe else []
    return Deck(f"clock arc {ff.clock} -> {y} of {cell}", "\n".join(lines) + "\n",
                [m for m in measures if m not in crossings], optional=crossings, analyses=len(points)), events


# ---- PRESET AND CLEAR ARCS ----

def async_arc(cell: str, netlist: str, ports: list[str], ff: FlipFlopPins, pin: str, y: str, side: dict[str, int],
              points: list[tuple[int, int]], slews: list[float], loads: list[float], window,
              vdd: float) -> tuple[Deck, dict]:
    """A transient a grid point: the other of preset and clear stores the opposite value, then
    `pin` falls (event 0) and rises again (event 1), with data and clock held at `side`."""
    value = 1 if pin == ff.preset else 0
    z = ff.qn if y == ff.q else ff.q
    lines = _header(ports, cell, netlist, ff, {y: 1e-15, z: loads[0]}) + [".control"]
    measures, events = [], {}
    for i, j in points:
        r = decks.ramp_s(slews[i])
        waves, t0, spans = prepare(ff, 1 - value, vdd, dict(side))
        w = window(i, j)
        t1 = t0 + r + w
        t2 = t1 + r + QUIET_S
        waves[pin].to(t0, r, 0)
        waves[pin].to(t1, r, vdd)
        s = Stimulus(waves, {y: loads[j]}, t2, spans + [(t0, r + 2 * w / decks.SETTLE_T50), (t1, r)])
        lines += s.lines()
        asserted = dict(side) | {pin: 0}
        ev = [Event(pin, False, t0, t1, (asserted, value)), Event(pin, True, t1, t2, (dict(side), value))]
        events[(i, j)] = ev
        for n, e in enumerate(ev):
            y_rises = ((y == ff.q) == (value == 1)) if n == 0 else None
            more, names = _event_measures(f"{i}_{j}_{n}", e, y.lower(), y_rises, z.lower(), vdd)
            lines += more
            measures += names
        lines += ["destroy all", "reset"]
    lines += [".endc", ".end"]
    return Deck(f"{pin} -> {y} of {cell} at {side}", "\n".join(lines) + "\n", measures,
                analyses=len(points)), events


# ---- PIN ENERGY: edges that move no output, at the least load ----

def pin_edges(cell: str, netlist: str, ports: list[str], ff: FlipFlopPins, slews: list[float], loads: list[float],
              vdd: float) -> tuple[Deck, dict]:
    """A transient a slew: after clear, with D low, CLK rises and falls, D rises and falls, and
    preset and clear are each asserted (unmeasured) and released. Every window lasts PIN_WINDOW_S."""
    lines = _header(ports, cell, netlist, ff, {ff.q: loads[0], ff.qn: loads[0]}) + [".control"]
    measures, events = [], {}
    for i, slew in enumerate(slews):
        r = decks.ramp_s(slew)
        waves, t, spans = prepare(ff, 0, vdd, {ff.data: 0, ff.clock: 0})
        ev = []
        q = 0
        levels = {ff.data: 0, ff.clock: 0}
        plan = [(ff.clock, 1), (ff.clock, 0), (ff.data, 1), (ff.data, 0)]
        if ff.preset:
            plan += [(ff.preset, 0), (ff.preset, 1)]
        plan += [(ff.clear, 0), (ff.clear, 1)]
        for pin, level in plan:
            end = t + r + PIN_WINDOW_S
            waves[pin].to(t, r, level * vdd)
            spans.append((t, r))
            if pin in (ff.data, ff.clock):
                levels[pin] = level
            if pin == ff.preset and level == 0:
                q = 1
            if pin == ff.clear and level == 0:
                q = 0
            asserted = {pin: 0} if pin in (ff.preset, ff.clear) and level == 0 else {}
            ev.append(Event(pin, level == 1, t, end, (dict(levels) | asserted, q)))
            t = end
        s = Stimulus(waves, {}, t, spans)
        lines += s.lines()
        events[i] = ev
        for n, e in enumerate(ev):
            more, names = _event_measures(f"{i}_{n}", e, ff.q.lower(), None, ff.qn.lower(), vdd)
            lines += more
            measures += names
        lines += ["destroy all", "reset"]
    lines += [".endc", ".end"]
    return Deck(f"pin energy of {cell}", "\n".join(lines) + "\n", measures, analyses=len(slews)), events


# ---- CONSTRAINTS ----

@dataclass(frozen=True)
class Search:
    """One constraint at one grid point."""
    kind: str           # setup, hold, recovery, removal, width
    pin: str            # the constrained pin
    edge: str           # rise or fall: the constrained pin's edge (width: the pulse's leading edge)
    slew: int           # the constrained pin's slew entry
    clock_slew: int     # the clock's slew entry (width: the same as slew)
    side: int = 0       # width only: the side state, an entry of width_sides

    def tag(self) -> str:
        return f"{self.kind}_{self.pin}_{self.edge}_{self.slew}_{self.clock_slew}_{self.side}".lower()


def width_sides(ff: FlipFlopPins, pin: str) -> list[dict[str, int]]:
    """A clock pulse stores 1 or 0 (D at that level). Preset and clear pulse with D and CLK at
    each level, because a preset with CLK high must pass three more gates before it holds."""
    if pin == ff.clock:
        return [{ff.data: 1}, {ff.data: 0}]
    return [{ff.data: d, ff.clock: c} for d in (0, 1) for c in (0, 1)]


def searches(ff: FlipFlopPins, entries: tuple[int, ...] = CONSTRAINT_SLEWS) -> list[Search]:
    found = []
    grid = [(i, k) for i in entries for k in entries]
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            found += [Search(kind, ff.data, edge, i, k) for i, k in grid]
    for kind in ("recovery", "removal"):
        for pin in [p for p in (ff.preset, ff.clear) if p]:
            found += [Search(kind, pin, "rise", i, k) for i, k in grid]
    for pin, edge in [(ff.clock, "rise"), (ff.clock, "fall")] + [(p, "fall") for p in (ff.preset, ff.clear) if p]:
        found += [Search("width", pin, edge, i, i, n) for i in entries for n in range(len(width_sides(ff, pin)))]
    return found


@dataclass(frozen=True)
class Trial:
    """One transient of a search, at one offset."""
    stimulus: Stimulus
    reference: tuple[str, bool, float]      # pin, rising, time from which its edge is counted
    value: int                              # Q at the end
    keep: bool                              # the outputs must hold `value` from the reference time on


def bracket(s: Search, slews: list[float]) -> tuple[float, float]:
    """(working, failing) ends: offsets in seconds with the constrained edge far from the clock's,
    on the working side and on the other."""
    ramp = decks.ramp_s(slews[s.slew])
    if s.kind == "width":
        return ramp + SETTLED_MARGIN_S, 0.0
    far = ramp / 2 + decks.ramp_s(slews[s.clock_slew]) / 2 + SETTLED_MARGIN_S
    return far, -far


def trial(s: Search, ff: FlipFlopPins, offset: float, slews: list[float], load: float, vdd: float) -> Trial:
    """Setup and recovery: the edge `offset` before the clock's (50% to 50%). Hold and removal:
    `offset` after it. Width: the pulse's width at 50%."""
    r = decks.ramp_s(slews[s.slew])
    rc = decks.ramp_s(slews[s.clock_slew])
    rising = s.edge == "rise"
    if s.kind in ("setup", "hold"):
        new = 1 if rising else 0
        value = new if s.kind == "setup" else 1 - new
        waves, ready, spans = prepare(ff, 1 - value, vdd, {ff.data: 1 - new, ff.clock: 0})
    elif s.kind in ("recovery", "removal"):
        value = 1 if s.pin == ff.preset else 0     # asserted at the operating point
        waves = _start(ff, vdd, {s.pin: 0, ff.data: 1 - value, ff.clock: 0})
        ready, spans = decks.START_S, []
        if s.kind == "recovery":
            value = 1 - value
    else:
        return _width_trial(s, ff, offset, r, load, vdd)

    # The earlier edge starts when the stored value is ready, so a trial is no longer than its
    # offset needs. Before that edge the flip-flop is static, so the shift moves no figure.
    lead = offset if s.kind in ("setup", "recovery") else -offset      # the constrained edge before the clock's
    t_clock = ready + max(lead + r / 2, rc / 2)                          # the clock's 50% point
    t_edge = t_clock - lead
    target = (1 if rising else 0) * vdd if s.kind in ("setup", "hold") else vdd
    edges = sorted([(t_edge - r / 2, s.pin, r, target), (t_clock - rc / 2, ff.clock, rc, vdd)])
    for t, pin, ramp, level in edges:
        waves[pin].to(max(t, ready), ramp, level)
    stop = max(t_edge + r / 2, t_clock + rc / 2) + OUTPUT_WINDOW_S
    spans += [(t_edge - r / 2, r), (t_clock - rc / 2, rc + OUTPUT_WINDOW_S / 2)]
    stimulus = Stimulus(waves, {ff.q: load, ff.qn: load}, stop, spans)
    return Trial(stimulus, (ff.clock, True, t_clock - rc / 2), value, s.kind == "removal")


def _width_trial(s: Search, ff: FlipFlopPins, width: float, r: float, load: float, vdd: float) -> Trial:
    side = width_sides(ff, s.pin)[s.side]
    if s.pin == ff.clock:
        high = s.edge == "rise"
        value = side[ff.data]
        waves, ready, spans = prepare(ff, 1 - value, vdd, side | {ff.clock: 0 if high else 1})
        waves[ff.clock].pulse(ready, r, width, vdd if high else 0)
        reference = (ff.clock, True, ready if high else ready + r / 2)
    else:
        value = 1 if s.pin == ff.preset else 0
        waves, ready, spans = prepare(ff, 1 - value, vdd, side)
        waves[s.pin].pulse(ready, r, width, 0)
        reference = (s.pin, False, ready)
    stop = ready + r + width + OUTPUT_WINDOW_S
    spans += [(ready, r + width + OUTPUT_WINDOW_S / 2)]
    return Trial(Stimulus(waves, {ff.q: load, ff.qn: load}, stop, spans), reference, value, False)


def trial_deck(cell: str, netlist: str, ports: list[str], ff: FlipFlopPins, trials: list[Trial], load: float,
               vdd: float, title: str) -> Deck:
    q, qn = ff.q.lower(), ff.qn.lower()
    half = vdd / 2
    lines = _header(ports, cell, netlist, ff, {ff.q: load, ff.qn: load}) + [".control"]
    measures, optional = [], []
    for n, t in enumerate(trials):
        lines += t.stimulus.lines()
        pin, rising, td = t.reference
        stop = t.stimulus.stop
        lines += [f"meas tran q_end_{n} find v({q}) at={stop:.6g}", f"meas tran qn_end_{n} find v({qn}) at={stop:.6g}"]
        measures += [f"q_end_{n}", f"qn_end_{n}"]
        if t.keep:
            for node in (q, qn):
                lines += [f"meas tran {node}_least_{n} min v({node}) from={td:.6g} to={stop:.6g}",
                          f"meas tran {node}_most_{n} max v({node}) from={td:.6g} to={stop:.6g}"]
            measures += [f"{node}_{k}_{n}" for node in (q, qn) for k in ("least", "most")]
        else:
            for node, moves_up in ((q, t.value == 1), (qn, t.value == 0)):
                lines.append(f"meas tran {node}_delay_{n} trig v({pin.lower()}) val={half:.6g} td={td:.6g} "
                             f"{'rise' if rising else 'fall'}=1 targ v({node}) val={half:.6g} td={td:.6g} "
                             f"{'rise' if moves_up else 'fall'}=1")
                optional.append(f"{node}_delay_{n}")
        lines += ["destroy all", "reset"]
    lines += [".endc", ".end"]
    return Deck(title, "\n".join(lines) + "\n", measures, optional=optional, analyses=len(trials))


@dataclass(frozen=True)
class Outcome:
    """What a trial measured: the later output's delay (None where an output never crossed 50%),
    the outputs at the end, and for a removal the range each output kept."""
    delay_s: float | None
    q_end: float
    qn_end: float
    kept: tuple[float, float, float, float] | None = None     # Q least, Q most, Q_N least, Q_N most


def outcome(t: Trial, ff: FlipFlopPins, values: dict, n: int) -> Outcome:
    q, qn = ff.q.lower(), ff.qn.lower()
    if t.keep:
        kept = tuple(values[f"{node}_{k}_{n}"] for node in (q, qn) for k in ("least", "most"))
        return Outcome(None, values[f"q_end_{n}"], values[f"qn_end_{n}"], kept)
    delays = [values[f"{q}_delay_{n}"], values[f"{qn}_delay_{n}"]]
    later = None if any(d is None for d in delays) else max(delays)
    return Outcome(later, values[f"q_end_{n}"], values[f"qn_end_{n}"])


def works(o: Outcome, value: int, reference_s: float | None, vdd: float) -> bool:
    """The constraint rule: the stored value is reached, and held or reached in time."""
    q_rail, qn_rail = value * vdd, (1 - value) * vdd
    if abs(o.q_end - q_rail) > REACHED * vdd or abs(o.qn_end - qn_rail) > REACHED * vdd:
        return False
    if o.kept is not None:
        q_least, q_most, qn_least, qn_most = o.kept
        return all(abs(v - rail) <= REACHED * vdd for v, rail in
                   ((q_least, q_rail), (q_most, q_rail), (qn_least, qn_rail), (qn_most, qn_rail)))
    if o.delay_s is None or o.delay_s <= 0:
        return False
    return reference_s is None or o.delay_s <= (1 + PUSHOUT) * reference_s


@dataclass
class Bisection:
    """A bracket whose `working` end works and whose `failing` end does not, halved HALVINGS times.

    The ends may lie either way round. Each halving replaces the end whose verdict the midpoint
    shares, so the two ends always differ.
    """
    working: float
    failing: float
    halvings: int = 0
    reference_s: float | None = None     # the settled delay, measured at the first working end

    def midpoint(self) -> float:
        return (self.working + self.failing) / 2

    def done(self) -> bool:
        return self.halvings >= HALVINGS

    def take(self, offset: float, ok: bool) -> None:
        if self.done():
            raise ValueError(f"a bisection takes {HALVINGS} halvings, and this one has them")
        if offset != self.midpoint():
            raise ValueError(f"offset {offset:.6g} is not the bracket's midpoint {self.midpoint():.6g}")
        if ok:
            self.working = offset
        else:
            self.failing = offset
        self.halvings += 1


def start(working_ok: bool, failing_ok: bool, where: str) -> None:
    """The two ends must differ before the first halving."""
    if not working_ok and not failing_ok:
        raise FlipFlopError(f"{where}: the flip-flop never works at any offset in the window "
                            "(both ends fail)")
    if working_ok and failing_ok:
        raise FlipFlopError(f"{where}: the window's ends do not differ (both work), so it holds no constraint")
    if not working_ok:
        raise FlipFlopError(f"{where}: the window's ends are the wrong way round (the working end fails "
                            "and the failing end works)")


def constraint_value(b: Bisection, s: Search) -> float:
    """Liberty's figure in ns: the working end, which is a pulse's width or the offset."""
    if not b.done():
        raise ValueError(f"{s.tag()}: {b.halvings} of {HALVINGS} halvings made")
    return b.working * 1e9


# ---- ENERGY ----

def event_energy(values: dict, tag: str, e: Event, leak_w: float, vdd: float, charged_f: float) -> float:
    """pJ over an event's window, less leakage and the C V^2 of the output that rises into `charged_f`."""
    return (-vdd * values[f"supply_charge_{tag}"] - leak_w * (e.end - e.start) - charged_f * vdd * vdd) * 1e12


def median_or_fail(values: list[float], what: str) -> float:
    if not values:
        raise FlipFlopError(f"no measure of {what}")
    return statistics.median(values)
