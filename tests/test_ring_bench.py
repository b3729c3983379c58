from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from ugateslice.sim import ngspice
from ugateslice.study import loop, predictions, ring, ring_step
from ugateslice.study.ring import WaveError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "ring"
EXTRACTED = ROOT / "build" / "extracted"
# ugs_inv_1 has no Liberty yet; the stand-ins' tap is a NAND2 with both inputs joined
NAND_TAP = (("ugs_nand2_1", "A"), ("ugs_nand2_1", "B"))

VDD = 1.2
EDGE_S = 40e-12
STEP_S = 2e-12
T_ON = 2e-9                  # EN's 50% crossings
T_OFF = 120e-9
HALT = (T_OFF + 8e-9, T_OFF + 30e-9)


# ---- HAND-BUILT WAVEFORMS ----

def ramp(t: np.ndarray, edges: list[tuple[float, float]], start: float) -> np.ndarray:
    """A trace from `start` through straight edges of EDGE_S, each (50% time, level after)."""
    v = np.full_like(t, start)
    level = start
    for mid, after in edges:
        rising = np.clip((t - mid) / EDGE_S + 0.5, 0, 1)
        v = np.where(t >= mid - EDGE_S / 2, level + (after - level) * rising, v)
        level = after
    return v


def periodic(first_fall_s: float, periods_s: list[float], high: float = VDD, low: float = 0.0
             ) -> list[tuple[float, float]]:
    """Falling then rising edges, one period after another, starting high."""
    edges, t = [], first_fall_s
    for p in periods_s:
        edges += [(t, low), (t + p / 2, high)]
        t += p
    return edges


def wave(ring_edges, out_edges, t_end: float = HALT[1] + 1e-9, en_fall: float = T_OFF) -> dict:
    t = np.arange(0, t_end + STEP_S / 2, STEP_S)
    return {"time": t,
            "v(ring)": ramp(t, ring_edges, VDD),
            "v(out)": ramp(t, out_edges, VDD),
            "v(en)": ramp(t, [(T_ON, VDD), (en_fall, 0.0)], 0.0)}


def running(period_s: float, count: int) -> tuple[list, list]:
    """A ring that starts at EN's edge and runs `count` periods, with OUT falling at its first
    falling edge and rising 32 periods later."""
    ring_edges = periodic(T_ON + 60e-12, [period_s] * count)
    first = ring_edges[0][0] + 300e-12
    return ring_edges, [(first, 0.0), (first + 32 * period_s, VDD)]


def write(folder: Path, data: dict, window=HALT, columns=ring.COLUMNS) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([data[c] for c in columns])
    lines = [" ".join(columns)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    (folder / ring.WAVE).write_text("\n".join(lines) + "\n")
    (folder / ring.LOG).write_text(f"halt_from_s         =  {window[0]:.6e}\nhalt_to_s           =  {window[1]:.6e}\n")
    return folder


def figures(data: dict) -> dict:
    return ring.measure(data, VDD, HALT)


def printed(capsys) -> dict:
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


# ---- SWING RULE ----

def test_flat_trace_counts_no_swing_and_exits_zero(tmp_path, capsys):
    write(tmp_path, wave([], []))
    assert ring.main([str(tmp_path), "--vdd", str(VDD)]) == 0
    values = printed(capsys)
    assert values["oscillates"] == 0
    assert values["ring_swings"] == 0
    assert values["out_toggles"] == 0
    assert "frequency_hz" not in values and "divided_frequency_x64_hz" not in values


@pytest.mark.parametrize("peak, counted", [(0.85, False), (0.899, False), (0.901, True), (0.95, True)])
def test_swing_counts_only_within_a_tenth_of_the_high_rail(peak, counted):
    t = np.arange(0, 10e-9, STEP_S)
    v = ramp(t, periodic(1e-9, [2e-9] * 4, high=peak * VDD), 0.0)
    found = ring.swings(t, v, VDD)
    assert len(found) == (7 if counted else 0)      # rises to the peak, falls to 0, four times


@pytest.mark.parametrize("trough, counted", [(0.101, False), (0.099, True)])
def test_swing_counts_only_within_a_tenth_of_the_low_rail(trough, counted):
    t = np.arange(0, 10e-9, STEP_S)
    v = ramp(t, periodic(1e-9, [2e-9] * 4, low=trough * VDD), VDD)
    assert len(ring.swings(t, v, VDD)) == (8 if counted else 0)


@pytest.mark.parametrize("periods, oscillates", [(31, 0), (32, 1)])
def test_oscillates_needs_the_stated_count_of_swings(periods, oscillates):
    # 31 periods make 62 swings, 32 make 64; OUT toggles in both
    ring_edges, _ = running(1.5e-9, periods)
    first = ring_edges[0][0] + 300e-12
    values = figures(wave(ring_edges, [(first, 0.0), (first + 5e-9, VDD)]))
    assert values["ring_swings"] == 2 * periods
    assert values["oscillates"] == oscillates


@pytest.mark.parametrize("out_edges, oscillates", [(1, 0), (2, 1)])
def test_oscillates_needs_out_to_toggle(out_edges, oscillates):
    ring_edges, out = running(1.5e-9, 40)
    values = figures(wave(ring_edges, out[:out_edges]))
    assert values["out_toggles"] == out_edges
    assert values["oscillates"] == oscillates


def test_swings_before_en_rises_are_not_counted():
    ring_edges, out = running(1.5e-9, 40)
    early = periodic(0.2e-9, [0.5e-9, 0.5e-9])
    values = figures(wave(early + ring_edges, out))
    assert values["ring_swings"] == 80


# ---- HALTING ----

def test_trace_that_swings_then_stops_halts():
    ring_edges, out = running(1.5e-9, 40)
    values = figures(wave(ring_edges, out))
    assert values["oscillates"] == 1
    assert values["halts"] == 1


def test_ring_still_swinging_after_en_falls_does_not_halt():
    ring_edges, out = running(1.5e-9, 100)          # runs on to 152 ns, past the halt window's start
    values = figures(wave(ring_edges, out))
    assert values["halts"] == 0
    assert values["halt_ring_min_v"] < 0.1 * VDD


def test_out_toggling_after_en_falls_does_not_halt():
    ring_edges, out = running(1.5e-9, 40)
    values = figures(wave(ring_edges, out + [(HALT[0] + 5e-9, 0.0)]))
    assert values["halts"] == 0
    assert values["halt_out_span_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("level, halts", [(0.899, 0), (0.901, 1)])
def test_ring_must_settle_within_a_tenth_of_vdd(level, halts):
    ring_edges, out = running(1.5e-9, 40)
    values = figures(wave(ring_edges + [(T_OFF + 1e-9, level * VDD)], out))
    assert values["halts"] == halts


def test_ring_stuck_low_does_not_halt():
    values = figures(wave([(T_ON + 60e-12, 0.0)], []))
    assert values["halts"] == 0
    assert values["oscillates"] == 0


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_halt_reads_the_deepest_dip_in_either_order(order):
    ring_edges, out = running(1.5e-9, 40)
    dips = []
    for k, share in enumerate(order):
        mid = HALT[0] + (5 + 10 * k) * 1e-9
        dips += [(mid, share * VDD), (mid + 1e-9, VDD)]
    values = figures(wave(ring_edges + dips, out))
    assert values["halt_ring_min_v"] == pytest.approx(0.5 * VDD, abs=1e-9)
    assert values["halts"] == 0


# ---- FREQUENCY ----

@pytest.mark.parametrize("period_s", [1.7e-9, 3.3e-9])
def test_frequency_of_a_known_period(period_s):
    ring_edges, out = running(period_s, int(100e-9 / period_s))
    values = figures(wave(ring_edges, out))
    assert values["frequency_hz"] == pytest.approx(1 / period_s, rel=1e-3)
    assert values["divided_frequency_x64_hz"] == pytest.approx(1 / period_s, rel=1e-3)


@pytest.mark.parametrize("periods_s", [(1.5e-9, 2.0e-9), (2.0e-9, 1.5e-9)])
def test_frequency_is_the_mean_over_unequal_periods_in_either_order(periods_s):
    # the first period is left out, and the last one counted ends at the 42nd period's fall
    lengths = [periods_s[0]] * 21 + [periods_s[1]] * 21
    ring_edges = periodic(T_ON + 60e-12, lengths)
    first = ring_edges[0][0] + 300e-12
    values = figures(wave(ring_edges, [(first, 0.0), (first + 40e-9, VDD)]))
    assert values["frequency_hz"] == pytest.approx(40 / (20 * sum(periods_s)), rel=1e-3)


def test_divided_frequency_takes_out_first_two_edges():
    ring_edges, out = running(1.5e-9, 70)
    third = out[0][0] + 64 * 1.5e-9
    values = figures(wave(ring_edges, out + [(third, 0.0)], t_end=HALT[1] + 1e-9))
    assert values["out_toggles"] == 3
    assert values["divided_frequency_x64_hz"] == pytest.approx(1 / 1.5e-9, rel=1e-3)


# ---- BROKEN INPUT ----

def test_missing_waveform_fails(tmp_path, capsys):
    write(tmp_path, wave([], []))
    (tmp_path / ring.WAVE).unlink()
    assert ring.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("end_s, says", [(60e-9, "one rise then one fall"),
                                         ((HALT[0] + HALT[1]) / 2, "before the halt window ends")])
def test_truncated_waveform_fails(tmp_path, capsys, end_s, says):
    ring_edges, out = running(1.5e-9, 40)
    write(tmp_path, wave(ring_edges, out))
    path = tmp_path / ring.WAVE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: int(end_s / STEP_S)]) + "\n")
    assert ring.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert says in capsys.readouterr().err


def test_waveform_cut_in_a_line_fails(tmp_path, capsys):
    ring_edges, out = running(1.5e-9, 40)
    write(tmp_path, wave(ring_edges, out))
    path = tmp_path / ring.WAVE
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    assert ring.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "fields" in capsys.readouterr().err


@pytest.mark.parametrize("damage, says", [
    (lambda lines: lines[:5] + ["1.0e-10 0.5 nan 0.0"] + lines[6:], "not finite"),
    (lambda lines: lines[:5] + ["1.0e-10 0.5 x1.2 0.0"] + lines[6:], "not a number"),
    (lambda lines: ["time v(ring) v(out)"] + lines[1:], "header"),
    (lambda lines: lines[:1] + lines[2:3] + lines[1:2] + lines[3:], "time does not increase"),
])
def test_garbled_waveform_fails(tmp_path, capsys, damage, says):
    ring_edges, out = running(1.5e-9, 40)
    write(tmp_path, wave(ring_edges, out))
    path = tmp_path / ring.WAVE
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    assert ring.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert says in capsys.readouterr().err


def test_missing_or_garbled_window_fails(tmp_path, capsys):
    write(tmp_path, wave([], []))
    (tmp_path / ring.LOG).write_text("halt_from_s = 1.3e-07\n")
    assert ring.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "halt_to_s" in capsys.readouterr().err
    (tmp_path / ring.LOG).write_text("halt_from_s = 1.3e-07\nhalt_to_s = garbage\n")
    assert ring.main([str(tmp_path), "--vdd", str(VDD)]) == 1


def test_window_before_en_falls_fails():
    with pytest.raises(WaveError, match="before EN falls"):
        ring.measure(wave([], []), VDD, (T_OFF - 1e-9, HALT[1]))


def test_en_without_its_fall_fails():
    with pytest.raises(WaveError, match="one rise then one fall"):
        ring.measure(wave([], [], en_fall=HALT[1] + 5e-9), VDD, HALT)


def test_wrong_supply_fails():
    with pytest.raises(WaveError, match="is not vdd"):
        ring.measure(wave([], []), 1.08, HALT)


def test_no_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write(tmp_path, wave([], []))
    assert ring.main([str(tmp_path)]) == 1
    assert "no supply" in capsys.readouterr().err


def test_signoff_environment_names_folder_and_supply(tmp_path, capsys, monkeypatch):
    ring_edges, out = running(1.5e-9, 40)
    write(tmp_path, wave(ring_edges, out))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert ring.main([]) == 0
    assert printed(capsys)["oscillates"] == 1


# ---- THE DECKS ON THE STAND-INS ----

def _stand_in(name: str) -> list[Path]:
    return [EXTRACTED / f"{c}.spice" for c in ("ugs_nand2_1", "ugs_nor2_1", "ugs_dffsr_a")] + [CASES / f"{name}.spice"]


@pytest.mark.parametrize("gate, corner", [("nand2", "typ_1p20V_27C"), ("nor2", "slow_1p08V_125C")])
def test_deck_on_the_stand_in_oscillates_and_halts(tmp_path, gate, corner):
    bench = f"ring_{gate}"
    values, _ = ring_step.run_bench(bench, _stand_in(bench), corner, "bench", runs=tmp_path)
    assert values["oscillates"] == 1
    assert values["halts"] == 1
    assert values["ring_swings"] >= ring.MIN_SWINGS
    # the divider counts the same periods: a ring count off by a factor of 2 shows here
    assert values["divided_frequency_x64_hz"] == pytest.approx(values["frequency_hz"], rel=0.01)
    # and the Liberty's sum of stage delays, a second estimate of the period
    library = loop.Library(ROOT / predictions.corner_libraries(ROOT / predictions.CONFIG)[corner])
    period_ns, _ = loop.period_ns(library, loop.ring_stages(f"ugs_{gate}_1", tap=NAND_TAP))
    assert 1 / values["frequency_hz"] == pytest.approx(period_ns * 1e-9, rel=predictions.TOLERANCE)


def test_deck_on_an_even_loop_gives_no_swing_and_still_runs(tmp_path):
    values, _ = ring_step.run_bench("ring_nand2", _stand_in("even_nand2"), "typ_1p20V_27C", "even", runs=tmp_path)
    assert values["oscillates"] == 0
    assert values["ring_swings"] == 0
    assert values["halts"] == 1
    assert "frequency_hz" not in values


def test_deck_without_its_column_fails(tmp_path):
    with pytest.raises(ngspice.RunError):
        ring_step.run_bench("ring_nand2", _stand_in("ring_nor2"), "typ_1p20V_27C", "none", runs=tmp_path)


def test_deck_step_is_read_from_the_deck():
    assert ring_step.deck_step_s("ring_nand2") == pytest.approx(5e-12)
    assert ring_step.deck_step_s("ring_nor2") == pytest.approx(5e-12)


def test_step_study_with_a_missing_netlist_fails(tmp_path, capsys):
    assert ring_step.main(["ring_nand2", str(tmp_path / "absent.spice")]) == 1
    assert "netlist missing" in capsys.readouterr().err
