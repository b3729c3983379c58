from __future__ import annotations

from dataclasses import dataclass

from ..sim.ngspice import Deck
from .logic import Arc

START_S = 20e-12        # rest before the first input edge
MAX_STEP_S = 10e-12     # the transient's maximum step
FINE_STEPS = 40         # forced time points across each input ramp and the output's expected edge
SETTLE_T50 = 10         # window after a ramp, in expected 50% output times
SETTLED = 0.01          # share of the swing the output may still be from its rail at a window's end
SUPPLY_SETTLED_A = 10e-9    # how far the supply current may still be from the leakage at a window's end

# Keep every window after a ramp at least this long. A stack node left floating by an edge creeps
# to its rail in subthreshold, and the supply current it draws falls only as 1/t, so shorter
# windows end before the current is within SUPPLY_SETTLED_A of the leakage.
MIN_WINDOW_S = 10e-9
DC_STEP_V = 0.005       # output voltage step of the drive sweeps


@dataclass(frozen=True)
class Point:
    state: int          # index into the arc's side states
    slew: int           # index into the slew grid
    load: int           # index into the load grid

    def tag(self) -> str:
        return f"{self.state}_{self.slew}_{self.load}"


def ramp_s(slew_s: float, lower: float = 0.2, upper: float = 0.8) -> float:
    """Full 0 to 100% time of a straight ramp whose lower-to-upper threshold time is the slew."""
    return slew_s / (upper - lower)


def _dut(ports: list[str], cell: str, netlist: str) -> list[str]:
    """The cell in the netlist's own port order, on nodes named by the lower-case port names."""
    return [f".include {netlist}", f"xdut {' '.join(p.lower() for p in ports)} {cell}",
            "vvdd vdd 0 {vdd}", "vvss vss 0 0"]


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


# ---- DRIVE: quasi-static 50% times from DC sweeps of the output ----

def drive(cell: str, netlist: str, ports: list[str], inputs: list[str], output: str, arcs: list[Arc],
          vdd: float) -> Deck:
    """For each arc, side state and output edge: k = integral of dV / |I| over the output's first
    half swing, with the inputs at their values after the edge. k times a load is the time that
    load takes to reach 50% from a step input (ohms)."""
    lines = _dut(ports, cell, netlist)
    lines += [f"v{p.lower()} {p.lower()} 0 0" for p in inputs]
    lines += [f"vy {output.lower()} 0 0", ".control"]
    measures = []
    for arc in arcs:
        for s, state in enumerate(arc.states):
            for pin_value in (1, 0):
                falls = (pin_value == 1) == arc.negative
                for p, v in (state | {arc.pin: pin_value}).items():
                    lines.append(f"alter v{p.lower()} dc = {v * vdd:.6g}")
                lo, hi = (vdd / 2, vdd) if falls else (0.0, vdd / 2)
                name = f"k_{arc.pin.lower()}_{s}_{'f' if falls else 'r'}"
                lines += [f"dc vy {lo:.6g} {hi:.6g} {DC_STEP_V:g}",
                          "let r = 1 / abs(i(vy))",
                          f"meas dc {name} integ r from={lo:.6g} to={hi:.6g}",
                          "destroy all"]
                measures.append(name)
    lines += [".endc", ".end"]
    return Deck(f"drive of {cell}", "\n".join(lines) + "\n", measures, analyses=len(measures))


# ---- LEAKAGE: supply and input power in each input state ----

def leakage(cell: str, netlist: str, ports: list[str], inputs: list[str], states: list[dict[str, int]],
            vdd: float) -> Deck:
    lines = _dut(ports, cell, netlist)
    lines += [f"v{p.lower()} {p.lower()} 0 0" for p in inputs]
    lines.append(".control")
    measures = []
    for n, state in enumerate(states):
        for p, v in state.items():
            lines.append(f"alter v{p.lower()} dc = {v * vdd:.6g}")
        power = " + ".join(f"v({x})*i(v{x})" for x in ["vdd"] + [p.lower() for p in inputs])
        lines += ["op", f"let p = -({power})", f'echo "leak_{n} = $&p"', "destroy all"]
        measures.append(f"leak_{n}")
    lines += [".endc", ".end"]
    return Deck(f"leakage of {cell}", "\n".join(lines) + "\n", measures, analyses=len(states))


# ---- ARC: the grid of one input pin, every side state, both input edges ----

@dataclass
class Window:
    t0: float           # first ramp starts
    t1: float           # second ramp starts (the first window ends)
    t2: float           # stop
    ramp: float


def window(slew_s: float, t50_first: float, t50_second: float) -> Window:
    ramp = ramp_s(slew_s)
    t0 = START_S
    t1 = t0 + ramp + max(SETTLE_T50 * t50_first, MIN_WINDOW_S)
    t2 = t1 + ramp + max(SETTLE_T50 * t50_second, MIN_WINDOW_S)
    return Window(t0, t1, t2, ramp)


def _fine(w: Window, t50_first: float, t50_second: float, late_first: float = 0.0,
          late_second: float = 0.0) -> list[float]:
    """Time points forced across each ramp and the output's expected edge after it.

    The span, ramp plus twice the expected 50% time, sets the step. An output that an inner
    stage drives moves later than its output stage alone would move it. The points go on at the
    same step for that much longer (late, from a probe), so that they cover the output's edge.
    """
    # The points start half a step after each ramp's corner: one on the corner stopped an AOI21
    # point at the slow corner with 'timestep too small', even from a fresh circuit.
    times = []
    for start, t50, late in ((w.t0, t50_first, late_first), (w.t1, t50_second, late_second)):
        span = w.ramp + 2 * t50
        step = min(span / FINE_STEPS, MAX_STEP_S)
        times += [start + (n + 0.5) * step for n in range(int((span + late) / step) + 1)]
    return times


def arc(cell: str, netlist: str, ports: list[str], inputs: list[str], output: str, a: Arc, slews: list[float],
        loads: list[float], k_first: list[float], k_second: list[float], c_self: float,
        vdd: float, late: list[list[tuple[float, float]]] | None = None) -> tuple[Deck, dict[Point, Window]]:
    """One transient a grid point and side state: the pin rises at t0 and falls at t1.

    Each point starts from a fresh circuit (`reset`, then its own alters): a point that followed
    others once stopped with 'timestep too small' at a source's corner, and ran clean alone.

    k_first and k_second are the drive figures of the output's first and second edge per side
    state. The windows and the forced time points follow from them and the load. late[s][i],
    where given, holds for side state s and slew i how much later than its drive figure's
    estimate each output edge came in a probe (a cell with an inner stage): the forced points
    reach that much further.
    """
    pin = a.pin.lower()
    y = output.lower()
    lines = _dut(ports, cell, netlist)
    lines += [f"v{p.lower()} {p.lower()} 0 pwl(0 0)" for p in inputs]
    lines += [f"cload {y} 0 1f", "vstep step 0 pwl(0 0)", "rstep step 0 1k",
              ".option method=gear", ".control"]
    first_out, second_out = ("fall", "rise") if a.negative else ("rise", "fall")
    measures, windows = [], {}
    for s, state in enumerate(a.states):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                lines += [f"alter @v{p.lower()}[pwl] = [ 0 {v * vdd:.6g} 1 {v * vdd:.6g} ]" for p, v in state.items()]
                pt = Point(s, i, j)
                c = load + c_self
                t50a, t50b = k_first[s] * c, k_second[s] * c
                w = window(slew, t50a, t50b)
                windows[pt] = w
                wave = [(0, 0), (w.t0, 0), (w.t0 + w.ramp, vdd), (w.t1, vdd), (w.t1 + w.ramp, 0), (w.t2 + 1e-9, 0)]
                fine = _fine(w, t50a, t50b, *(late[s][i] if late else (0.0, 0.0)))
                tag = pt.tag()
                lines += [f"alter @v{pin}[pwl] = [ {_pwl(wave)} ]",
                          f"alter @vstep[pwl] = [ {_pwl([(t, n % 2) for n, t in enumerate(fine)])} ]",
                          f"alter cload = {load:.6g}",
                          f"tran {MAX_STEP_S / 10:.4g} {w.t2 + MAX_STEP_S:.6g} 0 {MAX_STEP_S:.4g}"]
                for e, (in_edge, out_edge, frm, to) in enumerate(
                        (("rise", first_out, w.t0, w.t1), ("fall", second_out, w.t1, w.t2))):
                    lo, hi = (0.8 * vdd, 0.2 * vdd) if out_edge == "fall" else (0.2 * vdd, 0.8 * vdd)
                    lines += [
                        f"meas tran cell_{out_edge}_{tag} trig v({pin}) val={vdd / 2:.6g} {in_edge}=1 "
                        f"targ v({y}) val={vdd / 2:.6g} {out_edge}=1",
                        f"meas tran {out_edge}_transition_{tag} trig v({y}) val={lo:.6g} {out_edge}=1 "
                        f"targ v({y}) val={hi:.6g} {out_edge}=1",
                        f"meas tran supply_charge_{tag}_{e} integ i(vvdd) from={frm:.6g} to={to:.6g}",
                        f"meas tran input_charge_{tag}_{e} integ i(v{pin}) from={frm:.6g} to={to:.6g}",
                        f"meas tran output_at_end_{tag}_{e} find v({y}) at={to:.6g}",
                        f"meas tran supply_current_at_end_{tag}_{e} find i(vvdd) at={to:.6g}",
                    ]
                    measures += [f"cell_{out_edge}_{tag}", f"{out_edge}_transition_{tag}"]
                    measures += [f"{k}_{tag}_{e}" for k in ("supply_charge", "input_charge", "output_at_end",
                                                              "supply_current_at_end")]
                lines += ["destroy all", "reset"]
    lines += [".endc", ".end"]
    deck = Deck(f"arc {a.pin} -> {output} of {cell}", "\n".join(lines) + "\n", measures,
                analyses=len(a.states) * len(slews) * len(loads))
    return deck, windows
