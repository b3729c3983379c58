from __future__ import annotations

import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..sim import ngspice
from . import decks, extracted, flipflop, logic, srlatch

KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
GRID_TEMPLATE = "TIMING_DELAY_7x7ds1"
TRANSIENTS_PER_PIN = 150        # count budget per input pin, cell and corner
TRANSIENTS_PER_FLIP_FLOP = 1880    # count budget per flip-flop and corner (1869 planned)


class CharacteriseError(RuntimeError):
    """A characterisation that cannot finish. No Liberty is written."""


@dataclass(frozen=True)
class Cell:
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]        # output -> expression
    area_um2: float
    flip_flop: flipflop.FlipFlopPins | None = None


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
    sense: str = ""                 # timing_sense where it does not follow from `negative`


@dataclass
class Constraint:
    pin: str                        # the constrained pin
    related: str
    timing_type: str                # setup_rising, hold_rising, recovery_rising, removal_rising, min_pulse_width
    rise: list | None               # ns: [constrained slew][clock slew], or [slew] for a pulse width
    fall: list | None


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
    flip_flop: flipflop.FlipFlopPins | None = None
    constraints: list[Constraint] = field(default_factory=list)
    constraint_slews_ns: list[float] = field(default_factory=list)
    pin_power: dict[str, tuple[list[float] | None, list[float] | None]] = field(default_factory=dict)  # pJ rise, fall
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


def inner_stage(net: extracted.Extracted, inputs: list[str], output: str) -> bool:
    """Whether a transistor on the output has its gate on a net that is not an input: the output
    then moves only after an inner stage, later than the DC sweep of its output stage foretells."""
    drivers = net.gates_driving(output)
    if not drivers:
        raise CharacteriseError(f"{net.path}: no transistor drives {output}")
    return not drivers <= {p.lower() for p in inputs}


def lateness(values: dict, a: logic.Arc, k_first: list[float], k_second: list[float], c_f: float, n_slews: int,
             where: str) -> list[list[tuple[float, float]]]:
    """From a probe at each slew and the least load (total capacitance c_f): for each side state and
    slew, how much later each output edge's 50% point came than its drive figure's estimate k c_f."""
    first_out, second_out = ("fall", "rise") if a.negative else ("rise", "fall")
    late = []
    for s in range(len(a.states)):
        row = []
        for i in range(n_slews):
            pair = []
            for edge, k in ((first_out, k_first[s]), (second_out, k_second[s])):
                name = f"cell_{edge}_{decks.Point(s, i, 0).tag()}"
                if name not in values:
                    raise CharacteriseError(f"{where}: the probe of {a.pin} -> {a.output} has no {name}")
                delay = values[name]
                if delay <= 0:
                    raise CharacteriseError(f"{where}: the probe of {a.pin} -> {a.output} state {s} slew {i} "
                                            f"measured a {edge} delay of {delay:.4g} s")
                pair.append(max(0.0, delay - k * c_f))
            row.append(tuple(pair))
        late.append(row)
    return late


def check_budget(cell: str, corner: str, transients: int, inputs: int, flip_flop: bool = False) -> None:
    budget = TRANSIENTS_PER_FLIP_FLOP if flip_flop else TRANSIENTS_PER_PIN * inputs
    if transients > budget:
        raise CharacteriseError(f"{cell} at {corner}: {transients} transients, over the budget of {budget}")


@dataclass
class Job:
    cell: str
    corner: ngspice.Corner
    kind: str                   # drive, leakage, probe or arc, or a latch's leakage_q0/q1, probe_* and arc_*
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
                 points: tuple[list[float], list[float]] | None = None, runs: str = "char",
                 constraint_entries: tuple[int, ...] = flipflop.CONSTRAINT_SLEWS) -> list[CellResult]:
    """Points are slews (ns) and loads (pF), by default the kit's grid, and runs names the folder
    under build/runs. A flip-flop's constraints are searched at the slews of constraint_entries."""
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
        if c.flip_flop:
            plans[cell] = c.flip_flop
            continue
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
    work = {}
    for corner in corners:
        for cell, c in cells.items():
            path = str(nets[cell].path.resolve())
            if isinstance(plans[cell], flipflop.FlipFlopPins):
                w = _FlipFlopWork(cell, corner, plans[cell], path, nets[cell].ports, slews, loads, runs,
                                  constraint_entries)
                work[(cell, corner.name)] = w
                first += w.first_jobs()
                continue
            if isinstance(plans[cell], logic.SRLatch):
                first += _latch_first(cell, corner, path, nets[cell].ports, plans[cell], slews, loads, runs)
                continue
            drive = decks.drive(cell, path, nets[cell].ports, c.inputs, c.outputs[0], plans[cell], corner.vdd)
            leakage = decks.leakage(cell, path, nets[cell].ports, c.inputs, logic.all_states(c.inputs), corner.vdd)
            first += [Job(cell, corner, "drive", drive, runs=runs), Job(cell, corner, "leakage", leakage, runs=runs)]
            if inner_stage(nets[cell], c.inputs, c.outputs[0]):
                c_self = nets[cell].wiring_f(c.outputs[0])
                for a in plans[cell]:
                    # drive figures of zero: the probe's windows take the floor and its points span the ramps
                    zero = [0.0] * len(a.states)
                    deck, _ = decks.arc(cell, path, nets[cell].ports, c.inputs, c.outputs[0], a, slews, loads[:1],
                                        zero, zero, c_self, corner.vdd)
                    first.append(Job(cell, corner, "probe", deck, arc=a, runs=runs))
    done = _pool(first, header_of, workers)

    # ---- ARCS ----
    second = []
    for corner in corners:
        for cell, c in cells.items():
            path = str(nets[cell].path.resolve())
            if isinstance(plans[cell], flipflop.FlipFlopPins):
                second += work[(cell, corner.name)].second_jobs(done)
                continue
            if isinstance(plans[cell], logic.SRLatch):
                second += _latch_second(cell, corner, path, nets[cell], plans[cell], slews, loads, runs, done)
                continue
            k = done[f"{runs}/{corner.name}/{cell}/drive"].values
            c_self = nets[cell].wiring_f(c.outputs[0])
            for a in plans[cell]:
                first_edge, second_edge = ("f", "r") if a.negative else ("r", "f")
                k1 = [k[f"k_{a.pin.lower()}_{s}_{first_edge}"] for s in range(len(a.states))]
                k2 = [k[f"k_{a.pin.lower()}_{s}_{second_edge}"] for s in range(len(a.states))]
                probe = done.get(f"{runs}/{corner.name}/{cell}/probe_{a.pin}")
                late = (lateness(probe.values, a, k1, k2, loads[0] + c_self, len(slews),
                                 f"{cell} at {corner.name} ({probe.folder})") if probe else None)
                deck, windows = decks.arc(cell, path, nets[cell].ports, c.inputs, c.outputs[0], a, slews, loads,
                                          k1, k2, c_self, corner.vdd, late)
                second.append(Job(cell, corner, "arc", deck, windows, a, runs))
    done |= _pool(second, header_of, workers)
    arc_jobs = {j.name: j for j in second}

    # ---- FLIP-FLOP CONSTRAINTS: the remaining halvings, one pool a halving ----
    for halving in range(2, flipflop.HALVINGS + 1):
        jobs = []
        for w in work.values():
            w.take(done)
            jobs += w.round_jobs(halving)
        done |= _pool(jobs, header_of, workers)
        arc_jobs |= {j.name: j for j in jobs}
    for w in work.values():
        w.take(done)

    # ---- TABLES ----
    results = []
    for corner in corners:
        for cell, c in cells.items():
            r = CellResult(cell, corner, c.inputs, c.outputs, c.function, c.area_um2, slews_ns, loads_pf)
            prefix = f"{runs}/{corner.name}/{cell}/"
            own = [res for name, res in done.items() if name.startswith(prefix)]
            r.transients = sum(res.transients for res in own)
            r.cpu_s = sum(res.cpu_s for res in own)
            check_budget(cell, corner.name, r.transients, len(c.inputs),
                         isinstance(plans[cell], flipflop.FlipFlopPins))
            if isinstance(plans[cell], flipflop.FlipFlopPins):
                try:
                    work[(cell, corner.name)].tables(r, done)
                except flipflop.FlipFlopError as exc:
                    raise CharacteriseError(str(exc)) from None
                results.append(r)
                continue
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
        # Q rises on the set pin and falls on the reset pin, Q_N the other way round. Liberty
        # types an asynchronous arc by the output's edge, so Q_N's arc from S_N is a clear.
        negative = e.rises
        timing_type = "preset" if e.rises else "clear"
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


# ---- FLIP-FLOP ----

def _probe_t50(delays_least: list[float], delays_most: list[float], loads: list[float], where: str):
    """Expected 50% delay against load, linear between the probes at the least and greatest load."""
    least, most = max(delays_least), max(delays_most)
    if least <= 0 or most <= 0:
        raise CharacteriseError(f"{where}: the probe measured delays {least:.4g} s and {most:.4g} s")

    def t50(i: int, j: int) -> float:
        if len(loads) == 1:
            return most
        share = (loads[j] - loads[0]) / (loads[-1] - loads[0])
        return least + share * (most - least)
    return t50


def _window(t50):
    return lambda i, j: max(decks.SETTLE_T50 * t50(i, j), flipflop.MIN_WINDOW_S)


class _FlipFlopWork:
    """Every run of one flip-flop at one corner, in the order the pools run them."""

    def __init__(self, cell: str, corner: ngspice.Corner, ff: flipflop.FlipFlopPins, path: str, ports: list[str],
                 slews: list[float], loads: list[float], runs: str, entries: tuple[int, ...]):
        self.cell, self.corner, self.ff, self.path, self.ports = cell, corner, ff, path, ports
        self.slews, self.loads, self.runs, self.entries = slews, loads, runs, entries
        self.vdd = corner.vdd
        self.searches = flipflop.searches(ff, entries)
        self.bisections: dict[str, flipflop.Bisection] = {}
        self.pending: list[Job] = []
        self.sides = [{ff.data: d, ff.clock: c} for d in (0, 1) for c in (0, 1)]
        self.async_pins = [p for p in (ff.preset, ff.clear) if p]
        self.chosen: dict[tuple[str, str], int] = {}
        self.where = f"{cell} at {corner.name}"
        self._jobs: dict[str, Job] = {}

    def _job(self, kind: str, deck, windows=None) -> Job:
        job = Job(self.cell, self.corner, kind, deck, windows or {}, runs=self.runs)
        self._jobs[kind] = job
        return job

    def name(self, kind: str) -> str:
        return f"{self.runs}/{self.corner.name}/{self.cell}/{kind}"

    def _probe_points(self) -> list[tuple[int, int]]:
        return [(len(self.slews) - 1, 0), (len(self.slews) - 1, len(self.loads) - 1)]

    def first_jobs(self) -> list[Job]:
        ff, vdd = self.ff, self.vdd
        fixed = lambda i, j: flipflop.PROBE_WINDOW_S
        jobs = [self._job(f"ff_leakage_q{v}", flipflop.leakage(self.cell, self.path, self.ports, ff, v, vdd))
                for v in (1, 0)]
        deck, events = flipflop.pin_edges(self.cell, self.path, self.ports, ff, self.slews, self.loads, vdd)
        jobs.append(self._job("ff_pins", deck, events))
        for y in (ff.q, ff.qn):
            deck, events = flipflop.clock_arc(self.cell, self.path, self.ports, ff, y, self._probe_points(),
                                              self.slews, self.loads, fixed, vdd, probe=True)
            jobs.append(self._job(f"ff_probe_clock_{y.lower()}", deck, events))
            for pin in self.async_pins:
                for n, side in enumerate(self.sides):
                    deck, events = flipflop.async_arc(self.cell, self.path, self.ports, ff, pin, y, side,
                                                      self._probe_points(), self.slews, self.loads, fixed, vdd)
                    jobs.append(self._job(f"ff_probe_{pin.lower()}_{y.lower()}_{n}", deck, events))
        return jobs + self.round_jobs(0)

    def _delays(self, values: dict, points, events: tuple[int, ...]) -> list[list[float]]:
        return [[values[f"delay_{i}_{j}_{n}"] for n in events] for i, j in points]

    def _stored(self, values: dict, y: str) -> None:
        """Stop unless every clock rise of the probe moved y: event 0 stores D = 1, event 2 stores D = 0."""
        ff = self.ff
        for i, j in self._probe_points():
            for n, value in ((0, 1), (2, 0)):
                if values.get(f"delay_{i}_{j}_{n}") is None:
                    edge = "rise" if (value == 1) == (y == ff.q) else "fall"
                    raise CharacteriseError(
                        f"{self.where}: the {ff.clock} rise never stored {ff.data} = {value}, since {y} did not "
                        f"{edge} within {flipflop.PROBE_WINDOW_S * 1e9:g} ns of the edge (probe at "
                        f"{self.slews[i] * 1e9:g} ns and {self.loads[j] * 1e12:g} pF)")

    def second_jobs(self, done: dict) -> list[Job]:
        ff, vdd = self.ff, self.vdd
        jobs = []
        for y in (ff.q, ff.qn):
            values = done[self.name(f"ff_probe_clock_{y.lower()}")].values
            self._stored(values, y)
            least, most = self._delays(values, self._probe_points(), (0, 2))
            t50 = _probe_t50(least, most, self.loads, f"{self.where}: {ff.clock} -> {y}")
            for i in range(len(self.slews)):
                points = [(i, j) for j in range(len(self.loads))]
                deck, events = flipflop.clock_arc(self.cell, self.path, self.ports, ff, y, points, self.slews,
                                                  self.loads, _window(t50), vdd)
                jobs.append(self._job(f"ff_clock_{y.lower()}_{i}", deck, events))
            for pin in self.async_pins:
                totals, probes = [], []
                for n in range(len(self.sides)):
                    values = done[self.name(f"ff_probe_{pin.lower()}_{y.lower()}_{n}")].values
                    least, most = self._delays(values, self._probe_points(), (0,))
                    totals.append(least[0] + most[0])
                    probes.append((least, most))
                n = slowest(totals)
                self.chosen[(pin, y)] = n
                t50 = _probe_t50(*probes[n], self.loads, f"{self.where}: {pin} -> {y}")
                for i in range(len(self.slews)):
                    points = [(i, j) for j in range(len(self.loads))]
                    deck, events = flipflop.async_arc(self.cell, self.path, self.ports, ff, pin, y, self.sides[n],
                                                      points, self.slews, self.loads, _window(t50), vdd)
                    jobs.append(self._job(f"ff_{pin.lower()}_{y.lower()}_{i}", deck, events))
        self.take(done)
        return jobs + self.round_jobs(1)

    # constraint rounds: 0 measures both ends of every search, each later one a midpoint
    def _groups(self) -> dict[str, list[flipflop.Search]]:
        groups = {}
        for s in self.searches:
            groups.setdefault(f"{s.kind}_{s.pin}_{s.edge}".lower(), []).append(s)
        return groups

    def round_jobs(self, halving: int) -> list[Job]:
        ff, vdd, load = self.ff, self.vdd, self.loads[0]
        jobs = []
        for group, found in self._groups().items():
            planned = []
            for s in found:
                if halving == 0:
                    for role, offset in zip(("working", "failing"), flipflop.bracket(s, self.slews)):
                        planned.append((s, role, offset, flipflop.trial(s, ff, offset, self.slews, load, vdd)))
                else:
                    offset = self.bisections[s.tag()].midpoint()
                    planned.append((s, "midpoint", offset, flipflop.trial(s, ff, offset, self.slews, load, vdd)))
            deck = flipflop.trial_deck(self.cell, self.path, self.ports, ff, [p[3] for p in planned], load, vdd,
                                       f"{group} of {self.cell}, round {halving}")
            jobs.append(self._job(f"ff_{group}_r{halving}", deck, {"planned": planned}))
        self.pending = jobs
        return jobs

    def search_where(self, s: flipflop.Search) -> str:
        return (f"{self.where}: {s.kind} of {s.pin} ({s.edge}) against {self.ff.clock}, slew entries "
                f"{s.slew} and {s.clock_slew}")

    def take(self, done: dict) -> None:
        """Read the pending round's trials into the bisections."""
        for job in self.pending:
            values = done[job.name].values
            ends = {}
            for n, (s, role, offset, t) in enumerate(job.windows["planned"]):
                o = flipflop.outcome(t, self.ff, values, n)
                if role == "midpoint":
                    b = self.bisections[s.tag()]
                    b.take(offset, flipflop.works(o, t.value, b.reference_s, self.vdd))
                    continue
                ends.setdefault(s.tag(), {})[role] = (offset, o, t)
            for tag, e in ends.items():
                s = next(x for x in self.searches if x.tag() == tag)
                (w_off, w_out, w_trial), (f_off, f_out, f_trial) = e["working"], e["failing"]
                reference = w_out.delay_s
                w_ok = flipflop.works(w_out, w_trial.value, None, self.vdd)
                f_ok = flipflop.works(f_out, f_trial.value, reference if w_ok else None, self.vdd)
                try:
                    flipflop.start(w_ok, f_ok, self.search_where(s))
                except flipflop.FlipFlopError as exc:
                    raise CharacteriseError(f"{exc} ({done[job.name].folder})") from None
                self.bisections[tag] = flipflop.Bisection(w_off, f_off, reference_s=reference)
        self.pending = []

    # ---- tables ----
    def _settled(self, values: dict, tag: str, e: flipflop.Event, y: str, leak: dict, where: str,
                 energy: bool = True) -> float:
        """The leakage after an event, once its outputs are settled and, for a window whose energy
        is used, its supply current is near it."""
        levels, q = e.after
        both = self.ff.preset is not None and levels.get(self.ff.preset) == 0 and levels.get(self.ff.clear) == 0
        q_level, qn_level = q, (self.ff.both_qn if both else 1 - q)
        y_level, z_level = (q_level, qn_level) if y == self.ff.q else (qn_level, q_level)
        vdd = self.vdd
        for name, level in (("y_end", y_level), ("z_end", z_level)):
            v = values[f"{name}_{tag}"]
            if abs(v - level * vdd) > decks.SETTLED * vdd:
                raise CharacteriseError(f"{where}: {y if name == 'y_end' else 'the other output'} is at {v:.4g} V "
                                        f"at the window's end, not settled near {level * vdd:g} V")
        leak_w = flipflop.leak_of(leak, self.ff, levels, q)
        if energy:
            check_supply(where, values[f"supply_current_{tag}"], leak_w, vdd)
        return leak_w

    def tables(self, r: CellResult, done: dict) -> None:
        ff, vdd, slews, loads = self.ff, self.vdd, self.slews, self.loads
        n_s, n_l = len(slews), len(loads)
        leak_values = done[self.name("ff_leakage_q1")].values | done[self.name("ff_leakage_q0")].values
        leak = flipflop.read_leakage(ff, leak_values, vdd, self.where)
        r.flip_flop = ff
        r.leakage = [(st.when(ff), w * 1e12) for st, w in leak.values()]
        caps = {p: ([], []) for p in ff.inputs}

        def charge(values, tag, pin, rising):
            c = values[f"input_charge_{tag}"] / vdd * 1e12
            caps[pin][0 if rising else 1].append(-c if rising else c)

        # pin edges that move no output
        job = done[self.name("ff_pins")]
        events = self._events("ff_pins")
        energy = {}
        for i in range(n_s):
            for n, e in enumerate(events[i]):
                tag = f"{i}_{n}"
                leak_w = self._settled(job.values, tag, e, ff.q, leak, f"{self.where} ({job.folder}): {e.pin} "
                                                                      f"{'rise' if e.rising else 'fall'} slew {i}")
                energy.setdefault((e.pin, e.rising), []).append(
                    flipflop.event_energy(job.values, tag, e, leak_w, vdd, 0.0))
                charge(job.values, tag, e.pin, e.rising)
        steady_rise = energy[(ff.clock, True)]
        r.pin_power = {ff.clock: (steady_rise, energy[(ff.clock, False)]),
                       ff.data: (energy[(ff.data, True)], energy[(ff.data, False)])}
        for pin in self.async_pins:
            r.pin_power[pin] = (energy[(pin, True)], None)      # the release; the assertion's is on the output

        # clock arcs
        for y in (ff.q, ff.qn):
            job, events = self._merged(done, f"ff_clock_{y.lower()}")
            t = {k: [[0.0] * n_l for _ in range(n_s)] for k in
                 ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power")}
            for i in range(n_s):
                for j in range(n_l):
                    for n, e in enumerate(events[(i, j)]):
                        tag = f"{i}_{j}_{n}"
                        where = f"{self.where} ({job.folder}): {ff.clock} -> {y} slew {i} load {j} event {n}"
                        leak_w = self._settled(job.values, tag, e, y, leak, where, energy=n != 1)
                        charge(job.values, tag, ff.clock, e.rising)
                        if n == 1:
                            continue
                        y_rises = (n == 0) == (y == ff.q)
                        edge = "rise" if y_rises else "fall"
                        t[f"cell_{edge}"][i][j] = job.values[f"delay_{tag}"] * 1e9
                        t[f"{edge}_transition"][i][j] = job.values[f"slew_{tag}"] * 1e9
                        if y_rises:
                            t["rise_power"][i][j] = (flipflop.event_energy(job.values, tag, e, leak_w, vdd, loads[j])
                                                     - steady_rise[i])
            r.timing.append(TimingArc(ff.clock, y, False, "", t["cell_rise"], t["rise_transition"], t["cell_fall"],
                                      t["fall_transition"], t["rise_power"], None, timing_type="rising_edge",
                                      sense="non_unate"))

        # preset and clear
        for pin in self.async_pins:
            value = 1 if pin == ff.preset else 0
            for y in (ff.q, ff.qn):
                job, events = self._merged(done, f"ff_{pin.lower()}_{y.lower()}")
                y_rises = (y == ff.q) == (value == 1)
                edge = "rise" if y_rises else "fall"
                delay = [[0.0] * n_l for _ in range(n_s)]
                slew = [[0.0] * n_l for _ in range(n_s)]
                power = [[0.0] * n_l for _ in range(n_s)]
                for i in range(n_s):
                    for j in range(n_l):
                        for n, e in enumerate(events[(i, j)]):
                            tag = f"{i}_{j}_{n}"
                            where = f"{self.where} ({job.folder}): {pin} -> {y} slew {i} load {j} event {n}"
                            leak_w = self._settled(job.values, tag, e, y, leak, where, energy=n == 0)
                            charge(job.values, tag, pin, e.rising)
                            if n == 0:
                                delay[i][j] = job.values[f"delay_{tag}"] * 1e9
                                slew[i][j] = job.values[f"slew_{tag}"] * 1e9
                                power[i][j] = flipflop.event_energy(job.values, tag, e, leak_w, vdd,
                                                                    loads[j] if y_rises else loads[0])
                tables = dict(cell_rise=None, rise_transition=None, cell_fall=None, fall_transition=None,
                              rise_power=power if y_rises else None, fall_power=None)
                tables[f"cell_{edge}"] = delay
                tables[f"{edge}_transition"] = slew
                r.timing.append(TimingArc(pin, y, y_rises, "", timing_type="preset" if y_rises else "clear",
                                          **tables))

        for p, (rise, fall) in caps.items():
            r.capacitance[p] = (flipflop.median_or_fail(rise, f"{p} rising in {self.where}"),
                                flipflop.median_or_fail(fall, f"{p} falling in {self.where}"))
        self._constraints(r)

    def _events(self, kind: str) -> dict:
        return self._jobs[kind].windows

    def _merged(self, done: dict, kind: str) -> tuple[ngspice.Result, dict]:
        """The runs of one arc, one a slew, as one result and one map of events."""
        values, events, folders = {}, {}, []
        for i in range(len(self.slews)):
            result = done[self.name(f"{kind}_{i}")]
            values |= result.values
            events |= self._events(f"{kind}_{i}")
            folders.append(result.folder)
        return ngspice.Result(values, 0, 0, 0.0, folders[0].parent / f"{kind}_*"), events

    def _constraints(self, r: CellResult) -> None:
        ff = self.ff
        entries = self.entries
        r.constraint_slews_ns = [self.slews[i] * 1e9 for i in entries]

        def grid(kind: str, pin: str, edge: str):
            return [[flipflop.constraint_value(self.bisections[flipflop.Search(kind, pin, edge, i, k).tag()],
                                               flipflop.Search(kind, pin, edge, i, k)) for k in entries]
                    for i in entries]

        def row(pin: str, edge: str):
            """The widest pulse over the side states."""
            out = []
            for i in entries:
                found = [flipflop.Search("width", pin, edge, i, i, n)
                         for n in range(len(flipflop.width_sides(ff, pin)))]
                out.append(max(flipflop.constraint_value(self.bisections[s.tag()], s) for s in found))
            return out

        for kind in ("setup", "hold"):
            r.constraints.append(Constraint(ff.data, ff.clock, f"{kind}_rising", grid(kind, ff.data, "rise"),
                                            grid(kind, ff.data, "fall")))
        for kind in ("recovery", "removal"):
            for pin in self.async_pins:
                r.constraints.append(Constraint(pin, ff.clock, f"{kind}_rising", grid(kind, pin, "rise"), None))
        r.constraints.append(Constraint(ff.clock, ff.clock, "min_pulse_width", row(ff.clock, "rise"),
                                        row(ff.clock, "fall")))
        for pin in self.async_pins:
            r.constraints.append(Constraint(pin, pin, "min_pulse_width", None, row(pin, "fall")))
