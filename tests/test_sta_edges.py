import collections
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ugateslice.liberty import reader
from ugateslice.sim import ngspice

REPO = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "liberty" / "async_arc_types.lib"
LIBERTY = [REPO / "lib" / f"ugateslice_{name}.lib" for name in ngspice.corners()]
EDGE_LINE = re.compile(r"^\s+([\^v]) -> ([\^v]) ")


class StaError(RuntimeError):
    pass


def _text(value) -> str:
    return str(value).strip('"')


def expected_edges(path: Path) -> dict[tuple[str, str, str], collections.Counter]:
    """(cell, related pin, output) -> count of each (input edge, output edge) that the delay
    tables ask for; '*' stands for either input edge of a non-unate arc."""
    expected = collections.defaultdict(collections.Counter)
    for cell in reader.read(path).get_groups("cell"):
        name = _text(cell.args[0])
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = _text(timing.get("timing_type", "combinational"))
                if kind in reader.CHECKS:
                    continue
                sense = _text(timing.get("timing_sense", "non_unate"))
                for table, out in (("cell_rise", "^"), ("cell_fall", "v")):
                    if not timing.get_groups(table):
                        continue
                    if kind == "rising_edge":
                        into = "^"
                    elif sense == "positive_unate":
                        into = out
                    elif sense == "negative_unate":
                        into = "v" if out == "^" else "^"
                    else:
                        into = "*"
                    expected[(name, _text(timing["related_pin"]), _text(pin.args[0]))][(into, out)] += 1
    return expected


def _netlist(path: Path) -> str:
    ports, lines = [], []
    for cell in reader.read(path).get_groups("cell"):
        name = _text(cell.args[0])
        conns = []
        for pin in cell.get_groups("pin"):
            p = _text(pin.args[0])
            net = f"{name}_{p}"
            ports.append((_text(pin.get("direction")), net))
            conns.append(f".{p}({net})")
        lines.append(f"  {name} u_{name} ({', '.join(conns)});")
    head = [f"module top ({', '.join(n for _, n in ports)});"] + [f"  {d} {n};" for d, n in ports]
    return "\n".join(head + lines + ["endmodule", ""])


def built_edges(path: Path, arcs, folder: Path) -> dict[tuple[str, str, str], collections.Counter]:
    """(cell, related pin, output) -> count of each (input edge, output edge) that OpenSTA
    builds, with preset and clear arcs enabled."""
    if shutil.which("sta") is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    if not path.is_file():
        raise StaError(f"Liberty file missing: {path}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(_netlist(path))
    script = ["set sta_preset_clear_arcs_enabled 1", f"read_liberty {path.resolve()}", "read_verilog top.v",
              "link_design top"]
    for cell, related, out in arcs:
        script += [f'puts "== {cell} {related} {out}"',
                   f"report_edges -from [get_pins u_{cell}/{related}] -to [get_pins u_{cell}/{out}]"]
    (folder / "edges.tcl").write_text("\n".join(script + ["puts \"== end\"", ""]))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "edges.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if done.returncode != 0 or bad or "== end" not in log:
        raise StaError(f"sta on {path} exited {done.returncode}: {(bad or log.splitlines()[-3:])}")

    built = collections.defaultdict(collections.Counter)
    key = None
    for line in log.splitlines():
        if line.startswith("== "):
            key = tuple(line[3:].split()) if line != "== end" else None
            continue
        m = EDGE_LINE.match(line)
        if m and key:
            built[key][(m.group(1), m.group(2))] += 1
    return built


def missing_edges(path: Path, folder: Path) -> list[str]:
    expected = expected_edges(path)
    built = built_edges(path, sorted(expected), folder)
    missing = []
    for arc, edges in sorted(expected.items()):
        have = collections.Counter(built.get(arc, {}))
        for (into, out), count in sorted(edges.items()):
            if into == "*":
                found = have[("^", out)] + have[("v", out)]
            else:
                found = have[(into, out)]
            if found < count:
                missing.append(f"{' '.join(arc)} {into} -> {out}: {count} tables, {found} edges")
    return missing


# ---- COMMITTED LIBERTY ----

@pytest.mark.parametrize("path", LIBERTY, ids=[p.stem for p in LIBERTY])
def test_sta_builds_an_edge_for_every_delay_table(path, tmp_path):
    assert missing_edges(path, tmp_path) == []


# ---- THE CHECK ----

def test_preset_on_falling_output_is_missing(tmp_path):
    missing = missing_edges(CASE, tmp_path)
    assert missing == ["case_latch_wrong R_N Q_N v -> ^: 1 tables, 0 edges",
                       "case_latch_wrong S_N Q_N v -> v: 1 tables, 0 edges"]


def test_expected_edges_follow_sense_and_type():
    expected = expected_edges(CASE)
    assert expected[("case_latch_right", "S_N", "Q")] == {("v", "^"): 1}
    assert expected[("case_latch_right", "R_N", "Q")] == {("v", "v"): 1}
    assert expected[("case_latch_right", "S_N", "Q_N")] == {("v", "v"): 1}
    assert expected[("case_latch_right", "R_N", "Q_N")] == {("v", "^"): 1}
    assert expected[("case_inv", "A", "Y")] == {("^", "v"): 1, ("v", "^"): 1}


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(reader.LibertyError, match="missing"):
        missing_edges(tmp_path / "nokit.lib", tmp_path)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(CASE.read_text().replace("cell (case_inv) {", "cell (case_inv) {{", 1))
    with pytest.raises(reader.LibertyError):
        missing_edges(path, tmp_path / "sta")


def test_liberty_that_sta_refuses_fails(tmp_path):
    path = tmp_path / "refused.lib"
    path.write_text(CASE.read_text().replace("time_unit : \"1ns\";", "time_unit : \"1parsec\";", 1))
    with pytest.raises(StaError):
        built_edges(path, [("case_inv", "A", "Y")], tmp_path / "sta")
