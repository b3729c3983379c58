from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from ugateslice import kit
from ugateslice.liberty import extracted
from ugateslice.sim import ngspice
from ugateslice.study import meta_report
from ugateslice.study import metastability as meta

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "metastability"
EXTRACTED = ROOT / "build" / "extracted"
TYP = ngspice.corners()["typ_1p20V_27C"]

# ideal stages: (gm, r, c, cg), cg from input to output of each stage
IDEAL_MODELS = [
    (1e-3, 20e3, 20e-15, 2e-15),
    (1e-3, 20e3, 10e-15, 4e-15),       # strong Miller coupling
    (0.5e-3, 60e3, 15e-15, 1e-15),     # high gain, weak coupling
]
STRONG_MILLER_MISS = pytest.mark.xfail(
    strict=True, reason="listed miss: at cg/c = 0.4 the three-stage cascade's root is 10.7% long, "
    "since the unloaded third copy has a gain above 1 at s*; it is still the closest reading")


def closed_form_tau_s(gm, r, c, cg):
    return (c + 4 * cg) / (gm - 1 / r)


# ---- CHOICE OF THE COUNTED READING ----

@pytest.mark.parametrize("model", [IDEAL_MODELS[0], pytest.param(IDEAL_MODELS[1], marks=STRONG_MILLER_MISS),
                                   IDEAL_MODELS[2]])
def test_counted_reading_is_closest_to_the_ideal_root(model):
    freq, h = meta_report.ideal_cascade(*model)
    readings = meta.ac_readings(freq, h)
    exact_ps = closed_form_tau_s(*model) * 1e12
    errors = {k: abs(readings[f"tau_{k}_ps"] / exact_ps - 1) for k in ("gbw", "fu", "root")}
    assert min(errors, key=errors.get) == meta.COUNTED_READING
    assert errors[meta.COUNTED_READING] < 0.05
    assert readings["tau_ac_ps"] == readings[f"tau_{meta.COUNTED_READING}_ps"]


def test_ideal_cascade_through_ngspice_matches_its_closed_form():
    gm, r, c, cg = IDEAL_MODELS[0]
    gate = "\n".join([".subckt storing_gate IN OUT HOLD VDD VSS", f"g1 OUT VSS IN VSS {gm:g}",
                      f"r1 OUT VSS {r:g}", f"c1 OUT VSS {c:g}", f"c2 IN OUT {cg:g}",
                      ".ends storing_gate"]) + "\n"
    result = ngspice.run(meta.cascade_deck(gate, 1.2, 0.0, "h.txt"), 27, "test/meta_ideal",
                         ngspice.models_header(TYP))
    data = meta.read_columns(result.folder / "h.txt", 2)
    readings = meta.ac_readings(data[:, 0], data[:, 1] + 1j * data[:, 2])
    freq, h = meta_report.ideal_cascade(gm, r, c, cg)
    analytic = meta.ac_readings(freq, h)
    assert readings["a0"] == pytest.approx(gm * r, rel=1e-3)
    assert readings["tau_root_ps"] == pytest.approx(analytic["tau_root_ps"], rel=5e-3)
    assert readings["tau_root_ps"] == pytest.approx(closed_form_tau_s(gm, r, c, cg) * 1e12, rel=0.03)


# ---- GAIN READINGS ----

def single_pole(a0, pole_hz):
    freq = np.logspace(6, 12, 301)
    return freq, -a0 / (1 + 1j * freq / pole_hz)


def test_gain_readings_of_a_single_pole_stage():
    freq, h = single_pole(20.0, 100e6)
    g = meta.gain_readings(freq, h)
    assert g["a0"] == pytest.approx(20.0, rel=1e-4)
    assert g["f3db_hz"] == pytest.approx(100e6, rel=2e-3)
    assert g["gbw_hz"] == pytest.approx(2e9, rel=2e-3)
    assert g["fu_hz"] == pytest.approx(100e6 * math.sqrt(399), rel=2e-3)


def test_gain_that_never_falls_below_one_fails():
    freq, h = single_pole(20.0, 1e14)
    with pytest.raises(meta.StudyError, match="never falls below"):
        meta.gain_readings(freq, h)


def test_gain_not_above_one_fails():
    freq, h = single_pole(0.9, 100e6)
    with pytest.raises(meta.StudyError, match="not above 1"):
        meta.gain_readings(freq, h)


def test_response_without_regeneration_gives_no_root():
    # a non-inverting stage: H = -1 has no positive real root
    freq, h = single_pole(-20.0, 100e6)
    with pytest.raises(meta.StudyError, match="positive real root"):
        meta.fitted_root(freq, h, "regeneration")


@pytest.mark.parametrize("v2, v3, fails", [
    (0.58, 0.58 + 0.0099, False), (0.58, 0.58 + 0.0101, True), (0.58 - 0.0101, 0.58, True), (0.58, 0.58 - 0.0099, False),
])
def test_cascade_bias_limit(v2, v3, fails):
    if fails:
        with pytest.raises(meta.StudyError, match="from Vm"):
            meta.check_bias(0.58, v2, v3)
    else:
        meta.check_bias(0.58, v2, v3)


# ---- DATA FILES ----

@pytest.mark.parametrize("name, message", [
    ("h_truncated.txt", "columns"),
    ("h_garbled.txt", "not a number"),
    ("h_empty.txt", "fewer than two"),
    ("absent.txt", "no data written"),
])
def test_bad_ac_output_fails(name, message):
    with pytest.raises(meta.StudyError, match=message):
        meta.read_columns(CASES / name, 2)


# ---- VM ----

def test_crossing_of_a_straight_line():
    vin = np.linspace(0, 1.2, 241)
    assert meta.crossing(vin, 1.2 - 2 * vin) == pytest.approx(0.4, abs=1e-12)


def test_curve_without_crossing_fails():
    vin = np.linspace(0, 1.2, 241)
    with pytest.raises(meta.StudyError, match="never crosses"):
        meta.crossing(vin, vin + 0.1)


def test_curve_crossing_twice_fails():
    vin = np.linspace(0, 1.2, 241)
    with pytest.raises(meta.StudyError, match="more than once"):
        meta.crossing(vin, vin + 0.01 * np.sin(vin * 20))


def _gate_a():
    net = extracted.read("ugs_rslatch_a", EXTRACTED)
    return meta.storing_gate(net, meta.Latch("ugs_rslatch_a"))


def test_vm_against_the_transfer_curve_and_a_tied_gate():
    gate = _gate_a()
    header = ngspice.models_header(TYP)
    coarse = ngspice.run(meta.dc_deck(gate, 1.2, 0, 1.2, meta.DC_STEP_V, "dc.txt"), 27, "test/meta_dc", header)
    curve = meta.read_columns(coarse.folder / "dc.txt", 1)
    vm = meta.crossing(curve[:, 0], curve[:, 1])

    # hand reading: the two samples where Vout - Vin changes sign, and their midpoint
    pairs = [(a, b) for a, b in zip(curve[:-1], curve[1:]) if (a[1] - a[0]) > 0 >= (b[1] - b[0])]
    assert len(pairs) == 1
    (vin0, _), (vin1, _) = pairs[0]
    assert abs(vm - (vin0 + vin1) / 2) <= meta.DC_STEP_V / 2

    # second simulation: the gate with its output tied to its input settles at Vm
    body = gate + "\n".join(["vdd vdd 0 1.2", "vss vss 0 0", "vhold hold 0 1.2",
                             "x1 n n hold vdd vss storing_gate", ".control", "op", "let vm = v(n)",
                             "print vm", ".endc", ".end"]) + "\n"
    tied = ngspice.run(ngspice.Deck("tied gate", body, measures=["vm"], analyses=1), 27,
                       "test/meta_tied", header)
    assert vm == pytest.approx(tied.values["vm"], abs=2e-3)


# ---- STORING GATE ----

@pytest.mark.parametrize("cell", ["ugs_rslatch_a", "ugs_rslatch_b"])
def test_storing_gate_cut_from_the_latch(cell):
    net = extracted.read(cell, EXTRACTED)
    gate = meta.storing_gate(net, meta.Latch(cell))
    lines = gate.splitlines()
    devices = [ln for ln in lines if ln.startswith("X")]
    assert len(devices) == 4
    assert all("Q_N" not in ln.split()[1:5] and "R_N" not in ln.split()[1:5] for ln in devices)
    coupling = sum(c for a, b, c in net.caps if {a, b} == {"Q", "Q_N"})
    copied = [float(ln.split()[3]) for ln in lines if ln.startswith("Cg") and set(ln.split()[1:3]) == {"IN", "OUT"}]
    assert sum(copied) == pytest.approx(coupling / 2, rel=1e-5)


def test_gate_with_a_third_input_is_refused():
    net = extracted.read("ugs_rslatch_a", path=CASES / "latch_three_inputs.spice")
    with pytest.raises(meta.StudyError, match="has inputs"):
        meta.storing_gate(net, meta.Latch("ugs_rslatch_a"))


# ---- GROWTH FIT ----

def growth_trace(tau_s, step_s, start_v=1e-4, noise=0.0, seed=1):
    t = np.arange(0, 30 * tau_s, step_s)
    dv = np.minimum(start_v * np.exp(t / tau_s), 1.2)
    if noise:
        dv = dv * (1 + noise * np.random.default_rng(seed).standard_normal(len(t)))
    return t, dv


def test_growth_of_a_known_exponential():
    t, dv = growth_trace(30e-12, 1e-12)
    g = meta.growth_fit(t, dv, 0)
    assert g.tau_s == pytest.approx(30e-12, rel=1e-3)
    assert g.residual < 1e-3


def test_growth_of_a_noisy_exponential():
    t, dv = growth_trace(30e-12, 1e-12, noise=0.02)
    g = meta.growth_fit(t, dv, 0)
    assert g.tau_s == pytest.approx(30e-12, rel=0.03)
    assert g.residual > 0.005


def test_growth_window_with_too_few_points_fails():
    t, dv = growth_trace(30e-12, 10e-12)
    with pytest.raises(meta.StudyError, match="points in the growth window"):
        meta.growth_fit(t, dv, 0)


def test_run_that_never_resolves_fails():
    t, dv = growth_trace(30e-12, 1e-12)
    with pytest.raises(meta.StudyError, match="did not resolve"):
        meta.growth_fit(t, np.minimum(dv, 0.05), 0)


def test_run_that_never_hangs_fails():
    t, dv = growth_trace(30e-12, 1e-12, start_v=5e-3)
    with pytest.raises(meta.StudyError, match="did not hang"):
        meta.growth_fit(t, dv, 0)


# ---- BISECTION ----

class FakeLatch:
    """Set for offsets below BALANCE_S, reset above; resolution slows as ln of the distance."""

    def __init__(self, balance_s=3.3e-12, tau_s=30e-12, delay_s=80e-12, floor_s=0.0,
                 unresolved_within_s=0.0, ends=None):
        self.balance_s, self.tau_s, self.delay_s = balance_s, tau_s, delay_s
        self.floor_s, self.unresolved_within_s, self.ends = floor_s, unresolved_within_s, ends
        self.calls = 0

    def __call__(self, offset_s, window_s):
        self.calls += 1
        d = max(abs(offset_s - self.balance_s), self.floor_s, 1e-30)
        resolve = self.delay_s + self.tau_s * max(0.0, math.log(1e-12 / d))
        if self.ends and abs(offset_s) == meta.OFFSET_S:
            result = self.ends[offset_s > 0]
        elif d <= self.unresolved_within_s or resolve > window_s:
            result = meta.UNRESOLVED
        else:
            result = meta.SET if offset_s < self.balance_s else meta.RESET
        return meta.Release(offset_s, result, np.zeros(2), np.zeros(2), resolve)


def test_bisection_finds_a_hanging_run():
    fake = FakeLatch()
    runs, hanging = meta.bisect(fake, fake.tau_s)
    assert hanging.resolve_s >= fake.delay_s + meta.HANG_TAU * fake.tau_s
    assert hanging.offset_s == pytest.approx(fake.balance_s, abs=1e-14)
    assert len(runs) == fake.calls <= meta.MAX_HALVINGS + 2


@pytest.mark.parametrize("ends", [(meta.SET, meta.SET), (meta.RESET, meta.RESET)])
def test_unbracketed_ends_fail(ends):
    with pytest.raises(meta.StudyError, match="not a set and a reset"):
        meta.bisect(FakeLatch(ends=ends), 30e-12)


def test_unresolved_end_fails():
    with pytest.raises(meta.StudyError, match="not a set and a reset"):
        meta.bisect(FakeLatch(ends=(meta.SET, meta.UNRESOLVED)), 30e-12)


def test_unresolved_run_before_any_hang_fails():
    fake = FakeLatch(unresolved_within_s=5e-12)
    with pytest.raises(meta.StudyError, match="no resolved run hung"):
        meta.bisect(fake, fake.tau_s)


def test_halvings_are_limited():
    fake = FakeLatch(floor_s=1e-12)          # never comes closer than 1 ps: never hangs
    with pytest.raises(meta.StudyError, match=f"after {meta.MAX_HALVINGS} halvings"):
        meta.bisect(fake, fake.tau_s)
    assert fake.calls == meta.MAX_HALVINGS + 2


# ---- AGREEMENT AND RANKING ----

@pytest.mark.parametrize("tau_ac, agrees", [(125.001, False), (124.999, True), (74.999, False), (75.001, True)])
def test_agreement_limit(tau_ac, agrees):
    p = meta.Point("ugs_rslatch_a", 1.2, 27, tau_ac_ps=tau_ac, tau_tran_ps=100.0)
    assert p.agrees is agrees


def test_undefined_tau_does_not_agree():
    assert not meta.Point("ugs_rslatch_a", 1.2, 27, tau_ac_ps=30.0).agrees


def _rows(latch, gbw, tau):
    return [meta_report.Row(latch, 1.2, 27, {"gbw_hz": gbw, "tau_tran_ps": tau})]


@pytest.mark.parametrize("a, b, best", [((2e9, 30), (1e9, 40), "A"), ((1e9, 40), (2e9, 30), "B")])
def test_better_configuration_in_both_orders(a, b, best):
    ra, rb = _rows("a", *a), _rows("b", *b)
    assert meta_report.faster(ra, rb, "gbw_hz", higher_is_better=True)[best] == 1
    assert meta_report.faster(ra, rb, "tau_tran_ps", higher_is_better=False)[best] == 1


def test_equal_configurations_are_a_tie():
    counts = meta_report.faster(_rows("a", 1e9, 30), _rows("b", 1e9, 30), "gbw_hz", higher_is_better=True)
    assert counts == {"A": 0, "B": 0, "tie": 1}


def test_report_without_a_finished_bench_fails(tmp_path):
    folder = tmp_path / "spec" / "meta_rslatch_a" / "typ_1p20V_27C_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("vm_v_m40 = 0.588\nerror: ugs_rslatch_a at 27 C and 1.2 V: ...\n")
    with pytest.raises(meta_report.ReportError, match="did not finish"):
        meta_report.rows_of(tmp_path, "meta_rslatch_a")


def test_report_of_a_missing_bench_fails(tmp_path):
    with pytest.raises(meta_report.ReportError, match="did not run"):
        meta_report.rows_of(tmp_path, "meta_rslatch_b")


# ---- SECOND SIMULATIONS ----

@pytest.mark.xfail(strict=True, reason="listed miss: the three-stage cascade's root reads 37.8 ps on the "
                   "kit's inverter pair against 25.9 ps by transient (+46%); the unloaded third "
                   "inverter's Miller capacitance loads node 3 (kit notes, item 11, used four stages)")
def test_inverter_pair_of_the_kit_method_against_transient():
    """The study's cascade on the kit's sg13g2_inv_1 against the closed pair's growth, tt 27 C 1.2 V."""
    header = ngspice.models_header(TYP)
    cells = kit.kit_file(kit.CELL_SPICE)
    gate = "\n".join([f".include {cells}", ".subckt storing_gate IN OUT HOLD VDD VSS",
                      "x1 OUT IN VDD VSS sg13g2_inv_1", ".ends storing_gate"]) + "\n"
    coarse = ngspice.run(meta.dc_deck(gate, 1.2, 0, 1.2, meta.DC_STEP_V, "dc.txt"), 27, "test/meta_inv_dc", header)
    curve = meta.read_columns(coarse.folder / "dc.txt", 1)
    vm0 = meta.crossing(curve[:, 0], curve[:, 1])
    fine = ngspice.run(meta.dc_deck(gate, 1.2, vm0 - meta.DC_FINE_HALF_V, vm0 + meta.DC_FINE_HALF_V,
                                    meta.DC_FINE_STEP_V, "dc.txt"), 27, "test/meta_inv_dc_fine", header)
    near = meta.read_columns(fine.folder / "dc.txt", 1)
    vm = meta.crossing(near[:, 0], near[:, 1])
    cascade = ngspice.run(meta.cascade_deck(gate, 1.2, vm, "h.txt"), 27, "test/meta_inv_ac", header)
    data = meta.read_columns(cascade.folder / "h.txt", 2)
    tau_ac_ps = meta.ac_readings(data[:, 0], data[:, 1] + 1j * data[:, 2])["tau_ac_ps"]

    # the closed pair, started 0.5 mV either side of Vm
    body = "\n".join([f".include {cells}", "vdd vdd 0 1.2", "vss vss 0 0",
                      "x1 n2 n1 vdd vss sg13g2_inv_1", "x2 n1 n2 vdd vss sg13g2_inv_1",
                      f".ic v(n1)={vm + 0.25e-3:.9g} v(n2)={vm - 0.25e-3:.9g}",
                      ".control", "tran 0.5p 400p 0 0.5p uic",
                      *meta.wrdata_lines("pair.txt", ["v(n1)", "v(n2)"]), ".endc", ".end"]) + "\n"
    pair = ngspice.run(ngspice.Deck("inverter pair", body, analyses=1), 27, "test/meta_inv_pair", header)
    wave = meta.read_columns(pair.folder / "pair.txt", 2)
    tau_tran_ps = meta.growth_fit(wave[:, 0], wave[:, 1] - wave[:, 2], 0).tau_s * 1e12

    assert vm == pytest.approx(0.6055, abs=5e-3)
    assert tau_tran_ps == pytest.approx(25.9, rel=0.05)
    assert tau_ac_ps == pytest.approx(tau_tran_ps, rel=meta.AGREE_FRACTION)


def test_latch_point_transient_against_closed_loop_ac():
    """tau_tran by bisection against tau_y of the closed latch's ac, two separate simulations."""
    cell = "ugs_rslatch_a"
    p = meta.run_point(cell, EXTRACTED / f"{cell}.spice", ngspice.models_header(TYP), 1.2, 27.0,
                       ngspice.RUNS / "test" / "meta_point")
    assert p.tau_tran_ps == pytest.approx(p.tau_y_ps, rel=0.05)
    assert 10 < p.tau_tran_ps < 100
