from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..liberty import extracted
from ..sim import ngspice

TEMPS_C = (-40.0, 27.0, 125.0, 150.0)
SUPPLIES_V = (1.2, 1.08, 0.9)
AGREE_FRACTION = 0.25                # of the transient tau

# ac sweep of the cascade and of the closed latch
AC_START_HZ, AC_STOP_HZ, AC_POINTS_PER_DECADE = 1e6, 1e12, 50

# rational fit of a stage response
FIT_NORM_HZ = 10e9
FIT_MAX_HZ = 200e9
FIT_ORDERS = (3, 4, 5, 6)
FIT_PASSES = 6                       # Sanathanan-Koerner reweighting passes
FIT_MIN_ORDERS = 3                   # orders that must give a root
FIT_SPREAD = 0.05                    # greatest spread of those roots about their median
FIT_MAX_ERROR = 0.05                 # greatest relative misfit over the band

# the reading of the cascade that agree_temps counts, chosen on an ideal two-stage Miller model
# before any transient was compared
COUNTED_READING = "root"

# DC transfer curve
DC_STEP_V = 0.005
DC_FINE_HALF_V = 0.005
DC_FINE_STEP_V = 10e-6
METASTABLE_OP_V = 0.010              # largest |Q - Q_N| of the closed latch's operating point
CASCADE_BIAS_V = 0.010               # largest distance of the cascade's nodes 2 and 3 from Vm

# bisection of the release offset
RELEASE_AT_S = 100e-12
RAMP_S = 30e-12                      # 0 to vdd ramp of S_N and R_N
OFFSET_S = 50e-12                    # first bracket: R_N released this much before, then after, S_N
MAX_HALVINGS = 40
END_WINDOW_TAU = 40                  # window of the two bracket runs, in tau_ac past the later release
WINDOW_TAU = 20                      # window of a bisection run: the bracket's delay plus this
HANG_TAU = 8                         # a run hangs when it resolves this much past the bracket's delay
STEPS_PER_TAU = 25                   # transient maximum step is tau_ac over this
SETTLED = 0.1                        # of vdd: a rail reached at the end of the window

# growth fit of ln|V(Q) - V(Q_N)|
GROWTH_LOW_V, GROWTH_HIGH_V = 0.010, 0.100
DEPTH_V = 0.001                      # the hanging run must come this close to balance first
GROWTH_MIN_POINTS = 10

STUDY = Path("build/study")
PLOTS = Path("build/plots")


class StudyError(RuntimeError):
    """A point of the study that cannot give a figure. The message names latch, temperature and supply."""


# ---- STORING GATE ----

@dataclass(frozen=True)
class Latch:
    cell: str
    out: str = "Q"          # the storing gate's output
    inp: str = "Q_N"        # its feedback input
    hold: str = "S_N"       # its other input, high in the metastable state
    other: str = "R_N"      # the other gate's input, high in the metastable state


RAILS = ("VDD", "VSS")


def _device_line(name: str, model: str, nodes: dict[str, str], rename: dict[str, str]) -> str:
    terminals = [rename.get(nodes[k], nodes[k]) for k in extracted.TERMINALS]
    params = [f"{k}={v}" for k, v in nodes.items() if k not in extracted.TERMINALS]
    return " ".join([name, *terminals, model, *params])


def storing_gate(net: extracted.Extracted, latch: Latch, name: str = "storing_gate") -> str:
    """The subcircuit `NAME IN OUT HOLD VDD VSS` of the gate that drives latch.out, cut from the
    extracted latch with the wiring capacitance of its output and inner nets.

    The capacitance between the two storing nodes is one element shared by both gates of the
    loop, so each copy takes half of it. Capacitance to any net outside the gate goes to VSS,
    since every such net is held by a source in the metastable state.
    """
    if latch.out not in net.ports or latch.inp not in net.ports or latch.hold not in net.ports:
        raise StudyError(f"{net.path}: {net.name} has no ports {latch.out}, {latch.inp} and {latch.hold}")
    ports = set(net.ports)
    channel = {latch.out}
    grew = True
    while grew:
        grew = False
        for _, _, nodes in net.devices:
            ends = {nodes["drain"], nodes["source"]}
            if ends & channel:
                for n in ends - channel:
                    if n not in ports:
                        channel.add(n)
                        grew = True
    devices = [(d, m, nodes) for d, m, nodes in net.devices if {nodes["drain"], nodes["source"]} & channel]
    inputs = {nodes["gate"] for _, _, nodes in devices}
    if inputs != {latch.inp, latch.hold}:
        raise StudyError(f"{net.path}: the gate driving {latch.out} has inputs {sorted(inputs)}, "
                         f"not {latch.inp} and {latch.hold}")
    for n in (latch.inp, latch.hold):
        kinds = {m for _, m, nodes in devices if nodes["gate"] == n}
        if len(kinds) != 2:
            raise StudyError(f"{net.path}: input {n} of the gate driving {latch.out} lacks an nMOS or a pMOS")

    rename = {latch.out: "OUT", latch.inp: "IN", latch.hold: "HOLD"}
    lines = [f".subckt {name} IN OUT HOLD VDD VSS"]
    lines += [_device_line(d, m, nodes, rename) for d, m, nodes in devices]
    own = channel | set(RAILS) | {latch.inp, latch.hold}
    for k, (a, b, c) in enumerate(net.caps):
        if not ({a, b} & channel):
            continue
        if {a, b} == {latch.out, latch.inp}:
            c = c / 2
        a2, b2 = (rename.get(x, x) if x in own else "VSS" for x in (a, b))
        if a2 != b2:
            lines.append(f"Cg{k} {a2} {b2} {c:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---- DECKS ----

def wrdata_lines(path: str, vectors: list[str]) -> list[str]:
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(vectors)}"]


def dc_deck(gate: str, vdd: float, start: float, stop: float, step: float, data: str) -> ngspice.Deck:
    body = [gate, f"vdd vdd 0 {vdd:g}", "vss vss 0 0", f"vhold hold 0 {vdd:g}", "vin in 0 0",
            "x1 in out hold vdd vss storing_gate",
            ".control", f"dc vin {start:.9g} {stop:.9g} {step:.9g}",
            *wrdata_lines(data, ["v(out)"]), ".endc", ".end"]
    return ngspice.Deck("storing gate DC transfer", "\n".join(body) + "\n", analyses=1)


def _ac_line() -> str:
    return f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}"


def cascade_deck(gate: str, vdd: float, vm: float, data: str) -> ngspice.Deck:
    body = [gate, f"vdd vdd 0 {vdd:g}", "vss vss 0 0", f"vhold hold 0 {vdd:g}",
            f"vin n1 0 dc {vm:.9g} ac 1",
            "x1 n1 n2 hold vdd vss storing_gate",
            "x2 n2 n3 hold vdd vss storing_gate",
            "x3 n3 n4 hold vdd vss storing_gate",
            ".control", "op", "let vn2 = v(n2)", "let vn3 = v(n3)", "print vn2 vn3", _ac_line(),
            "let h = v(n3)/v(n2)", "let h_re = real(h)", "let h_im = imag(h)",
            *wrdata_lines(data, ["h_re", "h_im"]), ".endc", ".end"]
    return ngspice.Deck("storing gate cascade at Vm", "\n".join(body) + "\n",
                        measures=["vn2", "vn3"], analyses=2)


def closed_deck(include: str, cell: str, ports: list[str], latch: Latch, vdd: float, vm: float,
                data: str) -> ngspice.Deck:
    """The whole latch at its metastable point, with a 1 A ac current into the storing node."""
    nodes = {latch.hold: "hold", latch.other: "hold", "VDD": "vdd", "VSS": "vss",
             latch.out: "q", latch.inp: "qn"}
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise StudyError(f"{cell}: ports the closed-loop deck does not bias: {', '.join(missing)}")
    body = [include, f"vdd vdd 0 {vdd:g}", "vss vss 0 0", f"vhold hold 0 {vdd:g}",
            f"xdut {' '.join(nodes[p] for p in ports)} {cell}",
            "iprobe 0 q dc 0 ac 1",
            f".nodeset v(q)={vm:.9g} v(qn)={vm:.9g}",
            ".control", "op", "let vq = v(q)", "let vqn = v(qn)", "print vq vqn", _ac_line(),
            "let z_re = real(v(q))", "let z_im = imag(v(q))",
            *wrdata_lines(data, ["z_re", "z_im"]), ".endc", ".end"]
    return ngspice.Deck("closed latch at its metastable point", "\n".join(body) + "\n",
                        measures=["vq", "vqn"], analyses=2)


def release_deck(include: str, cell: str, ports: list[str], latch: Latch, vdd: float, offset_s: float,
                 stop_s: float, step_s: float, data: str) -> ngspice.Deck:
    """Both inputs asserted, then released, R_N offset_s after S_N (negative: before)."""
    t_hold = RELEASE_AT_S + offset_s / 2
    t_other = RELEASE_AT_S - offset_s / 2
    nodes = {latch.hold: "hold", latch.other: "other", "VDD": "vdd", "VSS": "vss",
             latch.out: "q", latch.inp: "qn"}
    body = [include, f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
            f"vhold hold 0 pwl(0 0 {t_hold:.15g} 0 {t_hold + RAMP_S:.15g} {vdd:g})",
            f"vother other 0 pwl(0 0 {t_other:.15g} 0 {t_other + RAMP_S:.15g} {vdd:g})",
            f"xdut {' '.join(nodes[p] for p in ports)} {cell}",
            ".control", f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}",
            *wrdata_lines(data, ["v(q)", "v(qn)"]), ".endc", ".end"]
    return ngspice.Deck("latch release", "\n".join(body) + "\n", analyses=1)


def read_columns(path: Path, columns: int) -> np.ndarray:
    """A wrdata file with one scale column and COLUMNS vectors. Raises on a missing, short or garbled file."""
    if not path.is_file():
        raise StudyError(f"{path}: no data written")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise StudyError(f"{path}: fewer than two data lines")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns + 1:
            raise StudyError(f"{path}, line {n}: {len(words)} columns, expected {columns + 1}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise StudyError(f"{path}, line {n}: not a number: {line.strip()}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise StudyError(f"{path}: a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StudyError(f"{path}: the scale column does not rise")
    return data


# ---- DC ----

def crossing(vin: np.ndarray, vout: np.ndarray) -> float:
    """Vin where Vout = Vin, interpolated between the two samples that bracket it."""
    diff = vout - vin
    signs = np.sign(diff)
    where = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(diff) < 2 or len(where) == 0:
        raise StudyError("the transfer curve never crosses Vout = Vin")
    if len(where) > 1 and not np.all(np.diff(where) == 1):
        raise StudyError("the transfer curve crosses Vout = Vin more than once")
    k = where[0]
    if diff[k] == 0:
        return float(vin[k])
    return float(vin[k] + (vin[k + 1] - vin[k]) * diff[k] / (diff[k] - diff[k + 1]))


# ---- AC READINGS ----

def check_bias(vm: float, v2: float, v3: float) -> None:
    """The cascade's inner nodes must sit at Vm, or every stage is read away from its metastable point."""
    worst = max(abs(v2 - vm), abs(v3 - vm))
    if worst > CASCADE_BIAS_V:
        raise StudyError(f"the cascade's nodes 2 and 3 sit at {v2:.4f} and {v3:.4f} V, up to "
                         f"{worst * 1e3:.3g} mV from Vm {vm:.4f} V (at most {CASCADE_BIAS_V * 1e3:g} mV)")


def gain_readings(freq_hz: np.ndarray, h: np.ndarray) -> dict[str, float]:
    """A0 (lowest frequency), f_3dB, GBW = A0 f_3dB and the unity-gain frequency of |H|."""
    mag = np.abs(h)
    if len(mag) < 2:
        raise StudyError("ac sweep has fewer than two points")
    a0 = float(mag[0])
    if a0 <= 1:
        raise StudyError(f"stage gain {a0:.3g} at {freq_hz[0]:.3g} Hz is not above 1")

    def first_below(level: float) -> float:
        k = np.nonzero(mag < level)[0]
        if len(k) == 0:
            raise StudyError(f"|H| never falls below {level:.4g} up to {freq_hz[-1]:.3g} Hz")
        k = k[0]
        x0, x1 = math.log(freq_hz[k - 1]), math.log(freq_hz[k])
        y0, y1 = math.log(mag[k - 1]), math.log(mag[k])
        return math.exp(x0 + (x1 - x0) * (math.log(level) - y0) / (y1 - y0))

    f3db = first_below(a0 / math.sqrt(2))
    fu = first_below(1.0)
    return {"a0": a0, "f3db_hz": f3db, "gbw_hz": a0 * f3db, "fu_hz": fu}


def rational_fit(freq_hz: np.ndarray, h: np.ndarray, order: int) -> tuple[np.ndarray, np.ndarray, float]:
    """N(s)/D(s) of equal order in s / (2 pi FIT_NORM_HZ) with D(0) = 1, as coefficients lowest
    first, and the greatest relative misfit over the points."""
    s = 1j * freq_hz / FIT_NORM_HZ
    powers = np.vander(s, order + 1, increasing=True)
    weight = 1.0 / np.abs(h)
    den = np.ones(order + 1)
    den[1:] = 0
    for _ in range(FIT_PASSES):
        w = weight / np.abs(powers @ den)
        a = np.hstack([powers, -h[:, None] * powers[:, 1:]]) * w[:, None]
        b = h * w
        a_real = np.vstack([a.real, a.imag])
        b_real = np.concatenate([b.real, b.imag])
        scale = np.linalg.norm(a_real, axis=0)
        scale[scale == 0] = 1
        x, *_ = np.linalg.lstsq(a_real / scale, b_real, rcond=None)
        x = x / scale
        num = x[:order + 1]
        den = np.concatenate([[1.0], x[order + 1:]])
    misfit = float(np.max(np.abs((powers @ num) / (powers @ den) / h - 1)))
    return num, den, misfit


def positive_real_roots(coeffs_low_first: np.ndarray, limit: float) -> list[float]:
    roots = np.roots(coeffs_low_first[::-1])
    return sorted(float(r.real) for r in roots
                  if r.real > 0 and abs(r.imag) <= 1e-3 * abs(r.real) and r.real <= limit)


@dataclass
class Root:
    rate_per_s: float                # median over the orders that gave a root
    by_order: dict[int, float]
    misfit: float


def fitted_root(freq_hz: np.ndarray, h: np.ndarray, kind: str) -> Root:
    """The fastest positive real root of H(s) = -1 (kind 'regeneration') or pole of H (kind 'pole'),
    from fits of orders FIT_ORDERS below FIT_MAX_HZ."""
    band = freq_hz <= FIT_MAX_HZ
    if band.sum() < 4 * max(FIT_ORDERS):
        raise StudyError(f"{band.sum()} ac points below {FIT_MAX_HZ:.3g} Hz are too few for the fit")
    f, hb = freq_hz[band], h[band]
    limit = FIT_MAX_HZ / FIT_NORM_HZ
    by_order, misfits = {}, {}
    for order in FIT_ORDERS:
        num, den, misfit = rational_fit(f, hb, order)
        misfits[order] = misfit
        poly = num + den if kind == "regeneration" else den
        roots = positive_real_roots(poly, limit)
        if misfit <= FIT_MAX_ERROR and roots:
            by_order[order] = roots[-1] * 2 * math.pi * FIT_NORM_HZ
    if len(by_order) < FIT_MIN_ORDERS:
        raise StudyError(f"the fit gave a positive real root at orders {sorted(by_order)} only "
                         f"(misfit by order: {', '.join(f'{o}: {m:.2g}' for o, m in misfits.items())})")
    rate = float(np.median(list(by_order.values())))
    spread = max(abs(r / rate - 1) for r in by_order.values())
    if spread > FIT_SPREAD:
        raise StudyError(f"the fitted roots spread {spread:.1%} about their median over orders "
                         f"{sorted(by_order)}: the fit is undecided")
    return Root(rate, by_order, max(misfits[o] for o in by_order))


def ac_readings(freq_hz: np.ndarray, h: np.ndarray) -> dict[str, float]:
    """The three tau readings of one stage response. The counted one is tau_ac."""
    g = gain_readings(freq_hz, h)
    root = fitted_root(freq_hz, h, "regeneration")
    taus = {"gbw": 1 / (2 * math.pi * g["gbw_hz"]), "fu": 1 / (2 * math.pi * g["fu_hz"]),
            "root": 1 / root.rate_per_s}
    return g | {"tau_gbw_ps": taus["gbw"] * 1e12, "tau_fu_ps": taus["fu"] * 1e12,
                "tau_root_ps": taus["root"] * 1e12, "tau_ac_ps": taus[COUNTED_READING] * 1e12,
                "fit_misfit": root.misfit}


# ---- TRANSIENT ----

SET, RESET, UNRESOLVED = "set", "reset", "unresolved"


def outcome(q: float, qn: float, vdd: float) -> str:
    if q > (1 - SETTLED) * vdd and qn < SETTLED * vdd:
        return SET
    if qn > (1 - SETTLED) * vdd and q < SETTLED * vdd:
        return RESET
    return UNRESOLVED


@dataclass
class Growth:
    tau_s: float
    residual: float                  # RMS of ln|dV| about the line
    points: int
    start_s: float
    stop_s: float


def growth_fit(t: np.ndarray, dv: np.ndarray, after_s: float) -> Growth:
    """tau from ln|dV| over GROWTH_LOW_V to GROWTH_HIGH_V, on the last rise through that band
    after AFTER_S, which must follow a dip below DEPTH_V."""
    g = np.abs(dv)
    keep = t >= after_s
    t, g = t[keep], g[keep]
    above_high = np.nonzero(g >= GROWTH_HIGH_V)[0]
    if len(above_high) == 0:
        raise StudyError(f"|dV| never reaches {GROWTH_HIGH_V * 1e3:g} mV: the run did not resolve")
    # the last entry into the band from below, before the final crossing of the upper edge
    below = np.nonzero(g < GROWTH_HIGH_V)[0]
    last_high = below[-1] + 1 if len(below) else 0
    if last_high >= len(g) or last_high == 0:
        raise StudyError("|dV| never rises through the growth window")
    under_low = np.nonzero(g[:last_high] < GROWTH_LOW_V)[0]
    if len(under_low) == 0:
        raise StudyError(f"|dV| is never below {GROWTH_LOW_V * 1e3:g} mV before it resolves")
    first = under_low[-1] + 1
    if np.min(g[:first]) >= DEPTH_V:
        raise StudyError(f"|dV| never dips below {DEPTH_V * 1e3:g} mV: the run did not hang")
    window = slice(first, last_high)
    tw, gw = t[window], g[window]
    if len(tw) < GROWTH_MIN_POINTS:
        raise StudyError(f"{len(tw)} points in the growth window, fewer than {GROWTH_MIN_POINTS}")
    slope, intercept = np.polyfit(tw, np.log(gw), 1)
    if not slope > 0:
        raise StudyError("ln|dV| does not grow over the window: tau is undefined")
    residual = float(np.sqrt(np.mean((np.log(gw) - (slope * tw + intercept)) ** 2)))
    return Growth(float(1 / slope), residual, len(tw), float(tw[0]), float(tw[-1]))


@dataclass
class Release:
    offset_s: float
    result: str
    t: np.ndarray = field(repr=False)
    dv: np.ndarray = field(repr=False)
    resolve_s: float | None          # time from the later release to |dV| = vdd / 2


def bisect(run_release, tau_ac_s: float) -> tuple[list[Release], Release]:
    """Halve the offset between a set end and a reset end until a run hangs for HANG_TAU tau_ac
    past the bracket's delay. RUN_RELEASE(offset_s, window_s) -> Release. Returns every run and
    the one that hung longest."""
    runs = []
    lo = run_release(-OFFSET_S, END_WINDOW_TAU * tau_ac_s)
    hi = run_release(OFFSET_S, END_WINDOW_TAU * tau_ac_s)
    runs += [lo, hi]
    if UNRESOLVED in (lo.result, hi.result) or lo.result == hi.result:
        raise StudyError(f"the bracket's ends are not a set and a reset: {lo.result} at "
                         f"{lo.offset_s * 1e12:g} ps, {hi.result} at {hi.offset_s * 1e12:g} ps")
    delay_s = max(lo.resolve_s, hi.resolve_s)
    hang_s = delay_s + HANG_TAU * tau_ac_s
    for _ in range(MAX_HALVINGS):
        mid = run_release((lo.offset_s + hi.offset_s) / 2, delay_s + WINDOW_TAU * tau_ac_s)
        runs.append(mid)
        if mid.result == UNRESOLVED:
            break
        if mid.result == lo.result:
            lo = mid
        else:
            hi = mid
        if mid.resolve_s >= hang_s:
            return runs, mid
    longest = max((r for r in runs if r.result != UNRESOLVED), key=lambda r: r.resolve_s)
    if longest.resolve_s < hang_s:
        raise StudyError(f"after {len(runs) - 2} halvings no resolved run hung {HANG_TAU} tau_ac past "
                         f"the delay of {delay_s * 1e12:.4g} ps (longest resolution "
                         f"{longest.resolve_s * 1e12:.4g} ps)")
    return runs, longest


# ---- ONE POINT ----

@dataclass
class Point:
    cell: str
    vdd: float
    temp: float
    vm_v: float = math.nan
    a0: float = math.nan
    f3db_hz: float = math.nan
    gbw_hz: float = math.nan
    fu_hz: float = math.nan
    tau_gbw_ps: float = math.nan
    tau_fu_ps: float = math.nan
    tau_root_ps: float = math.nan
    tau_ac_ps: float = math.nan
    tau_y_ps: float = math.nan
    tau_tran_ps: float = math.nan
    fit_misfit: float = math.nan
    growth_residual: float = math.nan
    growth_points: int = 0
    halvings: int = 0
    hanging_offset_s: float = math.nan
    transients: int = 0
    cpu_s: float = 0.0

    @property
    def agrees(self) -> bool:
        return abs(self.tau_ac_ps - self.tau_tran_ps) <= AGREE_FRACTION * self.tau_tran_ps


def temp_name(temp: float) -> str:
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def run_point(cell: str, netlist: Path, header: str, vdd: float, temp: float, folder: Path,
              latch: Latch | None = None, plots: Path | None = None) -> Point:
    latch = latch or Latch(cell)
    where = f"{cell} at {temp:g} C and {vdd:g} V"
    point = Point(cell, vdd, temp)
    try:
        return _run_point(point, latch, netlist, header, folder, plots)
    except (StudyError, ngspice.RunError, extracted.NetlistError) as exc:
        raise StudyError(f"{where}: {exc}") from exc


def _run_point(p: Point, latch: Latch, netlist: Path, header: str, folder: Path, plots: Path | None) -> Point:
    net = extracted.read(p.cell, path=netlist)
    gate = storing_gate(net, latch)
    include = f".include {netlist.resolve()}"
    tag = f"{p.cell}_{p.vdd:g}V_{temp_name(p.temp)}C"
    runs = folder / tag

    def sim(deck: ngspice.Deck, name: str) -> ngspice.Result:
        result = ngspice.run(deck, p.temp, name, header, runs=runs)
        p.cpu_s += result.cpu_s
        p.transients += result.transients
        return result

    # Vm
    coarse = sim(dc_deck(gate, p.vdd, 0, p.vdd, DC_STEP_V, "dc.txt"), "dc")
    curve = read_columns(coarse.folder / "dc.txt", 1)
    vm_coarse = crossing(curve[:, 0], curve[:, 1])
    fine = sim(dc_deck(gate, p.vdd, vm_coarse - DC_FINE_HALF_V, vm_coarse + DC_FINE_HALF_V,
                       DC_FINE_STEP_V, "dc.txt"), "dc_fine")
    near = read_columns(fine.folder / "dc.txt", 1)
    p.vm_v = crossing(near[:, 0], near[:, 1])

    # cascade
    cascade = sim(cascade_deck(gate, p.vdd, p.vm_v, "h.txt"), "cascade")
    check_bias(p.vm_v, cascade.values["vn2"], cascade.values["vn3"])
    ac = read_columns(cascade.folder / "h.txt", 2)
    freq, h = ac[:, 0], ac[:, 1] + 1j * ac[:, 2]
    readings = ac_readings(freq, h)
    for k, v in readings.items():
        setattr(p, k, v)

    # closed loop
    closed = sim(closed_deck(include, p.cell, net.ports, latch, p.vdd, p.vm_v, "z.txt"), "closed")
    split = abs(closed.values["vq"] - closed.values["vqn"])
    if split > METASTABLE_OP_V:
        raise StudyError(f"the closed latch's operating point has |Q - Q_N| = {split * 1e3:.3g} mV, "
                         f"not a metastable point (at most {METASTABLE_OP_V * 1e3:g} mV)")
    zdata = read_columns(closed.folder / "z.txt", 2)
    pole = fitted_root(zdata[:, 0], zdata[:, 1] + 1j * zdata[:, 2], "pole")
    p.tau_y_ps = 1e12 / pole.rate_per_s

    # transient
    tau_s = p.tau_ac_ps * 1e-12
    count = 0

    def release(offset_s: float, window_s: float) -> Release:
        nonlocal count
        count += 1
        later = RELEASE_AT_S + abs(offset_s) / 2
        stop = later + RAMP_S + window_s
        step = tau_s / STEPS_PER_TAU
        r = sim(release_deck(include, p.cell, net.ports, latch, p.vdd, offset_s, stop, step, "tran.txt"),
                f"release_{count:02d}")
        data = read_columns(r.folder / "tran.txt", 2)
        t, q, qn = data[:, 0], data[:, 1], data[:, 2]
        dv = q - qn
        result = outcome(q[-1], qn[-1], p.vdd)
        after = t >= later
        resolved = np.nonzero(after & (np.abs(dv) >= p.vdd / 2))[0]
        resolve = float(t[resolved[0]] - later) if len(resolved) else None
        return Release(offset_s, result, t[after], dv[after], resolve)

    runs_done, hanging = bisect(release, tau_s)
    growth = growth_fit(hanging.t, hanging.dv, hanging.t[0])
    p.tau_tran_ps = growth.tau_s * 1e12
    p.growth_residual = growth.residual
    p.growth_points = growth.points
    p.halvings = len(runs_done) - 2
    p.hanging_offset_s = hanging.offset_s

    if plots is not None:
        _plots(p, plots / tag, curve, freq, h, hanging, growth)
    return p


# ---- PLOTS ----

def _plots(p: Point, stem: Path, curve: np.ndarray, freq: np.ndarray, h: np.ndarray,
           hanging: Release, growth: Growth) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stem.parent.mkdir(parents=True, exist_ok=True)
    title = f"{p.cell}, {p.temp:g} C, {p.vdd:g} V"

    fig, ax = plt.subplots(figsize=(4.5, 4))
    ax.plot(curve[:, 0], curve[:, 1], label="Vout")
    ax.plot(curve[:, 0], curve[:, 0], "--", lw=0.8, label="Vout = Vin")
    ax.plot([p.vm_v], [p.vm_v], "o", label=f"Vm {p.vm_v:.4f} V")
    ax.set(xlabel="Vin (V)", ylabel="Vout (V)", title=title)
    ax.legend()
    fig.tight_layout()
    fig.savefig(f"{stem}_dc.png", dpi=100)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(5.5, 4))
    ax.loglog(freq, np.abs(h))
    ax.axvline(p.f3db_hz, ls="--", lw=0.8, color="C1", label=f"f_3dB {p.f3db_hz / 1e6:.4g} MHz")
    ax.axvline(p.fu_hz, ls="--", lw=0.8, color="C2", label=f"f_u {p.fu_hz / 1e9:.4g} GHz")
    ax.set(xlabel="f (Hz)", ylabel="|v(3)/v(2)|", title=title)
    ax.legend()
    fig.tight_layout()
    fig.savefig(f"{stem}_ac.png", dpi=100)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(5.5, 4))
    t_ps = (hanging.t - hanging.t[0]) * 1e12
    ax.semilogy(t_ps, np.abs(hanging.dv), lw=0.8, label="|V(Q) - V(Q_N)|")
    t0 = growth.start_s
    fit_t = np.linspace(growth.start_s, growth.stop_s, 20)
    ax.semilogy((fit_t - hanging.t[0]) * 1e12, GROWTH_LOW_V * np.exp((fit_t - t0) / growth.tau_s),
                "--", label=f"fit, tau {p.tau_tran_ps:.3g} ps")
    ax.axhspan(GROWTH_LOW_V, GROWTH_HIGH_V, alpha=0.1)
    ax.set(xlabel="time after the later release (ps)", ylabel="V", title=title)
    ax.legend()
    fig.tight_layout()
    fig.savefig(f"{stem}_growth.png", dpi=100)
    plt.close(fig)


# ---- BENCH ----

FIGURES = ("vm_v", "a0", "f3db_hz", "gbw_hz", "fu_hz", "tau_ac_ps", "tau_y_ps", "tau_tran_ps")
EXTRA = ("tau_gbw_ps", "tau_fu_ps", "fit_misfit", "growth_residual", "growth_points", "halvings")


def bench_lines(points: list[Point]) -> list[str]:
    lines = [f"agree_temps = {sum(p.agrees for p in points)}"]
    for p in points:
        t = temp_name(p.temp)
        lines += [f"{name}_{t} = {getattr(p, name):.6g}" for name in FIGURES + EXTRA]
    return lines


def bench(cell: str) -> int:
    try:
        netlist = Path(_env("SIGNOFF_NETLIST"))
        header = ngspice.signoff_header()
        vdd = float(_env("SIGNOFF_VDD"))
        folder = Path(_env("SIGNOFF_DIR"))
    except (StudyError, ngspice.RunError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    start = time.time()
    points, errors = [], []
    for temp in TEMPS_C:
        try:
            points.append(run_point(cell, netlist, header, vdd, temp, folder, plots=PLOTS))
        except StudyError as exc:
            errors.append(str(exc))
    if errors:
        for message in errors:
            print(f"error: {message}", file=sys.stderr)
        return 1
    for line in bench_lines(points):
        print(line)
    STUDY.mkdir(parents=True, exist_ok=True)
    record = {"cell": cell, "vdd": vdd, "wall_s": time.time() - start,
              "cpu_s": sum(p.cpu_s for p in points), "transients": sum(p.transients for p in points),
              "points": [asdict(p) for p in points]}
    (STUDY / f"meta_{cell}_{vdd:g}V.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


def _env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise StudyError(f"{name} is not set: the bench runs inside `signoff run` or `signoff sim`")
    return value


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ugateslice.study.metastability")
    sub = parser.add_subparsers(dest="what", required=True)
    b = sub.add_parser("bench", help="the meta_* bench of signoff: every temperature at $SIGNOFF_VDD")
    b.add_argument("cell")
    args = parser.parse_args(argv)
    return bench(args.cell)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
