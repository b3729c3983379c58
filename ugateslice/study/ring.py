from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WAVE = "ring.wave"
LOG = "run.log"
COLUMNS = ("time", "v(ring)", "v(out)", "v(en)")
SHARE = 0.1              # a rail is reached within this share of vdd
MIN_SWINGS = 64          # RING's rail-to-rail swings while EN is high: the 32 periods between OUT's two edges
MIN_TOGGLES = 2          # OUT's falling edge at the first ring edge, then its rise 32 periods later
RATIO = 64               # the divider; OUT's two edges lie half its ratio of ring periods apart
EN_LEVEL_SHARE = 0.01    # EN's high level must equal vdd to this share
WINDOW = ("halt_from_s", "halt_to_s")


class WaveError(RuntimeError):
    """A waveform or log that cannot be read as this bench's; the message names the file."""


@dataclass(frozen=True)
class Swing:
    time_s: float            # the last crossing of vdd / 2 before the far rail was reached
    edge: str                # rise or fall


def read_wave(path: Path) -> dict[str, np.ndarray]:
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise WaveError(f"{path}: missing: the deck wrote no waveform")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    names = [n.lower() for n in lines[0].split()]
    if sorted(names) != sorted(COLUMNS):
        raise WaveError(f"{path}: header '{lines[0].strip()}' does not name exactly {', '.join(COLUMNS)}")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}, line {n}: {len(fields)} fields, {len(names)} expected")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise WaveError(f"{path}, line {n}: not a number: {line.strip()}") from None
        if not all(math.isfinite(x) for x in row):
            raise WaveError(f"{path}, line {n}: not finite: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} samples")
    data = np.array(rows)
    wave = {name: data[:, k] for k, name in enumerate(names)}
    if np.any(np.diff(wave["time"]) <= 0):
        k = int(np.argmax(np.diff(wave["time"]) <= 0)) + 3
        raise WaveError(f"{path}, line {k}: time does not increase")
    return wave


def read_window(path: Path) -> tuple[float, float]:
    """The halt window that the deck prints, from its log."""
    if not path.is_file():
        raise WaveError(f"{path}: missing: the deck's log holds the halt window")
    text = path.read_text(errors="replace")
    values = []
    for name in WINDOW:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise WaveError(f"{path}: {len(found)} lines '{name} = ', one expected")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise WaveError(f"{path}: {name} is not a number: {found[0]}") from None
    if not values[0] < values[1]:
        raise WaveError(f"{path}: the halt window {values[0]:g} to {values[1]:g} s is empty")
    return values[0], values[1]


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, str]]:
    """Every crossing of level, interpolated, with its direction."""
    above = v >= level
    out = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        x = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        out.append((float(x), "rise" if above[k + 1] else "fall"))
    return out


def swings(t: np.ndarray, v: np.ndarray, vdd: float, share: float = SHARE) -> list[Swing]:
    """Rail-to-rail swings: from within share x vdd of one rail to within it of the other."""
    low, high, middle = share * vdd, (1 - share) * vdd, vdd / 2
    found = []
    state = None
    cross = None
    for k in range(len(v)):
        if k and (v[k - 1] < middle) != (v[k] < middle):
            cross = t[k - 1] + (middle - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
        level = "low" if v[k] <= low else "high" if v[k] >= high else None
        if level is None or level == state:
            continue
        if state is not None:
            found.append(Swing(float(cross), "rise" if level == "high" else "fall"))
        state = level
    return found


def measure(wave: dict[str, np.ndarray], vdd: float, window: tuple[float, float],
            where: str = "waveform") -> dict[str, float]:
    t = wave["time"]
    en = crossings(t, wave["v(en)"], vdd / 2)
    if [e for _, e in en] != ["rise", "fall"]:
        raise WaveError(f"{where}: EN crosses vdd / 2 as {[e for _, e in en]}, the bench makes one rise "
                        "then one fall")
    if abs(np.max(wave["v(en)"]) - vdd) > EN_LEVEL_SHARE * vdd:
        raise WaveError(f"{where}: EN's high level {np.max(wave['v(en)']):g} V is not vdd {vdd:g} V")
    on, off = en[0][0], en[1][0]
    start, stop = window
    if start < off:
        raise WaveError(f"{where}: the halt window starts at {start:g} s, before EN falls at {off:g} s")
    if t[-1] < stop * (1 - 1e-9):
        raise WaveError(f"{where}: the waveform ends at {t[-1]:g} s, before the halt window ends at {stop:g} s")

    # ---- RUNNING ----
    running = (t >= on) & (t <= off)
    ring = swings(t[running], wave["v(ring)"][running], vdd)
    out = swings(t[running], wave["v(out)"][running], vdd)
    figures = {"ring_swings": float(len(ring)), "out_toggles": float(len(out))}
    figures["oscillates"] = float(len(ring) >= MIN_SWINGS and len(out) >= MIN_TOGGLES)

    # the first period starts at EN's edge, not at the loop's, so it is left out
    falls = [s.time_s for s in ring if s.edge == "fall"][1:]
    if len(falls) >= 2:
        figures["frequency_hz"] = (len(falls) - 1) / (falls[-1] - falls[0])
    if len(out) >= 2:
        figures["divided_frequency_x64_hz"] = RATIO / 2 / (out[1].time_s - out[0].time_s)

    # ---- HALTED ----
    held = (t >= start) & (t <= stop)
    if np.count_nonzero(held) < 2:
        raise WaveError(f"{where}: {np.count_nonzero(held)} samples in the halt window")
    ring_min = float(np.min(wave["v(ring)"][held]))
    out_held = wave["v(out)"][held]
    out_still = bool(np.all(out_held <= SHARE * vdd) or np.all(out_held >= (1 - SHARE) * vdd))
    figures["halt_ring_min_v"] = ring_min
    figures["halt_out_span_v"] = float(np.max(out_held) - np.min(out_held))
    figures["halts"] = float(ring_min >= (1 - SHARE) * vdd and out_still)
    return figures


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ugateslice.study.ring",
                                     description="Swings, halting and frequency of a ring bench's waveform.")
    parser.add_argument("folder", nargs="?", type=Path, help=f"the run folder with {WAVE} and {LOG} "
                        "(default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="the supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    folder = args.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if folder is None:
            raise WaveError("no run folder: give one or set SIGNOFF_DIR")
        if vdd is None:
            raise WaveError("no supply: give --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(vdd)
        except ValueError:
            raise WaveError(f"supply '{vdd}' is not a number") from None
        if not vdd > 0:
            raise WaveError(f"supply {vdd:g} V is not positive")
        figures = measure(read_wave(folder / WAVE), vdd, read_window(folder / LOG), str(folder / WAVE))
    except WaveError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
