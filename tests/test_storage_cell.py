import os
import subprocess
import sys

import klayout.db as db
import pytest

from motif_ram import kits
from motif_ram.build import build
from motif_ram.cells import storage_cell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
METAL_FOR_PORT = {"BL": "bitline_metal", "WL0": "local_metal", "WL1": "local_metal",
                  "PLATE": "local_metal", "VSS": "local_metal"}


def texts(layout, cell, kit, role):
    index = layout.find_layer(*kit.layer(role))
    if index is None:
        return []
    return [s.text for s in cell.shapes(index).each() if s.is_text()]


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(request.param)
    areas = build(request.param, out)
    print(f"{request.param} storage_cell area {areas['storage_cell']:.3f} um2")
    layout = db.Layout()
    layout.read(str(out / "storage_cell.gds"))
    return kits.load(request.param), layout


def test_top_cell_is_storage_cell(built):
    _, layout = built
    assert [c.name for c in layout.top_cells()] == ["storage_cell"]


def test_every_port_is_labelled_on_its_metal(built):
    kit, layout = built
    top = layout.top_cell()
    for port, wiring_role in METAL_FOR_PORT.items():
        metal = kit.wiring[wiring_role]
        labels = [t for t in texts(layout, top, kit, f"{metal}_label") if t.string == port]
        assert labels, f"{port} has no label on {metal}"
        shapes = db.Region(top.shapes(layout.find_layer(*kit.layer(metal))))
        for text in labels:
            point = db.Box(text.trans.disp.x - 1, text.trans.disp.y - 1, text.trans.disp.x + 1, text.trans.disp.y + 1)
            assert not (db.Region(point) & shapes).is_empty(), f"{port} label is off its {metal} shape"


def test_storage_nodes_are_labelled_but_not_pins(built):
    kit, layout = built
    top = layout.top_cell()
    names = {t.string for t in texts(layout, top, kit, "diffusion_label")}
    assert {"SN0", "SN1"} <= names
    for metal in ("local", kit.wiring["bitline_metal"]):
        assert not {"SN0", "SN1"} & {t.string for t in texts(layout, top, kit, f"{metal}_label")}


def test_devices_take_the_table_sizes(built):
    kit, layout = built
    top = layout.top_cell()
    diffusion = db.Region(top.shapes(layout.find_layer(*kit.layer("diffusion"))))
    poly = db.Region(top.shapes(layout.find_layer(*kit.layer("poly"))))
    gates = sorted((diffusion & poly).each(), key=lambda p: p.bbox().left)
    widths = {round(g.bbox().width() * layout.dbu, 3) for g in gates}
    cell = kit.storage_cell
    assert len(gates) == 4
    assert widths == {cell["pass_length"], cell["capacitor_length"]}


def test_pitch_area_is_within_the_bounding_box(built):
    kit, layout = built
    box = layout.top_cell().bbox()
    assert storage_cell.pitch_area_um2(kit) <= box.width() * box.height() * layout.dbu ** 2 + 1e-9


def test_build_without_pdk_root_fails_clearly(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "motif_ram.build", "--kit", "sky130", "--out", str(tmp_path)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not list(tmp_path.glob("*.gds"))


def test_build_refuses_nokit(tmp_path):
    result = subprocess.run([sys.executable, "-m", "motif_ram.build", "--kit", "nokit", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "known kits" in result.stderr


def test_unequal_pass_and_capacitor_widths_are_refused():
    kit = kits.load("sky130")
    cell = dict(kit.storage_cell, capacitor_width=kit.storage_cell["pass_width"] + 0.1)
    wide = kits.Kit(**{**kit.__dict__, "storage_cell": cell})
    with pytest.raises(kits.KitError, match="widths must be equal"):
        storage_cell.geometry(wide)


def test_pitch_is_an_even_number_of_grid_steps(built):
    kit, _ = built
    g = storage_cell.geometry(kit)
    for length in (g["right"] - g["left"], g["top"]):
        steps = length / kit.grid
        assert abs(steps - round(steps)) < 1e-6 and round(steps) % 2 == 0, length


def test_thick_oxide_covers_the_capacitors_only(built):
    kit, layout = built
    top = layout.top_cell()
    diffusion = db.Region(top.shapes(layout.find_layer(*kit.layer("diffusion"))))
    poly = db.Region(top.shapes(layout.find_layer(*kit.layer("poly"))))
    index = layout.find_layer(*kit.layer("thick_oxide"))
    thick = db.Region(top.shapes(index)) if index is not None else db.Region()
    gates = list((diffusion & poly).each())
    capacitors = [g for g in gates if round(g.bbox().width() * layout.dbu, 3) == kit.storage_cell["capacitor_length"]]
    passes = [g for g in gates if g not in capacitors]
    assert len(capacitors) == 2 and len(passes) == 2
    if not kit.thick_capacitor:
        assert thick.is_empty()
        return
    enclosure = round(kit.rule("thick_oxide_gate_enclosure") / layout.dbu)
    spacing = round(kit.rule("thick_oxide_to_thin_gate") / layout.dbu)
    for gate in capacitors:
        assert (db.Region(gate).sized(enclosure) - thick).is_empty()
    for gate in passes:
        assert (db.Region(gate).sized(spacing - 1) & thick).is_empty()
