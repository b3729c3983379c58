from __future__ import annotations

import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..sim import ngspice
from . import decks, extracted, logic, srlatch

KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
GRID_TEMPLATE = "TIMING_DELAY_7x7ds1"
TRANSIENTS_PER_PIN = 150        # count budget per input pin, cell and corner


class CharacteriseError(RuntimeError):
    """A characterisation that cannot finish. No Liberty is written."""


@dataclass(frozen=True)
class Cell:
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]        # output -> expression
    area_um2: float


@dataclass
class TimingArc:
    pin: str
    output: str
    negative: bool
    when: str
    cell_rise: list[list[float]] | None          # ns, [slew][load], None where the arc has no such edge
    rise_transition: list[list[float]] | None
    cell_fall: list[list[float]] | None
    fall_transition: list[list[float]] | None
    rise_power: list[list[float]] | None         # pJ, output rising
    fall_power: list[list[float]] | None
    timing_type: str = "combinational"


@dataclass
class CellResult:
    cell: str
    corner: ngspice.Corner
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    area_um2: float
    slews_ns: list[float]
    loads_pf: list[float]
    timing: list[TimingArc] = field(default_factory=list)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)  # pF rise, fall
    leakage: list[tuple[str, float]] = field(default_factory=list)             # when, pW
    latch: logic.SRLatch | None = None
    input_energy: dict[str, list[float]] = field(default_factory=dict)   # pJ by slew, an input rising alone
    transients: int = 0
    cpu_s: float = 0.0


def grid() -> tuple[list[float], list[float]]:
    """Input slews (ns) and loads (pF) of the kit's typical Liberty's delay template."""
    from liberty.parser import parse_liberty

    path = kit.kit_file(KIT_LIB)
    lib = parse_liberty(path.read_text())
    for g in lib.get_groups("lu_table_template"):
        if g.args == [GRID_TEMPLATE]:
            return [float(x) for x in g.get_array("index_1")[0]], [float(x) for x in g.get_array("index_2")[0]]
    raise kit.KitError(f"lu_table_template {GRID_TEMPLATE} not found in {path}")


def slowest(totals: list[float]) -> int:
    """Index of the greatest total delay, the first of equals."""
    if not totals:
        raise CharacteriseError("no side state to choose from")
    return max(range(len(totals)), key=lambda n: (totals[n], -n))


def check_budget(cell: str, corner: str, transients: int, inputs: int) -> None:
    budget = TRANSIENTS_PER_PIN * inputs
    if transients > budget:
        raise CharacteriseError(f"{cell} at {corner}: {transients} transients, over the budget of {budget}")


@dataclass
class Job:
    cell: str
    corner: ngspice.Corner
    kind: str                   # drive, leakage or arc, or a latch's leakage_q0/q1, probe_* and arc_*
    deck: ngspice.Deck
    windows: dict = field(default_factory=dict)
    arc: logic.Arc | None = None
    runs: str = "char"

    @property
    def name(self) -> str:
        pin = f"_{self.arc.pin}" if self.arc else ""
        return f"{self.runs}/{self.corner.name}/{self.cell}/{self.kind}{pin}"


def _pool(jobs: list[Job], header_of, workers: int) -> dict[str, ngspice.Result]:
    """Run every job, and once all have ended, raise with every failure's message."""
    results, errors = {}, []

    def one(job: Job):
        return job.name, ngspice.run(job.deck, job.corner.temp, job.name, header_of(job.corner))

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = [pool.submit(one, j) for j in jobs]
        for f in futures:
            try:
                name, result = f.result()
                results[name] = result
            except (ngspice.RunError, kit.KitError) as exc:
                errors.append(str(exc))
    if errors:
        raise CharacteriseError("; ".join(errors))
    return results


def check_supply(where: str, supply_a: float, leakage_w: float, vdd: float) -> None:
    """Stop unless the supply current at a window's end is within SUPPLY_SETTLED_A of the leakage.

    supply_a is ngspice's i(vvdd), negative while the supply delivers current.
    """
    drawn, leak = -supply_a, leakage_w / vdd
    if abs(drawn - leak) > decks.SUPPLY_SETTLED_A:
        raise CharacteriseError(
            f"{where}: the supply draws {drawn * 1e9:.4g} nA at the window's end, not within "
            f"{decks.SUPPLY_SETTLED_A * 1e9:g} nA of the leakage's {leak * 1e9:.4g} nA")


def _tables(values: dict, a: logic.Arc, s: int, slews: list[float], loads: list[float],
            windows: dict, vdd: float, leak_after: tuple[float, float]) -> dict:
    """Tables of one side state under Liberty's names. The capacitance tables go by the pin's edge,
    the others by the output's."""
    n_s, n_l = len(slews), len(loads)
    t = {k: [[0.0] * n_l for _ in range(n_s)] for k in
         ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
          "rise_capacitance", "fall_capacitance")}
    first_rises = not a.negative
    for i in range(n_s):
        for j in range(n_l):
            pt = decks.Point(s, i, j)
            w = windows[pt]
            tag = pt.tag()
            for e, (frm, to) in enumerate(((w.t0, w.t1), (w.t1, w.t2))):
                out_rises = first_rises if e == 0 else not first_rises
                edge = "rise" if out_rises else "fall"
                final = vdd if out_rises else 0.0
                y = values[f"output_at_end_{tag}_{e}"]
                if abs(y - final) > decks.SETTLED * vdd:
                    raise CharacteriseError(
                        f"{a.pin}->{a.output} state {s} slew {i} load {j}: the output is at {y:.4g} V "
                        f"at the window's end, not settled near {final:g} V")
                check_supply(f"{a.pin}->{a.output} state {s} slew {i} load {j} window {e}",
                             values[f"supply_current_at_end_{tag}_{e}"], leak_after[e], vdd)
                energy = -vdd * values[f"supply_charge_{tag}_{e}"] - leak_after[e] * (to - frm)
                if out_rises:
                    energy -= loads[j] * vdd * vdd
                t[f"cell_{edge}"][i][j] = values[f"cell_{edge}_{tag}"] * 1e9
                t[f"{edge}_transition"][i][j] = values[f"{edge}_transition_{tag}"] * 1e9
                t[f"{edge}_power"][i][j] = energy * 1e12
                # charge over swing: the pin rises in window 0 and falls in window 1
                pin_edge, sign = ("rise", -1) if e == 0 else ("fall", 1)
                t[f"{pin_edge}_capacitance"][i][j] = sign * values[f"input_charge_{tag}_{e}"] / vdd * 1e12
    return t


def characterise(cells: dict[str, Cell], corners: list[ngspice.Corner], folder: Path = extracted.EXTRACTED,
                 workers: int = os.cpu_count() or 1, header_of=ngspice.models_header,
                 points: tuple[list[float], list[float]] | None = None, runs: str = "char") -> list[CellResult]:
    """Points are slews (ns) and loads (pF), by default the kit's grid, and runs names the folder
    under build/runs."""
    slews_ns, loads_pf = points or grid()
    slews = [x * 1e-9 for x in slews_ns]
    loads = [x * 1e-12 for x in loads_pf]
    for corner in corners:
        header_of(corner)                # a corner with no models stops here, before any run

    nets, plans = {}, {}
    for cell, c in cells.items():
        net = extracted.read(cell, folder)
        expected = c.inputs + c.outputs + ["VDD", "VSS"]
        if sorted(net.ports) != sorted(expected):
            raise CharacteriseError(f"{net.path}: ports {' '.join(net.ports)}, the cell has {' '.join(expected)}")
        nets[cell] = net
        try:
            latch = logic.sr_latch(c.inputs, c.outputs, c.function)
        except logic.FunctionError as exc:
            raise CharacteriseError(f"{cell}: {exc}") from None
        if latch:
            plans[cell] = latch
            continue
        if len(c.outputs) != 1:
            raise CharacteriseError(f"{cell}: only one-output cells and the set-reset latch are characterised")
        plans[cell] = logic.arcs(c.inputs, c.outputs[0], c.function[c.outputs[0]])

    # ---- DRIVE AND LEAKAGE ----
    first = []
    for corner in corners:
        for cell, c in cells.items():
            path = str(nets[cell].path.resolve())
            if isinstance(plans[cell], logic.SRLatch):
                first += _latch_first(cell, corner, path, nets[cell].ports, plans[cell], slews, loads, runs)
                continue
            drive = decks.drive(cell, path, nets[cell].ports, c.inputs, c.outputs[0], plans[cell], corner.vdd)
            leakage = decks.leakage(cell, path, nets[cell].ports, c.inputs, logic.all_states(c.inputs), corner.vdd)
            first += [Job(cell, corner, "drive", drive, runs=runs), Job(cell, corner, "leakage", leakage, runs=runs)]
    done = _pool(first, header_of, workers)

    # ---- ARCS ----
    second = []
    for corner in corners:
        for cell, c in cells.items():
            path = str(nets[cell].path.resolve())
            if isinstance(plans[cell], logic.SRLatch):
                second += _latch_second(cell, corner, path, nets[cell], plans[cell], slews, loads, runs, done)
                continue
            k = done[f"{runs}/{corner.name}/{cell}/drive"].values
            c_self = nets[cell].wiring_f(c.outputs[0])
            for a in plans[cell]:
                first_edge, second_edge = ("f", "r") if a.negative else ("r", "f")
                k1 = [k[f"k_{a.pin.lower()}_{s}_{first_edge}"] for s in range(len(a.states))]
                k2 = [k[f"k_{a.pin.lower()}_{s}_{second_edge}"] for s in range(len(a.states))]
                deck, windows = decks.arc(cell, path, nets[cell].ports, c.inputs, c.outputs[0], a, slews, loads,
                                          k1, k2, c_self, corner.vdd)
                second.append(Job(cell, corner, "arc", deck, windows, a, runs))
    done |= _pool(second, header_of, workers)
    arc_jobs = {j.name: j for j in second}

    # ---- TABLES ----
    results = []
    for corner in corners:
        for cell, c in cells.items():
            r = CellResult(cell, corner, c.inputs, c.outputs, c.function, c.area_um2, slews_ns, loads_pf)
            prefix = f"{runs}/{corner.name}/{cell}/"
            own = [res for name, res in done.items() if name.startswith(prefix)]
            r.transients = sum(res.transients for res in own)
            r.cpu_s = sum(res.cpu_s for res in own)
            check_budget(cell, corner.name, r.transients, len(c.inputs))
            if isinstance(plans[cell], logic.SRLatch):
                _latch_tables(r, plans[cell], done, prefix, arc_jobs, slews, loads)
                results.append(r)
                continue

            states = logic.all_states(c.inputs)
            leak = done[prefix + "leakage"].values
            leak_w = {tuple(sorted(st.items())): leak[f"leak_{n}"] for n, st in enumerate(states)}
            r.leakage = [(logic.when(st), leak[f"leak_{n}"] * 1e12) for n, st in enumerate(states)]

            rise_c = {p: [] for p in c.inputs}
            fall_c = {p: [] for p in c.inputs}
            for a in plans[cell]:
                job = arc_jobs[f"{prefix}arc_{a.pin}"]
                values = done[job.name].values
                per_state = []
                for s, state in enumerate(a.states):
                    after = (leak_w[tuple(sorted((state | {a.pin: 1}).items()))],
                             leak_w[tuple(sorted((state | {a.pin: 0}).items()))])
                    try:
                        t = _tables(values, a, s, slews, loads, job.windows, corner.vdd, after)
                    except CharacteriseError as exc:
                        raise CharacteriseError(f"{cell} at {corner.name} ({done[job.name].folder}): {exc}") from None
                    per_state.append(t)
                    rise_c[a.pin] += [x for row in t["rise_capacitance"] for x in row]
                    fall_c[a.pin] += [x for row in t["fall_capacitance"] for x in row]
                totals = [sum(map(sum, t["cell_rise"])) + sum(map(sum, t["cell_fall"])) for t in per_state]
                s = slowest(totals)
                t = per_state[s]
                r.timing.append(TimingArc(
                    a.pin, a.output, a.negative, logic.when(a.states[s]),
                    cell_rise=t["cell_rise"], rise_transition=t["rise_transition"],
                    cell_fall=t["cell_fall"], fall_transition=t["fall_transition"],
                    rise_power=t["rise_power"], fall_power=t["fall_power"]))
            for p in c.inputs:
                if not rise_c[p]:
                    raise CharacteriseError(f"{cell}: input {p} switches no output")
                r.capacitance[p] = (statistics.median(rise_c[p]), statistics.median(fall_c[p]))
            results.append(r)
    return results


# ---- SET-RESET LATCH ----

def _latch_first(cell: str, corner: ngspice.Corner, path: str, ports: list[str], latch: logic.SRLatch,
                 slews: list[float], loads: list[float], runs: str) -> list[Job]:
    """Leakage in both stored values, and a probe of each event at the slowest slew and the least and greatest load."""
    jobs = [Job(cell, corner, f"leakage_q{int(high)}", srlatch.leakage(cell, path, ports, latch, high, corner.vdd),
                runs=runs) for high in (True, False)]
    probe_points = [(len(slews) - 1, 0), (len(slews) - 1, len(loads) - 1)]
    for e in srlatch.events(latch):
        deck, windows = srlatch.arc(cell, path, ports, e, probe_points, slews, loads, None, corner.vdd,
                                    fixed_window=srlatch.PROBE_WINDOW_S)
        jobs.append(Job(cell, corner, f"probe_{srlatch.tag(e)}", deck, windows, runs=runs))
    return jobs


def _latch_second(cell: str, corner: ngspice.Corner, path: str, net, latch: logic.SRLatch, slews: list[float],
                  loads: list[float], runs: str, done: dict) -> list[Job]:
    jobs = []
    last_slew, last_load = len(slews) - 1, len(loads) - 1
    for e in srlatch.events(latch):
        probe = done[f"{runs}/{corner.name}/{cell}/probe_{srlatch.tag(e)}"].values
        k = srlatch.tag(e)
        delay = f"cell_{srlatch.edge(e)}_{k}"
        least, most = probe[f"{delay}_{last_slew}_0"], probe[f"{delay}_{last_slew}_{last_load}"]
        if least <= 0 or most <= 0:
            raise CharacteriseError(f"{cell} at {corner.name}: the probe of {e.pin} -> {e.loaded} measured "
                                    f"delays {least:.4g} s and {most:.4g} s")

        # Delay grows about linearly with load, and the slowest slew's figure bounds the faster ones.
        def t50(i: int, j: int, least=least, most=most) -> float:
            share = (loads[j] - loads[0]) / (loads[-1] - loads[0])
            return least + share * (most - least)

        points = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
        deck, windows = srlatch.arc(cell, path, net.ports, e, points, slews, loads, t50, corner.vdd)
        jobs.append(Job(cell, corner, f"arc_{k}", deck, windows, runs=runs))
    return jobs


def _latch_tables(r: CellResult, latch: logic.SRLatch, done: dict, prefix: str, arc_jobs: dict,
                  slews: list[float], loads: list[float]) -> None:
    vdd = r.corner.vdd
    leak = done[prefix + "leakage_q1"].values | done[prefix + "leakage_q0"].values
    expected = {"held_q1": vdd, "set": vdd, "both": 0.0, "held_q0": -vdd, "reset": -vdd}
    for name, difference in expected.items():
        if abs(leak[f"state_{name}"] - difference) > decks.SETTLED * vdd:
            raise CharacteriseError(f"{r.cell} at {r.corner.name}: in the {name} state {latch.q} - {latch.qn} "
                                    f"is {leak[f'state_{name}']:.4g} V, not {difference:g} V")
    r.leakage = [("", leak[f"leak_{name}"] * 1e12) for name in expected]
    r.latch = latch
    after = {latch.set_pin: (leak["leak_set"], leak["leak_held_q1"]),
             latch.reset_pin: (leak["leak_reset"], leak["leak_held_q0"])}

    n_s, n_l = len(slews), len(loads)
    caps = {p: ([], []) for p in (latch.set_pin, latch.reset_pin)}
    released = {p: [[] for _ in range(n_s)] for p in caps}
    for e in srlatch.events(latch):
        k = srlatch.tag(e)
        edge = srlatch.edge(e)
        job = arc_jobs[f"{prefix}arc_{k}"]
        values = done[job.name].values
        delay = [[0.0] * n_l for _ in range(n_s)]
        slew = [[0.0] * n_l for _ in range(n_s)]
        energy = [[0.0] * n_l for _ in range(n_s)]
        for i in range(n_s):
            for j in range(n_l):
                w = job.windows[(i, j)]
                m = f"{k}_{i}_{j}"
                where = (f"{r.cell} at {r.corner.name} ({done[job.name].folder}): {e.pin} -> {e.loaded} "
                         f"slew {i} load {j}")
                final_y, final_z = (vdd, 0.0) if e.rises else (0.0, vdd)
                for n in (0, 1):
                    y, z = values[f"loaded_at_end_{m}_{n}"], values[f"other_at_end_{m}_{n}"]
                    if abs(y - final_y) > decks.SETTLED * vdd or abs(z - final_z) > decks.SETTLED * vdd:
                        raise CharacteriseError(
                            f"{where}: {e.loaded} {y:.4g} V and {e.other} {z:.4g} V at the end of "
                            f"window {n}, not settled near {final_y:g} and {final_z:g} V")
                    check_supply(f"{where} window {n}", values[f"supply_current_at_end_{m}_{n}"], after[e.pin][n], vdd)
                delay[i][j] = values[f"cell_{edge}_{m}"] * 1e9
                slew[i][j] = values[f"{edge}_transition_{m}"] * 1e9
                # the event's energy, less leakage and the CV^2 of whichever output rises into its load
                charged = loads[j] if e.rises else loads[0]
                energy[i][j] = (-vdd * values[f"supply_charge_{m}_0"] - after[e.pin][0] * (w.t1 - w.t0)
                                - charged * vdd * vdd) * 1e12
                released[e.pin][i].append(
                    (-vdd * values[f"supply_charge_{m}_1"] - after[e.pin][1] * (w.t2 - w.t1)) * 1e12)
                caps[e.pin][1].append(values[f"input_charge_{m}_0"] / vdd * 1e12)
                caps[e.pin][0].append(-values[f"input_charge_{m}_1"] / vdd * 1e12)
        # Q rises on the set pin and falls on the reset pin, Q_N the other way round
        negative = e.rises
        timing_type = "preset" if (e.pin == latch.set_pin) else "clear"
        tables = dict(cell_rise=None, rise_transition=None, cell_fall=None, fall_transition=None,
                      rise_power=None, fall_power=None)
        tables[f"cell_{edge}"] = delay
        tables[f"{edge}_transition"] = slew
        if e.rises:
            tables["rise_power"] = energy       # the event's energy, counted once: on the output that rises
        r.timing.append(TimingArc(e.pin, e.loaded, negative, "", timing_type=timing_type, **tables))
    for p, (rise, fall) in caps.items():
        r.capacitance[p] = (statistics.median(rise), statistics.median(fall))
        r.input_energy[p] = [statistics.fmean(row) for row in released[p]]
