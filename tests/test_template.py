from __future__ import annotations

import dataclasses
import json
import os
import re
from pathlib import Path

import pytest

from ugateslice import kit, template

REPO = Path(__file__).resolve().parents[1]

# The kit files are read here without kit.py, so a wrong key or file in kit.py shows as a
# difference instead of agreeing with itself.
TECH_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

CACHED = (kit.rules, kit.routing_layer, kit.manufacturing_grid, kit.core_site, template.template)


def _kit_path(rel: str) -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / rel


def _nm(value_um: float) -> int:
    return int(round(value_um * 1000))


def _rule_nm(name: str) -> int:
    return _nm(json.loads(_kit_path(TECH_JSON).read_text())["drc_rules"][name])


def _lef_layer_nm(layer: str, key: str) -> int:
    text = _kit_path(TECH_LEF).read_text()
    block = re.search(rf"^LAYER\s+{layer}\s*$(.*?)^END\s+{layer}\s*$", text, re.M | re.S).group(1)
    return _nm(float(re.search(rf"^\s*{key}\s+([0-9.]+)\s*;", block, re.M).group(1)))


def _core_site_nm() -> tuple[int, int]:
    text = _kit_path(CELL_LEF).read_text()
    block = re.search(r"^SITE\s+CoreSite\s*$(.*?)^END\s+CoreSite\s*$", text, re.M | re.S).group(1)
    w, h = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block).groups()
    return _nm(float(w)), _nm(float(h))


def _grid_nm() -> int:
    text = _kit_path(TECH_LEF).read_text()
    return _nm(float(re.search(r"^MANUFACTURINGGRID\s+([0-9.]+)\s*;", text, re.M).group(1)))


@pytest.fixture
def fresh_kit():
    """Empty the kit caches before and after, so a changed PDK_ROOT is seen and not left behind."""
    for f in CACHED:
        f.cache_clear()
    yield
    for f in CACHED:
        f.cache_clear()


def test_gate_pitch_is_a_contacted_pitch():
    t = template.template()
    assert t.gate_pitch == _rule_nm("Gat_a") + 2 * _rule_nm("Cnt_f") + _rule_nm("Cnt_a")
    assert t.gate_length == _rule_nm("Gat_a")


def test_height_is_the_core_site_and_whole_metal1_pitches():
    t = template.template()
    site_w, site_h = _core_site_nm()
    m1_pitch = _lef_layer_nm("Metal1", "PITCH")
    assert t.height == site_h
    assert t.site_width == site_w
    assert t.m1_pitch == m1_pitch
    assert t.height % m1_pitch == 0


def test_tracks_are_half_a_metal2_pitch_from_the_edge():
    t = template.template()
    m2_pitch = _lef_layer_nm("Metal2", "PITCH")
    site_w, _ = _core_site_nm()
    assert m2_pitch == site_w
    for k in range(8):
        assert t.track_x(k) == m2_pitch // 2 + k * m2_pitch


def test_rows_and_well_gaps_fill_the_device_height():
    t = template.template()
    assert t.nmos_max_w > 0 and t.pmos_max_w > 0
    assert (t.nmos_max_w + t.pmos_max_w + _rule_nm("NW_c") + _rule_nm("NW_d")
            == t.pmos_top - t.nmos_bottom)
    assert t.nmos_bottom + t.nmos_max_w + _rule_nm("NW_d") == t.nwell_edge
    assert t.nwell_edge + _rule_nm("NW_c") + t.pmos_max_w == t.pmos_top


def test_every_length_is_on_the_grid():
    t = template.template()
    grid = _grid_nm()
    assert t.grid == grid
    for f in dataclasses.fields(t):
        if f.name.endswith("_area"):
            continue    # areas are nm^2, not lengths
        value = getattr(t, f.name)
        assert isinstance(value, int), f.name
        assert value % grid == 0, f"{f.name} = {value} nm is off the {grid} nm grid"


def test_on_track():
    t = template.template()
    for k in range(4):
        x = t.track_x(k)
        assert t.on_track(x)
        assert not t.on_track(x + t.grid)
        assert not t.on_track(x - t.grid)


def test_missing_pdk_root_names_it(fresh_kit, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        template.template()


def test_empty_pdk_root_names_the_kit_folder(fresh_kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as exc:
        kit.pdk_root()
    assert str(tmp_path / kit.KIT) in str(exc.value)
    with pytest.raises(kit.KitError) as exc:
        template.template()
    assert str(tmp_path / kit.KIT) in str(exc.value)


def test_missing_kit_file_names_the_path(fresh_kit):
    rel = "libs.tech/klayout/tech/drc/rule_decks/no_such_deck.json"
    with pytest.raises(kit.KitError) as exc:
        kit.kit_file(rel)
    assert str(kit.pdk_root() / rel) in str(exc.value)


def test_readme_table_is_the_template_table():
    readme = REPO / "README.md"
    assert readme.is_file(), f"{readme} is missing; it must hold template.markdown_table()"
    text = readme.read_text()
    assert text.count(template.TABLE_BEGIN) == 1, "README.md must hold the table's begin marker once"
    assert text.count(template.TABLE_END) == 1, "README.md must hold the table's end marker once"
    begin = text.index(template.TABLE_BEGIN)
    end = text.index(template.TABLE_END) + len(template.TABLE_END)
    assert text[begin:end] == template.markdown_table(), "regenerate with `python -m ugateslice.template`"


@pytest.mark.parametrize("module", ["ugateslice.template", "ugateslice.views"])
def test_commands_without_pdk_root_stop_naming_it(module, tmp_path):
    import subprocess
    import sys
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    args = [sys.executable, "-m", module] + ([] if module == "ugateslice.template" else [str(tmp_path / "out")])
    done = subprocess.run(args, cwd=REPO, env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").rglob("*.*"))
