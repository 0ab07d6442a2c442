import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from motif_ram import kits
from motif_ram.build import build
from motif_ram.cells import storage_cell, storage_tile

ROOT = Path(__file__).resolve().parent.parent
INSTANCES = {"storage_tile": 9, "storage_tile_mirrored": 6, "storage_row_mirrored": 3}


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(request.param)
    build(request.param, out / "gds", out / "spice")
    return kits.load(request.param), out


@pytest.mark.parametrize("name", sorted(INSTANCES))
def test_tile_places_exactly_its_instances(built, name):
    kit, out = built
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    assert top.name == name
    children = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert children == [storage_cell.NAME] * INSTANCES[name]
    # instances only, no flattened copy of a device
    for role in ("diffusion", "poly", "contact"):
        index = layout.find_layer(*kit.layer(role))
        assert index is None or not [s for s in top.shapes(index).each() if not s.is_text()], role


@pytest.mark.parametrize("name", sorted(INSTANCES))
def test_tile_mirrors_as_its_tiling_says(built, name):
    _, out = built
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    tiling = storage_tile.TILINGS[name]
    mirrored = sum(1 for instance in layout.top_cell().each_inst() if instance.trans.is_mirror())
    assert mirrored == len(tiling.mirrored_rows) * tiling.columns + len(tiling.mirrored_columns) * tiling.rows


@pytest.mark.parametrize("name", sorted(INSTANCES))
def test_tile_schematic_and_configuration_agree(built, name):
    kit, out = built
    text = (out / "spice" / f"{name}.spice").read_text()
    assert sum(line.startswith("Xpair_") for line in text.splitlines()) == INSTANCES[name]
    subckt = next(line.split() for line in text.splitlines() if line.startswith(".subckt"))
    configuration = tomllib.loads((ROOT / "signoff" / f"ram_{kit.name}.toml").read_text())
    cell = next(cell for cell in configuration["cell"] if cell["name"] == name)
    assert cell["ports"].split() == subckt[2:] == storage_tile.ports(storage_tile.TILINGS[name])


def test_tile_of_an_unknown_name_is_refused():
    with pytest.raises(KeyError):
        storage_tile.draw(kits.load("sky130"), "storage_tile_rotated")
