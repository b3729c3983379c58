from __future__ import annotations

from dataclasses import dataclass

from ..sim.ngspice import Deck
from . import decks
from .logic import SRLatch

PROBE_WINDOW_S = 30e-9   # the probe's window after its edge, past the slowest corner's worst delay
PREPARE_SLEW_S = 400e-12  # the prepare input's edge, which is not measured


@dataclass(frozen=True)
class Event:
    """One active-low input falling while the latch holds the other state."""
    pin: str            # the falling input
    prepare: str        # the other input, low at the start to put the latch in the opposite state
    loaded: str         # the output that carries the grid's load
    other: str          # the other output, at the grid's least load
    rises: bool         # the loaded output rises


def events(latch: SRLatch) -> list[Event]:
    s, r, q, qn = latch.set_pin, latch.reset_pin, latch.q, latch.qn
    return [Event(s, r, q, qn, True), Event(s, r, qn, q, False),
            Event(r, s, qn, q, True), Event(r, s, q, qn, False)]


def tag(e: Event) -> str:
    return f"{e.pin}_{e.loaded}".lower()


def edge(e: Event) -> str:
    return "rise" if e.rises else "fall"


def window(slew_s: float, t50_s: float) -> decks.Window:
    """The pin falls at t0 and rises again at t1, after the prepare edge has settled."""
    ramp = decks.ramp_s(slew_s)
    t0 = decks.START_S + decks.ramp_s(PREPARE_SLEW_S) + decks.MIN_WINDOW_S
    t1 = t0 + ramp + max(decks.SETTLE_T50 * t50_s, decks.MIN_WINDOW_S)
    t2 = t1 + ramp + decks.MIN_WINDOW_S
    return decks.Window(t0, t1, t2, ramp)


def arc(cell: str, netlist: str, ports: list[str], e: Event, points: list[tuple[int, int]], slews: list[float],
        loads: list[float], t50, vdd: float, fixed_window: float | None = None) -> tuple[Deck, dict]:
    """One transient a grid point: the prepare input is low at the start and rises, then the pin
    falls at t0 (the measured edge) and rises at t1 (no output moves).

    t50(i, j) is the expected 50% delay that sets the window, and fixed_window replaces it (probe).
    """
    pin, prep, y, z = e.pin.lower(), e.prepare.lower(), e.loaded.lower(), e.other.lower()
    lines = decks._dut(ports, cell, netlist)
    lines += [f"v{pin} {pin} 0 pwl(0 {vdd:.6g})", f"v{prep} {prep} 0 pwl(0 0)",
              f"cload {y} 0 1f", f"cother {z} 0 {loads[0]:.6g}",
              "vstep step 0 pwl(0 0)", "rstep step 0 1k", ".option method=gear", ".control"]
    out_edge = edge(e)
    other_edge = "fall" if e.rises else "rise"
    measures, windows = [], {}
    for i, j in points:
        if fixed_window is None:
            w = window(slews[i], t50(i, j))
        else:
            w = window(slews[i], 0.0)
            w.t1 = w.t0 + w.ramp + fixed_window
            w.t2 = w.t1 + w.ramp + decks.MIN_WINDOW_S
        windows[(i, j)] = w
        prep_ramp = decks.ramp_s(PREPARE_SLEW_S)
        prep_wave = [(0, 0), (decks.START_S, 0), (decks.START_S + prep_ramp, vdd), (w.t2 + 1e-9, vdd)]
        wave = [(0, vdd), (w.t0, vdd), (w.t0 + w.ramp, 0), (w.t1, 0), (w.t1 + w.ramp, vdd), (w.t2 + 1e-9, vdd)]
        span = w.ramp + 2 * t50(i, j) if fixed_window is None else w.ramp + fixed_window
        fine = []
        for start in (w.t0, w.t1):
            step = min(span / decks.FINE_STEPS, decks.MAX_STEP_S)
            fine += [start + (n + 0.5) * step for n in range(int(span / step) + 1)]    # off the corners, as decks
        k = f"{tag(e)}_{i}_{j}"
        lo, hi = (0.2 * vdd, 0.8 * vdd) if e.rises else (0.8 * vdd, 0.2 * vdd)
        lines += [f"alter @v{pin}[pwl] = [ {decks._pwl(wave)} ]",
                  f"alter @v{prep}[pwl] = [ {decks._pwl(prep_wave)} ]",
                  f"alter @vstep[pwl] = [ {decks._pwl([(t, n % 2) for n, t in enumerate(fine)])} ]",
                  f"alter cload = {loads[j]:.6g}",
                  f"tran {decks.MAX_STEP_S / 10:.4g} {w.t2 + decks.MAX_STEP_S:.6g} 0 {decks.MAX_STEP_S:.4g}",
                  f"meas tran cell_{out_edge}_{k} trig v({pin}) val={vdd / 2:.6g} fall=1 "
                  f"targ v({y}) val={vdd / 2:.6g} {out_edge}=1",
                  f"meas tran {out_edge}_transition_{k} trig v({y}) val={lo:.6g} {out_edge}=1 "
                  f"targ v({y}) val={hi:.6g} {out_edge}=1",
                  f"meas tran other_delay_{k} trig v({pin}) val={vdd / 2:.6g} fall=1 "
                  f"targ v({z}) val={vdd / 2:.6g} {other_edge}=1"]
        for n, (frm, to) in enumerate(((w.t0, w.t1), (w.t1, w.t2))):
            lines += [f"meas tran supply_charge_{k}_{n} integ i(vvdd) from={frm:.6g} to={to:.6g}",
                      f"meas tran input_charge_{k}_{n} integ i(v{pin}) from={frm:.6g} to={to:.6g}",
                      f"meas tran loaded_at_end_{k}_{n} find v({y}) at={to:.6g}",
                      f"meas tran other_at_end_{k}_{n} find v({z}) at={to:.6g}",
                      f"meas tran supply_current_at_end_{k}_{n} find i(vvdd) at={to:.6g}"]
        measures += [f"cell_{out_edge}_{k}", f"{out_edge}_transition_{k}", f"other_delay_{k}"]
        measures += [f"{m}_{k}_{n}" for n in (0, 1)
                     for m in ("supply_charge", "input_charge", "loaded_at_end", "other_at_end",
                               "supply_current_at_end")]
        lines += ["destroy all", "reset"]          # a fresh circuit a point, as in decks.arc
    lines += [".endc", ".end"]
    deck = Deck(f"{'probe' if fixed_window else 'arc'} {e.pin} -> {e.loaded} of {cell}", "\n".join(lines) + "\n",
                measures, analyses=len(points))
    return deck, windows


def leakage(cell: str, netlist: str, ports: list[str], latch: SRLatch, q_high: bool,
            vdd: float) -> Deck:
    """Operating points of the states whose stored value is q_high.

    A held state (both inputs high) is one of two solutions, and a .nodeset picks it. The set or
    reset state and, with Q high, the state of both inputs low have one solution, which the
    same nodeset only starts from.
    """
    s, r = latch.set_pin.lower(), latch.reset_pin.lower()
    q, qn = latch.q.lower(), latch.qn.lower()
    if q_high:
        states = [("held_q1", 1, 1), ("set", 0, 1), ("both", 0, 0)]
        nodeset = f".nodeset v({q})={vdd:.6g} v({qn})=0"
    else:
        states = [("held_q0", 1, 1), ("reset", 1, 0)]
        nodeset = f".nodeset v({q})=0 v({qn})={vdd:.6g}"
    lines = decks._dut(ports, cell, netlist)
    lines += [f"v{s} {s} 0 0", f"v{r} {r} 0 0", nodeset, ".control"]
    measures = []
    for name, vs, vr in states:
        lines += [f"alter v{s} dc = {vs * vdd:.6g}", f"alter v{r} dc = {vr * vdd:.6g}", "op",
                  f"let p = -(v(vdd)*i(vvdd) + v({s})*i(v{s}) + v({r})*i(v{r}))",
                  f'echo "leak_{name} = $&p"',
                  f"let y = v({q}) - v({qn})",
                  f'echo "state_{name} = $&y"',
                  "destroy all"]
        measures += [f"leak_{name}", f"state_{name}"]
    lines += [".endc", ".end"]
    return Deck(f"leakage of {cell}, {latch.q} {'high' if q_high else 'low'}", "\n".join(lines) + "\n", measures,
                analyses=len(states))
