from __future__ import annotations

import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .. import kit
from ..template import Template, template, um

RAIL_USES = ("POWER", "GROUND")


class LefError(Exception):
    """A LEF the check cannot read; the message names the file and line."""


@dataclass
class Shape:
    layer: str
    rect_nm: tuple[int, int, int, int]   # x0, y0, x1, y1 with x0 <= x1, y0 <= y1
    text: str                            # the RECT statement as written, for the report


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"                  # LEF's default when USE is absent
    shapes: list[Shape] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    size_nm: tuple[int, int] | None = None
    pins: list[Pin] = field(default_factory=list)


def to_nm(text: str) -> int:
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise ValueError(f"not a number: {text!r}") from None
    if not value.is_finite():
        raise ValueError(f"not a number: {text!r}")
    return int((value * 1000).to_integral_value())


def _numbers(words: list[str], count: int) -> list[int]:
    if len(words) != count:
        raise ValueError(f"{len(words)} numbers where {count} belong")
    return [to_nm(w) for w in words]


def parse(path: Path) -> list[Macro]:
    """Macros of one LEF. One statement a line, as ugateslice.views.lef writes them."""
    text = path.read_text()
    if not text.strip():
        raise LefError(f"{path}: empty file")
    macros: list[Macro] = []
    macro: Macro | None = None
    pin: Pin | None = None
    block = ""                           # "", "PORT" or "OBS": inner blocks closed by a bare END
    layer = ""
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{n}"
        words = line.rstrip(";").split()
        if not words:
            raise LefError(f"{where}: cannot read {line!r}")
        key = words[0]
        try:
            if key == "RECT":
                if not line.endswith(";"):
                    raise ValueError("RECT without its closing ';'")
                x0, y0, x1, y1 = _numbers(words[1:], 4)
                rect = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        except ValueError as e:
            raise LefError(f"{where}: cannot read {line!r}: {e}") from None
        if block == "PORT":
            if key == "LAYER" and len(words) == 2:
                layer = words[1]
            elif key == "RECT" and layer:
                pin.shapes.append(Shape(layer, rect, line.rstrip(" ;")))
            elif line == "END":
                block, layer = "", ""
            else:
                # a POLYGON, VIA or RECT before any LAYER would pass unseen
                raise LefError(f"{where}: cannot check {line!r} in PORT of pin {pin.name}")
        elif block == "OBS":
            if line == "END":
                block = ""
            elif key not in ("LAYER", "RECT"):
                raise LefError(f"{where}: cannot read {line!r} in OBS of {macro.name}")
        elif pin is not None:
            if key == "USE" and len(words) == 2:
                pin.use = words[1]
            elif line == "PORT":
                block = "PORT"
            elif key in ("END", "PIN", "OBS", "MACRO"):
                if words[1:] != [pin.name] or key != "END":
                    raise LefError(f"{where}: {line!r} inside PIN {pin.name}: PIN not terminated")
                if not pin.shapes:
                    raise LefError(f"{where}: pin {pin.name} of {macro.name} has no PORT shapes")
                macro.pins.append(pin)
                pin = None
            elif not line.endswith(";"):
                raise LefError(f"{where}: cannot read {line!r} in PIN {pin.name}")
        elif macro is not None:
            if key == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    raise LefError(f"{where}: cannot read {line!r}")
                try:
                    macro.size_nm = (to_nm(words[1]), to_nm(words[3]))
                except ValueError as e:
                    raise LefError(f"{where}: cannot read {line!r}: {e}") from None
            elif key == "ORIGIN" and words[1:] != ["0", "0"]:
                # tracks are measured from the macro's left edge, which a non-zero origin moves
                raise LefError(f"{where}: cannot check a macro with {line!r}")
            elif key == "PIN" and len(words) == 2:
                pin = Pin(words[1])
            elif line == "OBS":
                block = "OBS"
            elif key in ("END", "MACRO"):
                if words[1:] != [macro.name] or key != "END":
                    raise LefError(f"{where}: {line!r} inside MACRO {macro.name}: MACRO not terminated")
                if macro.size_nm is None:
                    raise LefError(f"{where}: MACRO {macro.name} has no SIZE")
                macros.append(macro)
                macro = None
            elif not line.endswith(";"):
                raise LefError(f"{where}: cannot read {line!r} in MACRO {macro.name}")
        elif key == "MACRO" and len(words) == 2:
            macro = Macro(words[1])
        elif line == "END LIBRARY":
            break
        elif not line.endswith(";"):
            # a SITE, LAYER or other block this check does not know could hide a MACRO
            raise LefError(f"{where}: cannot read {line!r}")
    if pin is not None:
        raise LefError(f"{path}: PIN {pin.name} not terminated")
    if macro is not None:
        raise LefError(f"{path}: MACRO {macro.name} not terminated")
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


def _um_half(twice_nm: int) -> str:
    """A centre in um; a centre between two nm shows its half nm."""
    return um(twice_nm // 2) if twice_nm % 2 == 0 else format(Decimal(twice_nm) / 2000, "f")


def shape_problems(shape: Shape, size_nm: tuple[int, int], t: Template) -> list[str]:
    if shape.layer != "Metal2":
        return [f"{shape.text} on {shape.layer}: signal pins must be on Metal2"]
    x0, y0, x1, y1 = shape.rect_nm
    problems = []
    twice_centre = x0 + x1
    if twice_centre % 2 or not t.on_track(twice_centre // 2):
        problems.append(f"{shape.text} on Metal2 is off track (centre x {_um_half(twice_centre)} um; "
                        f"tracks at {um(t.track_offset)} + k x {um(t.m2_pitch)} um)")
    if x1 - x0 != t.m2_width:
        problems.append(f"{shape.text} on Metal2 is {um(x1 - x0)} um wide, not the Metal2 width {um(t.m2_width)} um")
    width, height = size_nm
    if x0 < 0 or y0 < 0 or x1 > width or y1 > height:
        problems.append(f"{shape.text} on Metal2 lies outside the macro's SIZE {um(width)} BY {um(height)}")
    return problems


def lef_files(paths: list[Path]) -> list[Path]:
    files = []
    for p in paths:
        if p.is_dir():
            found = sorted(p.glob("*.lef"))
            if not found:
                raise LefError(f"{p}: folder holds no .lef file")
            files += found
        elif p.is_file():
            files.append(p)
        else:
            raise LefError(f"{p}: no such file or folder")
    return files


def check(paths: list[Path]) -> tuple[list[str], int, int]:
    """(one line per offending pin, signal pins on track, files read)."""
    t = template()
    files = lef_files(paths)
    offending, good = [], 0
    for f in files:
        for macro in parse(f):
            for pin in macro.pins:
                if pin.use in RAIL_USES:
                    continue
                problems = [p for s in pin.shapes for p in shape_problems(s, macro.size_nm, t)]
                if problems:
                    offending.append(f"{f}: {macro.name} pin {pin.name}: " + "; ".join(problems))
                else:
                    good += 1
    return offending, good, len(files)


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: python3 -m ugateslice.checks.tracks PATH [PATH ...]  (each a .lef or a folder of them)", file=sys.stderr)
        return 2
    try:
        offending, good, nfiles = check([Path(a) for a in argv])
    except (LefError, kit.KitError, OSError, UnicodeDecodeError) as e:
        print(f"tracks: cannot check: {e}", file=sys.stderr)
        return 2
    for line in offending:
        print(line)
    if offending:
        print(f"tracks: FAIL, {len(offending)} pins off track or off Metal2")
        return 1
    print(f"tracks: {good} pins on track in {nfiles} files")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
