from __future__ import annotations

from pathlib import Path

from liberty.parser import parse_liberty

# the table entry that Verilog specify takes: input slew index 1, load index 1 (for a
# constraint: the constrained and the related pin's slew index 1)
SPECIFY_POINT = (1, 1)
CHECKS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


class LibertyError(RuntimeError):
    """A Liberty file that is missing or cannot be read; the message names it."""


def read(path: Path):
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as exc:        # the parser raises its grammar library's own errors
        raise LibertyError(f"{path}: not readable Liberty: {str(exc).splitlines()[0]}") from None


def _entry(group, kind: str, where: str) -> float:
    tables = group.get_groups(kind)
    if len(tables) != 1:
        raise LibertyError(f"{where}: {len(tables)} {kind} tables, one expected")
    values = tables[0].get_array("values")
    i, j = SPECIFY_POINT
    try:
        return float(values[i][j])
    except (IndexError, ValueError) as exc:
        raise LibertyError(f"{where}: {kind} has no entry {SPECIFY_POINT}: {exc}") from None


def specify_point(path: Path) -> tuple[float, float]:
    """Input slew (ns) and load (pF) of SPECIFY_POINT in the delay template of the library."""
    lib = read(path)
    templates = [t for t in lib.get_groups("lu_table_template")
                 if str(t.get("variable_2", "")).strip('"') == "total_output_net_capacitance"]
    if len(templates) != 1:
        raise LibertyError(f"{path}: {len(templates)} delay templates, one expected")
    i, j = SPECIFY_POINT
    try:
        return (float(templates[0].get_array("index_1")[0][i]), float(templates[0].get_array("index_2")[0][j]))
    except (IndexError, ValueError, TypeError) as exc:
        raise LibertyError(f"{path}: the delay template has no point {SPECIFY_POINT}: {exc}") from None


def specify_delays(path: Path) -> dict[str, dict[tuple[str, str], tuple[float, float]]]:
    """cell -> (input, output) -> (rise, fall) in ns, at SPECIFY_POINT of each arc.

    A latch's preset or clear arc moves its output one way only; its one table gives both values.
    """
    lib = read(path)
    out = {}
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        arcs = {}
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing.get("timing_type", "")).strip('"') in CHECKS:
                    continue
                related = str(timing["related_pin"]).strip('"')
                where = f"{path}: {name} {related} -> {pin.args[0]}"
                present = [k for k in ("cell_rise", "cell_fall") if timing.get_groups(k)]
                if timing.get("timing_type") in ("preset", "clear") and len(present) == 1:
                    value = _entry(timing, present[0], where)
                    arcs[(related, str(pin.args[0]))] = (value, value)
                    continue
                arcs[(related, str(pin.args[0]))] = (_entry(timing, "cell_rise", where),
                                                     _entry(timing, "cell_fall", where))
        out[name] = arcs
    return out


def specify_checks(path: Path) -> dict[str, list[tuple[str, str, str, str, float]]]:
    """cell -> (timing_type, constrained pin, related pin, edge, ns) at SPECIFY_POINT of each
    constraint table, edge being the table's rise or fall. A pulse width's one-dimensional table
    gives its entry SPECIFY_POINT[0]."""
    lib = read(path)
    out = {}
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        found = []
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = str(timing.get("timing_type", "")).strip('"')
                if kind not in CHECKS:
                    continue
                related = str(timing["related_pin"]).strip('"')
                where = f"{path}: {name} {kind} of {pin.args[0]} against {related}"
                for edge in ("rise", "fall"):
                    tables = timing.get_groups(f"{edge}_constraint")
                    if not tables:
                        continue
                    if kind == "min_pulse_width":
                        values = tables[0].get_array("values")
                        try:
                            value = float(values[0][SPECIFY_POINT[0]])
                        except (IndexError, ValueError) as exc:
                            raise LibertyError(f"{where}: {edge}_constraint has no entry {SPECIFY_POINT[0]}: "
                                               f"{exc}") from None
                    else:
                        value = _entry(timing, f"{edge}_constraint", where)
                    found.append((kind, str(pin.args[0]), related, edge, value))
        if found:
            out[name] = found
    return out
