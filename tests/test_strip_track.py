import dataclasses
import math
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from benches import capacitor_budget, strip_track
from motif_ram import kits, simulation
from motif_ram.cells import storage_cell
from motif_ram.simulation import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "strip_track"
KITS = ("sky130", "sg13g2")


def case_folder(tmp_path: Path) -> Path:
    folder = tmp_path / "net"
    shutil.copytree(CASES, folder)
    return folder


def replace(folder: Path, cell: str, old: str, new: str) -> None:
    path = folder / f"{cell}.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# test structures
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("arrangement", list(strip_track.ARRANGEMENTS))
def test_every_net_labelled_on_its_metal(kit_name, arrangement):
    kit = kits.load(kit_name)
    metal, plane_metal, pitch = strip_track.layers(kit, arrangement)
    drawing = strip_track.draw(kit, arrangement, 20.0)
    labels = {name: role for role, name, _ in drawing.pins}
    assert labels == {**{name: metal for name in strip_track.ARRANGEMENTS[arrangement]}, "PLANE": plane_metal}
    for role, _, rect in drawing.pins:
        point = db.DPoint(*rect.center)
        assert any(shape.dbox.contains(point) for shape in drawing.cell.shapes(drawing.layer_index(role)).each())


@pytest.mark.parametrize("kit_name", KITS)
def test_strip_lines_at_minimum_width_and_a_third_of_the_pair(kit_name):
    kit = kits.load(kit_name)
    drawing = strip_track.draw(kit, "strip", 40.0)
    metal = kit.horizontal_metal
    width = kit.rule(f"{metal}_width")
    boxes = [shape.dbox for shape in drawing.cell.shapes(drawing.layer_index(metal)).each()
             if shape.dbox.width() > shape.dbox.height()]
    assert len(boxes) == 4
    assert all(math.isclose(box.height(), width) for box in boxes)
    centres = sorted(box.center().y for box in boxes)
    pitch = storage_cell.geometry(kit)["top"] / 3
    assert all(math.isclose(upper - lower, pitch, abs_tol=1e-3) for lower, upper in zip(centres, centres[1:]))
    plane = drawing.cell.bbox_per_layer(drawing.layer_index(kit.vertical_metal))
    lines = drawing.cell.bbox_per_layer(drawing.layer_index(metal))
    assert plane + lines == plane and plane != lines


def test_configuration_lists_only_the_test_cells_from_the_root():
    kit = kits.load("sky130")
    text = strip_track.configuration(kit, strip_track.ROOT / "build" / "sky130" / "strip_track" / "cells")
    assert 'include = "signoff/ram_sky130.limits.toml"' in text
    assert text.count("[[cell]]") == 6
    assert 'layout = "build/sky130/strip_track/cells/track_strip_20.gds"' in text
    assert 'ports = "SHIELD L R PLANE"' in text
    assert "/work" not in text


# netlists
def test_per_um_figures_of_the_cases():
    figures = strip_track.track_figures(CASES)
    expected = {
        "shielded": {"plane": 0.06, "shield": 0.2, "substrate": 0.0, "total": 0.26},
        "strip": {"plane": 0.06, "shield": 0.1, "neighbour": 0.1, "substrate": 0.0, "total": 0.26},
        "terminal": {"plane": 0.04, "shield": 0.26, "total": 0.30},
    }
    assert set(figures) == set(expected)
    for arrangement, parts in expected.items():
        assert set(figures[arrangement]) == set(parts)
        for part, value in parts.items():
            assert math.isclose(figures[arrangement][part], value, abs_tol=1e-9), (arrangement, part)


@pytest.mark.parametrize("old, new, worse", [
    ("Cw4 PLANE R 2.4e-15", "Cw4 PLANE R 2.6e-15", 0.27),
    ("Cw0 L PLANE 2.4e-15", "Cw0 L PLANE 2.6e-15", 0.27),
])
def test_strip_takes_the_worse_bitline_in_either_order(tmp_path, old, new, worse):
    folder = case_folder(tmp_path)
    replace(folder, "track_strip_40", old, new)
    assert math.isclose(strip_track.track_figures(folder)["strip"]["total"], worse)


@pytest.mark.parametrize("cell, old, new, message", [
    ("track_strip_40", "Cw1 L R 4e-15", "Cw1 L R 4e-15 x", "cannot read the line"),
    ("track_strip_40", "Cw1 L R 4e-15", "Cw1 L R four", "cannot read the value"),
    ("track_strip_40", "Cw1 L R 4e-15", "M1 L R PLANE SHIELD nfet", "cannot read the line"),
    ("track_strip_40", ".ends track_strip_40", "", "no subcircuit"),
    ("track_strip_40", ".subckt track_strip_40", ".subckt track_other", "no subcircuit"),
    # a shield piece left unjoined
    ("track_shielded_40", "Cw3 SHIELD T 8.1e-15", "Cw3 net_0_0_95_m2 T 8.1e-15", "no labelled net"),
    # a part at one length only
    ("track_shielded_40", "Cw4 T untied_substrate 5e-18", "", "parts"),
])
def test_garbled_netlist_fails(tmp_path, cell, old, new, message):
    folder = case_folder(tmp_path)
    replace(folder, cell, old, new)
    with pytest.raises(BenchError, match=message):
        strip_track.track_figures(folder)


def test_missing_netlist_fails(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "track_terminal_40.spice").unlink()
    with pytest.raises(BenchError, match="cannot read"):
        strip_track.track_figures(folder)


def test_net_with_no_capacitor_fails(tmp_path):
    folder = case_folder(tmp_path)
    text = (folder / "track_terminal_20.spice").read_text()
    (folder / "track_terminal_20.spice").write_text(
        "\n".join(line for line in text.splitlines() if not (line.startswith("C") and " T " in f" {line} ")) + "\n")
    with pytest.raises(BenchError, match="no capacitor touches T"):
        strip_track.track_figures(folder)


def test_non_positive_per_um_fails():
    with pytest.raises(BenchError, match="not positive"):
        strip_track.per_um({"plane": 2.0}, {"plane": 2.0})
    with pytest.raises(BenchError, match="not positive"):
        strip_track.per_um({"plane": 2.0}, {"plane": 1.0})


# worst of several
def test_greatest_and_least_in_both_orders():
    assert strip_track.greatest({"L": 0.27, "R": 0.26}) == "L"
    assert strip_track.greatest({"L": 0.26, "R": 0.27}) == "R"
    assert strip_track.least({"tt": 55.0, "ss_cold": 47.0}) == "ss_cold"
    assert strip_track.least({"ss_cold": 47.0, "tt": 55.0}) == "ss_cold"
    with pytest.raises(BenchError):
        strip_track.greatest({})


# budget arithmetic
def test_largest_area_meets_the_limit_and_a_larger_one_misses():
    storage, fixed, strip, height = 4.5, 52.0, 0.26, 1.02
    area = strip_track.largest_area(15, storage, fixed, strip, height)
    assert math.isclose(area, 1.02 * (67.5 - 52.0) / 0.26)
    assert math.isclose(strip_track.ratio(storage, fixed, strip, height, area), 15)
    assert strip_track.ratio(storage, fixed, strip, height, area + 0.1) > 15
    assert strip_track.ratio(storage, fixed, strip, height, area - 0.1) < 15


def test_largest_area_is_negative_when_the_column_alone_misses():
    assert strip_track.largest_area(15, 4.0, 61.0, 0.26, 1.02) < 0


def test_largest_area_fails_without_storage_or_strip():
    with pytest.raises(BenchError):
        strip_track.largest_area(15, 0.0, 52.0, 0.26, 1.02)
    with pytest.raises(BenchError):
        strip_track.largest_area(15, 4.5, 52.0, 0.0, 1.02)


def test_riser_and_spine_from_the_rules():
    kit = kits.load("sky130")
    extra = strip_track.wiring(kit, strip=0.25, terminal=0.3)
    # via1 0.15 um with 0.085 um end enclosures, a pad of 0.32 um on each metal
    pads = 0.32 * 0.3 + 0.32 * 0.25
    assert set(extra) == {"riser_ff", "spine_ff"}
    assert math.isclose(extra["riser_ff"], pads + 0.51 * 0.3)
    assert math.isclose(extra["spine_ff"], pads + 14 * 1.02 * 0.3)


def test_spine_runs_the_amplifiers_height_on_both_kits():
    for kit_name, slots in (("sky130", 14), ("sg13g2", 10)):
        kit = kits.load(kit_name)
        extra = strip_track.wiring(kit, strip=0.25, terminal=0.3)
        height = storage_cell.geometry(kit)["top"]
        assert math.isclose(extra["spine_ff"] - extra["riser_ff"], (slots - 0.5) * height * 0.3)


# budget at the drawn area, with the column's figures given
def fixed_part(kit, cells, amplifier):
    extra = sum(strip_track.wiring(kit, 0.26, 0.30).values())
    return cells + amplifier + kit.column["array_wire_capacitance"] + extra


def column(kit):
    """A column whose ratio without the strip is 10 at tt whatever the table's array wire, and whose
    ss_cold has more on the bitline and 1 % less Cs."""
    storage = fixed_part(kit, 21.7, 1.5) / 10
    return {"tt": {"cells_ff": 21.7, "amplifier_ff": 1.5, "storage_ff": storage, "storage_zero_ff": storage + 0.15,
                   "storage_one_ff": storage - 0.15},
            "ss_cold": {"cells_ff": 23.7, "amplifier_ff": 1.6, "storage_ff": 0.99 * storage,
                        "storage_zero_ff": storage + 0.15, "storage_one_ff": storage - 0.15}}


FIGURES = column(kits.load("sky130"))


def fake_budget(monkeypatch, tmp_path, figures, area=None, drawn=136.52):
    monkeypatch.setattr(strip_track, "column_figures", lambda kit, column, work: figures)
    monkeypatch.setattr(strip_track, "amplifier_area", lambda kit: drawn)
    return dict(strip_track.budget("sky130", CASES, tmp_path / "column.spice", tmp_path, area))


def expected_ratio(values, area):
    fixed = fixed_part(kits.load("sky130"), values["cells_ff"], values["amplifier_ff"])
    return (fixed + area / 1.02 * 0.26) / values["storage_ff"]


@pytest.mark.parametrize("figures", [FIGURES, dict(reversed(FIGURES.items()))])
def test_budget_takes_the_drawn_area_and_the_worst_corner_in_either_order(monkeypatch, tmp_path, figures):
    found = fake_budget(monkeypatch, tmp_path, figures)
    assert found["amplifier_area_um2"] == 136.52
    assert math.isclose(found["strip_run_ff"], 136.52 / 1.02 * 0.26)
    for corner, values in FIGURES.items():
        assert math.isclose(found[f"{corner}_ratio"], expected_ratio(values, 136.52))
    assert found["worst_ratio"] == found["ss_cold_ratio"] > found["tt_ratio"]
    assert found["largest_area_um2"] == found["ss_cold_largest_area_um2"] < found["tt_largest_area_um2"]


def test_budget_takes_the_array_wire_alone(monkeypatch, tmp_path):
    kit = kits.load("sky130")
    whole = dataclasses.replace(kit, column={**kit.column, "bitline_wire_capacitance": 1000.0})
    monkeypatch.setattr(strip_track.kits, "load", lambda name: whole)
    found = fake_budget(monkeypatch, tmp_path, FIGURES)
    extra = sum(strip_track.wiring(kit, 0.26, 0.30).values())
    assert found["array_wire_ff"] == kit.column["array_wire_capacitance"]
    assert math.isclose(found["bitline_wire_ff"], kit.column["array_wire_capacitance"] + 136.52 / 1.02 * 0.26 + extra)
    assert math.isclose(found["tt_ratio"], expected_ratio(FIGURES["tt"], 136.52))


def test_budget_just_past_the_largest_area(monkeypatch, tmp_path):
    largest = fake_budget(monkeypatch, tmp_path, FIGURES)["largest_area_um2"]
    assert math.isclose(fake_budget(monkeypatch, tmp_path, FIGURES, largest)["worst_ratio"], 15)
    assert fake_budget(monkeypatch, tmp_path, FIGURES, largest + 0.1)["worst_ratio"] > 15
    assert fake_budget(monkeypatch, tmp_path, FIGURES, largest - 0.1)["worst_ratio"] < 15


@pytest.mark.parametrize("area", [0.0, -136.52, math.nan, math.inf])
def test_budget_fails_on_a_garbled_area(monkeypatch, tmp_path, area):
    with pytest.raises(BenchError, match="area"):
        fake_budget(monkeypatch, tmp_path, FIGURES, area)
    with pytest.raises(BenchError, match="area"):
        fake_budget(monkeypatch, tmp_path, FIGURES, drawn=area)


def test_unknown_corner_has_no_level():
    assert strip_track.corner_levels("sky130", "ss_cold") == (0.573, 0.597)
    with pytest.raises(BenchError, match="no bitline level"):
        strip_track.corner_levels("sky130", "fs_hot")
    with pytest.raises(BenchError, match="no bitline level"):
        strip_track.corner_levels("nokit", "tt")


def test_ratio_limit_is_the_specification_row():
    assert strip_track.ratio_limit(kits.load("sky130")) == 15
    assert strip_track.ratio_limit(kits.load("sg13g2")) == 15


COLUMN = """.subckt column VDD VSS VWLL PLATE BLL BLR WLL[1] WLL[0]
+ DWL PRE DOUT
xleft[0] BLL WLL[0] WLL[1] PLATE VSS storage_cell
.ends
.subckt storage_cell BL WL0 WL1 PLATE VSS
Xpass1 BL WL1 SN1 VSS nfet L=0.15 W=0.42
.ends
"""


def test_instance_line_puts_word_lines_on_vwll():
    line = strip_track.instance_line(COLUMN, "column", "column", {
        "VDD": "vdd", "VSS": "0", "VWLL": "vwll", "PLATE": "plate", "BLL": "bll", "BLR": "level",
        "PRE": "pre", "DOUT": "dout"})
    assert line == "Xcolumn vdd 0 vwll plate bll level vwll vwll vwll pre dout column"


def test_instance_line_fails_on_an_unknown_port():
    with pytest.raises(BenchError, match="PRE"):
        strip_track.instance_line(COLUMN, "column", "column", {
            "VDD": "vdd", "VSS": "0", "VWLL": "vwll", "PLATE": "plate", "BLL": "bll", "BLR": "level", "DOUT": "d"})


def test_open_cell_needs_its_storage_node():
    assert strip_track.open_cell(COLUMN).splitlines()[0] == ".subckt storage_cell_open BL WL0 WL1 PLATE VSS SN1"
    with pytest.raises(BenchError, match="SN1"):
        strip_track.open_cell(COLUMN.replace("SN1", "SNX"))


# decks of the column and the amplifier alone
def sources(text: str) -> set[str]:
    """Nodes held by a voltage source to ground."""
    return {line.split()[1].lower() for line in text.splitlines() if line[:1].upper() == "V" and line.split()[2] == "0"}


@pytest.mark.parametrize("kit_name", KITS)
def test_decks_hold_every_input_and_leave_the_outputs_apart(tmp_path, kit_name):
    kit = kits.load(kit_name)
    column = capacitor_budget.schematic_netlist(kit, "column", tmp_path).read_text()
    corner = strip_track.corners(kit)[0]
    text = strip_track.column_deck(kit, corner, column, 0.6, 0.6).text()
    held = sources(text) | {"0"}
    for label, cell in (("Xamplifier", "sense_amp"), ("Xcolumn", "column")):
        line = next(line for line in text.splitlines() if line.startswith(f"{label} "))
        cell_ports, _ = simulation.subcircuit(column, cell)
        nodes = dict(zip((port.upper() for port in cell_ports), line.split()[1:-1]))
        outputs = {nodes.pop(name) for name in strip_track.OUTPUTS if name in nodes}
        nodes.pop("DOUT", None)
        assert set(nodes.values()) <= held, (cell, set(nodes.values()) - held)
        # each output on a node of its own, which nothing else touches
        assert all(text.count(f" {node}") == 1 for node in outputs)
    amplifier = next(line for line in text.splitlines() if line.startswith("Xamplifier "))
    cell_ports, _ = simulation.subcircuit(column, "sense_amp")
    bound = dict(zip((port.upper() for port in cell_ports), amplifier.split()[1:-1]))
    assert f"Vdin_b {bound['DIN_B']} 0 {corner['vdd']:g}" in text
    assert bound["RESET"] != bound["SET"]


def test_amplifier_deck_fails_on_a_port_it_does_not_know(tmp_path):
    kit = kits.load("sky130")
    column = capacitor_budget.schematic_netlist(kit, "column", tmp_path).read_text()
    column = column.replace(".subckt sense_amp BLL BLR", ".subckt sense_amp BLL BLR SPARE", 1)
    with pytest.raises(BenchError, match="sense_amp port SPARE has no node"):
        strip_track.column_deck(kit, strip_track.corners(kit)[0], column, 0.6, 0.6)
