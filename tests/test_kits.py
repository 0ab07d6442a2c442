import re
import tomllib
from pathlib import Path

import pytest

from motif_ram import kits

CASES = Path(__file__).parent / "cases" / "kits"


def edited_table(case: Path, out: Path) -> Path:
    """Write the case's base table with its edits applied."""
    edit = tomllib.loads(case.read_text())
    text = (kits.KIT_DIR / f"{edit['base']}.toml").read_text()
    lines = text.splitlines()
    for dotted in edit.get("remove", []):
        lines = _drop(lines, dotted)
    for dotted, value in edit.get("replace", {}).items():
        lines = _drop(lines, dotted)
        section, key = dotted.split(".")
        index = lines.index(f"[{section}]")
        lines.insert(index + 1, f"{key} = {value!r}" if isinstance(value, str) else f"{key} = {value}")
    out.write_text("\n".join(lines) + "\n")
    return out


def _drop(lines: list[str], dotted: str) -> list[str]:
    section, key = dotted.split(".")
    current, kept, found = None, [], False
    for line in lines:
        if line.startswith("["):
            current = line.strip("[]")
        if current == section and line.split("=")[0].strip() == key:
            found = True
            continue
        kept.append(line)
    assert found, f"{dotted} is not in the base table"
    return kept


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_known_kits_load(name):
    kit = kits.load(name)
    assert kit.name == name
    assert kit.cuts()[-1][2] == kit.wiring["bitline_metal"]
    assert kit.model("pass")


def test_unknown_kit_is_refused_with_the_known_ones():
    with pytest.raises(kits.KitError) as error:
        kits.load("nokit")
    assert "nokit" in str(error.value)
    assert "sky130" in str(error.value) and "sg13g2" in str(error.value)


@pytest.mark.parametrize("case, named", [
    ("missing_rule", "rules.poly_space"),
    ("garbled_value", "rules.poly_space"),
    ("garbled_layer", "layers.poly"),
    ("missing_device", "devices.storage_capacitor"),
    ("missing_sections", "simulation.sections"),
    ("thin_capacitor_for_thick", "devices.storage_capacitor"),
    ("missing_plate_supply", "storage_cell.plate_supply"),
    ("unknown_plate_supply", "storage_cell.plate_supply"),
    ("unknown_capacitor_oxide", "storage_cell.capacitor_oxide"),
    ("missing_sense_size", "sense_amp.latch_width"),
    ("negative_sense_size", "transfer_width"),
    ("missing_array_wire", "column.array_wire_capacitance"),
])
def test_bad_table_is_refused_with_the_key_named(tmp_path, case, named):
    table = edited_table(CASES / f"{case}.toml", tmp_path / "kit.toml")
    with pytest.raises(kits.KitError) as error:
        kits.load("sky130", path=table)
    assert named in str(error.value)


def test_table_that_does_not_parse_is_refused(tmp_path):
    table = tmp_path / "kit.toml"
    table.write_text("name = \"sky130\"\n[rules\n")
    with pytest.raises(kits.KitError):
        kits.load("sky130", path=table)


def test_missing_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.pdk_path(kits.load("sky130"))


def test_pdk_root_without_the_kit_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="no sky130A folder"):
        kits.pdk_path(kits.load("sky130"))


def test_model_libraries_follow_the_process():
    from motif_ram import simulation
    typical = "\n".join(simulation.model_lines(kits.load("sg13g2"), "tt"))
    fast = "\n".join(simulation.model_lines(kits.load("sg13g2"), "ff"))
    assert re.search(r"^\.param sg13g2_lv_nmos_ctl\s*=\s*1\.2080$", typical, re.MULTILINE)
    assert re.search(r"^\.param sg13g2_lv_nmos_ctl\s*=\s*1\.4310$", fast, re.MULTILINE)
    fast = simulation.model_lines(kits.load("sky130"), "ff")
    assert any(line.endswith("/continuous/parameters_fet_ff.spice") for line in fast)
    assert not any(line.endswith("_tt.spice") for line in fast)
    with pytest.raises(kits.KitError, match="no model section"):
        simulation.model_lines(kits.load("sky130"), "xx")
