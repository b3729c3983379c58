from __future__ import annotations

import csv
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import metastability as meta

LATCHES = {"meta_rslatch_a": ("ugs_rslatch_a", "A"), "meta_rslatch_b": ("ugs_rslatch_b", "B")}
ROWS = {"meta_rslatch_a": "tau_agree_rslatch_a", "meta_rslatch_b": "tau_agree_rslatch_b"}
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FOLDER = re.compile(r"^(?P<corner>.+)_vdd_(?P<vdd>[0-9.]+)$")

# the ideal two-stage Miller model of the counted reading's choice (tests/test_metastability.py)
IDEAL = {"gm_s": 1e-3, "r_ohm": 20e3, "c_f": 20e-15, "cg_f": 2e-15}


class ReportError(RuntimeError):
    """A signoff run folder that lacks what the report needs; the message names the file."""


@dataclass
class Row:
    latch: str
    vdd: float
    temp: float
    figures: dict[str, float]

    @property
    def ratio(self) -> float:
        return self.figures["tau_ac_ps"] / self.figures["tau_tran_ps"]

    @property
    def agrees(self) -> bool:
        return abs(self.ratio - 1) <= meta.AGREE_FRACTION


def read_log(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    values = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        m = LINE.match(line.strip())
        if not m:
            continue
        try:
            values[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ReportError(f"{path}, line {n}: not a number: {line.strip()}") from None
    if "agree_temps" not in values:
        raise ReportError(f"{path}: no agree_temps line: the bench did not finish")
    return values


def rows_of(run: Path, bench: str) -> list[Row]:
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise ReportError(f"{folder}: missing: the signoff run did not run {bench}")
    rows = []
    for sub in sorted(folder.iterdir()):
        m = FOLDER.match(sub.name)
        if not sub.is_dir() or not m:
            continue
        values = read_log(sub / "command.log")
        for temp in meta.TEMPS_C:
            t = meta.temp_name(temp)
            try:
                figures = {name: values[f"{name}_{t}"] for name in meta.FIGURES + meta.EXTRA}
            except KeyError as exc:
                raise ReportError(f"{sub / 'command.log'}: no figure {exc.args[0]}_{t}") from None
            rows.append(Row(LATCHES[bench][0], float(m.group("vdd")), temp, figures))
    expected = len(meta.SUPPLIES_V) * len(meta.TEMPS_C)
    if len(rows) != expected:
        raise ReportError(f"{folder}: {len(rows)} points, the study has {expected}")
    return sorted(rows, key=lambda r: (-r.vdd, r.temp))


def faster(a: list[Row], b: list[Row], figure: str, higher_is_better: bool) -> dict[str, int]:
    """Points at which each latch has the better FIGURE; ties are counted apart."""
    count = {"A": 0, "B": 0, "tie": 0}
    index = {(r.vdd, r.temp): r for r in b}
    for ra in a:
        rb = index.get((ra.vdd, ra.temp))
        if rb is None:
            raise ReportError(f"no point of B at {ra.vdd:g} V and {ra.temp:g} C")
        x, y = ra.figures[figure], rb.figures[figure]
        if x == y:
            count["tie"] += 1
        elif (x > y) == higher_is_better:
            count["A"] += 1
        else:
            count["B"] += 1
    return count


def ideal_readings() -> dict[str, float]:
    """The three readings on the ideal model, and its closed-form tau, in ps."""
    gm, r, c, cg = IDEAL["gm_s"], IDEAL["r_ohm"], IDEAL["c_f"], IDEAL["cg_f"]
    freq, h = ideal_cascade(gm, r, c, cg)
    readings = meta.ac_readings(freq, h)
    exact = (c + 4 * cg) / (gm - 1 / r) * 1e12
    return {"exact": exact, "gbw": readings["tau_gbw_ps"], "fu": readings["tau_fu_ps"],
            "root": readings["tau_root_ps"]}


def ideal_cascade(gm: float, r: float, c: float, cg: float) -> tuple[np.ndarray, np.ndarray]:
    """H = v(3)/v(2) of three stages (transconductance gm, output r and c, cg from input to
    output), the third unloaded, on the study's sweep. The closed pair of two such stages has
    s = (gm - 1/r) / (c + 2 cm) with cm = 2 cg, the total coupling between its nodes."""
    decades = math.log10(meta.AC_STOP_HZ / meta.AC_START_HZ)
    freq = np.logspace(math.log10(meta.AC_START_HZ), math.log10(meta.AC_STOP_HZ),
                       int(round(decades * meta.AC_POINTS_PER_DECADE)) + 1)
    s = 2j * math.pi * freq
    h4 = -(gm - s * cg) / (1 / r + s * (c + cg))
    h = -(gm - s * cg) / (1 / r + s * c + 2 * s * cg - s * cg * h4)
    return freq, h


def _commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise ReportError(f"cannot name the commit: {exc}") from exc
    return head + (" with uncommitted changes" if dirty else "")


def render(run: Path, commit: str) -> str:
    report_path = run / "report.json"
    if not report_path.is_file():
        raise ReportError(f"{report_path}: missing: run `signoff run signoff/ugateslice.toml` first")
    report = json.loads(report_path.read_text())
    values_path = run / "spec" / "values.csv"
    if not values_path.is_file():
        raise ReportError(f"{values_path}: missing")
    with open(values_path) as f:
        agree = {(r["row"], r["where"]): r["value"] for r in csv.DictReader(f)}
    rows = {bench: rows_of(run, bench) for bench in LATCHES}
    ideal = ideal_readings()

    out = ["<!-- Generated by `make reports/metastability.md` (python3 -m ugateslice.study.meta_report) "
           "from a signoff run; do not edit. -->", "",
           "# Metastability of the RS latches", "",
           f"Figures are from `signoff run signoff/ugateslice.toml` on commit {commit} "
           f"(verdict {report.get('verdict', 'unknown')}), benches meta_rslatch_a and meta_rslatch_b, "
           "tt, on the netlists that `signoff extract` writes. Each bench runs the study at one supply "
           "and the four temperatures.", "",
           "## Method", "",
           "- Vm is read from the DC transfer curve of the gate driving Q, with S_N high, where "
           "Vout = Vin. A 5 mV sweep finds the crossing and a 10 uV sweep around it gives Vm.",
           "- Three copies of that gate, cut from the extracted latch, are cascaded with node 1 held "
           f"at Vm by a source with ac 1. The sweep runs from {meta.AC_START_HZ / 1e6:g} MHz to "
           f"{meta.AC_STOP_HZ / 1e12:g} THz at {meta.AC_POINTS_PER_DECADE} points a decade. A0, f_3dB, "
           "GBW = A0 f_3dB and f_u are read from the stage response H = v(3)/v(2).",
           "- tau_ac is 1/s* for s* the fastest positive real root of H(s) = -1. H is fitted below "
           f"{meta.FIT_MAX_HZ / 1e9:g} GHz by rational functions of orders "
           f"{', '.join(map(str, meta.FIT_ORDERS))}, and the median root is taken.",
           "- tau_y is the positive real pole of the closed latch's impedance at Q, at its metastable "
           "operating point. It is reported and never counted.",
           f"- tau_tran is fitted to ln|V(Q) - V(Q_N)| from {meta.GROWTH_LOW_V * 1e3:g} to "
           f"{meta.GROWTH_HIGH_V * 1e3:g} mV, on the run found by bisecting the release offset of S_N "
           f"against R_N (at most {meta.MAX_HALVINGS} halvings), once a run hangs "
           f"{meta.HANG_TAU} tau_ac past the ordinary delay.",
           f"- A temperature agrees when tau_ac is within {meta.AGREE_FRACTION:.0%} of tau_tran.", "",
           "The counted reading was chosen on an ideal two-stage Miller model (the closed pair's root is "
           "s = (Gm - 1/R)/(C + 2 Cm)) before any transient was compared. The three readings of that "
           "model's three-stage cascade, computed by this generator, are:", "",
           "| reading | tau (ps) | error against the closed form |",
           "|---|---|---|",
           f"| closed form | {ideal['exact']:.2f} | |"]
    for key, label in (("gbw", "1/(2 pi A0 f_3dB)"), ("fu", "1/(2 pi f_u)"), ("root", "root of H(s) = -1")):
        out.append(f"| {label} | {ideal[key]:.2f} | {ideal[key] / ideal['exact'] - 1:+.1%} |")
    out += ["", "The root is long even on the ideal model because the third copy's output is "
            "unloaded, so that copy's gain at s* exceeds the closed pair's and its Miller "
            "capacitance loads node 3 more than the partner gate does in the latch.", ""]

    for bench, (cell, config) in LATCHES.items():
        out += [f"## Configuration {config} ({cell})", ""]
        supplies = sorted({r.vdd for r in rows[bench]}, reverse=True)
        counts = []
        for vdd in supplies:
            key = (ROWS[bench], f"typ_1p20V_27C vdd={vdd:g}")
            value = agree.get(key)
            counts.append(f"{float(value):g} at {vdd:g} V" if value is not None else f"missing at {vdd:g} V")
        out += [f"agree_temps (row {ROWS[bench]}): {', '.join(counts)}.", "",
                "| V | C | Vm (V) | A0 | f_3dB (MHz) | GBW (GHz) | f_u (GHz) | tau_gbw (ps) | tau_fu (ps) "
                "| tau_ac (ps) | tau_y (ps) | tau_tran (ps) | tau_ac / tau_tran | fit residual |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rows[bench]:
            f = r.figures
            out.append(f"| {r.vdd:g} | {r.temp:g} | {f['vm_v']:.4f} | {f['a0']:.1f} | {f['f3db_hz'] / 1e6:.1f} "
                       f"| {f['gbw_hz'] / 1e9:.3f} | {f['fu_hz'] / 1e9:.2f} | {f['tau_gbw_ps']:.1f} "
                       f"| {f['tau_fu_ps']:.1f} | {f['tau_ac_ps']:.1f} | {f['tau_y_ps']:.1f} "
                       f"| {f['tau_tran_ps']:.1f} | {r.ratio:.3f} | {f['growth_residual']:.1e} |")
        out.append("")

    a, b = rows["meta_rslatch_a"], rows["meta_rslatch_b"]
    gbw = faster(a, b, "gbw_hz", higher_is_better=True)
    tran = faster(a, b, "tau_tran_ps", higher_is_better=False)
    n = len(a)
    out += ["## Comparison", "",
            f"- Higher GBW: A at {gbw['A']}, B at {gbw['B']} of {n} points"
            + (f", equal at {gbw['tie']}" if gbw["tie"] else "") + ".",
            f"- Faster resolution by transient (shorter tau_tran): A at {tran['A']}, B at {tran['B']} of "
            f"{n} points" + (f", equal at {tran['tie']}" if tran["tie"] else "") + ".",
            "- The paper's 5 V figures are context only and are not compared.", ""]

    misses = [r for r in a + b if not r.agrees]
    out += ["## Misses", ""]
    if misses:
        out += ["| latch | V | C | tau_ac (ps) | tau_tran (ps) | tau_ac / tau_tran |", "|---|---|---|---|---|---|"]
        out += [f"| {r.latch} | {r.vdd:g} | {r.temp:g} | {r.figures['tau_ac_ps']:.1f} "
                f"| {r.figures['tau_tran_ps']:.1f} | {r.ratio:.3f} |" for r in misses]
    else:
        out.append(f"None: tau_ac is within {meta.AGREE_FRACTION:.0%} of tau_tran at every point.")
    out += ["", "Plots of each point (transfer curve with Vm, |H| with f_3dB and f_u, growth fit) are "
            "written by the benches under build/plots and are not committed.", ""]
    return "\n".join(out)


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m ugateslice.study.meta_report SIGNOFF_RUN_FOLDER OUTPUT.md", file=sys.stderr)
        return 2
    try:
        text = render(Path(argv[0]), _commit())
    except (ReportError, meta.StudyError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
