import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from motif_ram import kits, structure
from motif_ram.cells import sense_amp, sense_strip, storage_cell

ROOT = Path(__file__).resolve().parent.parent
SHARED_CELLS = ("sense_amp_core", "sense_amp_ring", "latch_pair", "transfer_pair")


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def kit(request):
    return kits.load(request.param)


@pytest.fixture(scope="module")
def drawn(kit):
    return {name: sense_strip.draw(kit, name) for name in sense_strip.NAMES}


def written(drawing, tmp_path) -> db.Layout:
    path = tmp_path / f"{drawing.cell.name}.gds"
    drawing.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def instances(layout, parent) -> list[tuple[str, db.DTrans]]:
    cell = layout.cell(parent)
    return sorted(((inst.cell.name, inst.dcplx_trans) for inst in cell.each_inst()), key=lambda item: item[1].disp.x)


def amplifier_width(kit) -> float:
    d = sense_amp.draw(kit)
    return d.cell.dbbox().width()


def subcircuit_lines(text) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# the strip

def test_strip_cells_are_distinct_by_name_and_share_subcells(kit, drawn, tmp_path):
    layout = written(drawn["sense_strip"], tmp_path)
    names = [cell.name for cell in layout.each_cell()]
    k = sense_amp.slots(kit)
    assert len(names) == len(set(names))
    assert not [name for name in names if "$" in name]
    assert sorted(name for name in names if structure.is_amplifier(name)) == sorted(
        sense_strip.amplifier_name(slot) for slot in range(k))
    for name in SHARED_CELLS:
        assert name in names


def test_strip_places_slot_j_at_j_widths(kit, drawn):
    d = drawn["sense_strip"]
    k = sense_amp.slots(kit)
    width = amplifier_width(kit)
    placed = instances(d.layout, "sense_strip")
    assert [name for name, _ in placed] == [sense_strip.amplifier_name(slot) for slot in range(k)]
    assert [trans.disp.x for _, trans in placed] == pytest.approx([slot * width for slot in range(k)])
    assert d.cell.dbbox().width() == pytest.approx(k * width)


def test_strip_risers_only_on_outer_edges(kit, drawn):
    # a riser's cut sits riser_x from the edge, in every row on the outer edges and nowhere inside
    d = drawn["sense_strip"]
    (cut, _), = kit.wiring["route_stack"]
    cuts = db.Region(d.cell.begin_shapes_rec(d.layout.layer(*kit.layer(cut))))
    width = d.cell.dbbox().width()
    amplifier = width / sense_amp.slots(kit)
    riser = sense_amp.edges(kit)["riser_x"]
    centres = {round(box.center().x * d.layout.dbu, 3) for box in (p.bbox() for p in cuts.each())}
    assert round(riser, 3) in centres and round(width - riser, 3) in centres
    for slot in range(1, sense_amp.slots(kit)):
        assert round(slot * amplifier - riser, 3) not in centres
        assert round(slot * amplifier + riser, 3) not in centres


def test_strip_guard_rings_counted(kit, drawn, tmp_path):
    path = tmp_path / "sense_strip.gds"
    drawn["sense_strip"].write(path)
    k = sense_amp.slots(kit)
    assert structure.check(kit, path, k) == []
    assert structure.check(kit, path, k + 1) == [f"found {k} sense_amp, expected {k + 1}"]


def test_strip_with_one_ring_removed_fails(kit, drawn, tmp_path):
    layout = written(drawn["sense_strip"], tmp_path)
    amplifier = layout.cell(sense_strip.amplifier_name(3))
    ring = layout.cell("sense_amp_ring").cell_index()
    for inst in list(amplifier.each_inst()):
        if inst.cell_index == ring:
            inst.delete()
    path = tmp_path / "no_ring.gds"
    layout.write(str(path))
    x = dict(instances(layout, "sense_strip"))[sense_strip.amplifier_name(3)].disp.x
    assert structure.check(kit, path, sense_amp.slots(kit)) == [
        f"{sense_strip.amplifier_name(3)} at ({x:g}, 0): no closed guard ring"]


def test_strip_netlist_one_amplifier_a_slot(kit):
    k = sense_amp.slots(kit)
    text = sense_strip.netlist(kit, "sense_strip")
    assert f".subckt sense_strip {' '.join(sense_strip.ports(kit, 'sense_strip'))}" in text
    lines = subcircuit_lines(text)
    assert len(lines) == k
    for slot, line in enumerate(lines):
        nets = dict(zip(sense_amp.PORTS, line[1:-1]))
        assert line[-1] == "sense_amp"
        assert nets["BLL"] == f"BLL_{slot}" and nets["BLR"] == f"BLR_{slot}" and nets["DIN_B"] == f"DIN_B_{slot}"
        assert all(nets[port] == port for port in sense_strip.SHARED_PORTS)


def test_strip_labels_name_each_slot(kit, drawn):
    d = drawn["sense_strip"]
    width = d.cell.dbbox().width() / sense_amp.slots(kit)
    labels = {}
    for role, net, rect in d.pins:
        labels.setdefault(net, []).append(rect)
    assert set(labels) == set(sense_strip.ports(kit, "sense_strip"))
    assert all(width * 4 <= rect.center[0] <= width * 5 for rect in labels["DIN_4"])


# two strips stacked

def test_stacked_upper_strip_mirrored(kit, drawn):
    d = drawn["sense_strip_stacked"]
    height = drawn["sense_strip"].cell.dbbox().height()
    placed = [trans for _, trans in instances(d.layout, "sense_strip_stacked")]
    assert sorted((trans.is_mirror(), trans.disp.y) for trans in placed) == [(False, 0.0),
                                                                           (True, pytest.approx(2 * height))]


def test_stacked_rows_count_from_the_bottom(kit, drawn):
    k = sense_amp.slots(kit)
    d = drawn["sense_strip_stacked"]
    centre = {net: rect.center[1] for _, net, rect in d.pins if net.startswith("BLL_")}
    assert [centre[f"BLL_{row}"] for row in range(2 * k)] == sorted(centre.values())
    lines = subcircuit_lines(sense_strip.netlist(kit, "sense_strip_stacked"))
    upper = dict(zip(sense_strip.ports(kit, "sense_strip"), lines[1][1:-1]))
    assert upper["BLL_0"] == f"BLL_{2 * k - 1}" and upper[f"SET_{k - 1}"] == f"SET_{k}" and upper["PRE"] == "PRE"


# one amplifier between storage pairs

def test_column_piece_pairs_face_the_amplifier_with_their_plates(kit, drawn):
    d = drawn["sense_column_piece"]
    g = storage_cell.geometry(kit)
    pitch = g["right"] - g["left"]
    width = amplifier_width(kit)
    placed = instances(d.layout, "sense_column_piece")
    assert [name for name, _ in placed] == ["storage_cell"] * 2 + ["sense_amp"] + ["storage_cell"] * 2
    # the plate edge of the inner pairs on the amplifier's edges
    inner_left, amp, inner_right = placed[1][1], placed[2][1], placed[3][1]
    assert (inner_left * db.DPoint(g["right"], 0)).x == pytest.approx(amp.disp.x)
    assert inner_right.is_mirror() and not inner_left.is_mirror()
    assert (inner_right * db.DPoint(g["right"], 0)).x == pytest.approx(amp.disp.x + width)
    assert d.cell.dbbox().width() == pytest.approx(4 * pitch + width)


def test_column_piece_bitlines_reach_the_risers(kit, drawn):
    d = drawn["sense_column_piece"]
    metal = kit.wiring["bitline_metal"]
    merged = db.Region(d.cell.begin_shapes_rec(d.layout.layer(*kit.layer(metal)))).merged()
    amp = dict(instances(d.layout, "sense_column_piece"))["sense_amp"]
    width = amplifier_width(kit)
    riser = sense_amp.edges(kit)["riser_x"]
    lines = sense_amp.track_lines(kit)
    pair = [rect for _, port, rect in storage_cell.draw(kit).pins if port == "BL"][0]
    for (x, _, bitline), (kind, x_riser) in zip(sense_strip.pair_places(kit, width),
                                                [("LEFT", riser)] * 2 + [("RIGHT", width - riser)] * 2):
        y_line = next(y for k_, row, y in lines if k_ == kind and row == 0)
        start = db.DPoint(amp.disp.x + x, pair.center[1])
        end = db.DPoint(amp.disp.x + x_riser, y_line)
        joined = [p for p in merged.each() if p.to_dtype(d.layout.dbu).inside(start)]
        assert len(joined) == 1, bitline
        assert joined[0].to_dtype(d.layout.dbu).inside(end), bitline


def test_column_piece_netlist(kit):
    lines = subcircuit_lines(sense_strip.netlist(kit, "sense_column_piece"))
    assert [line[-1] for line in lines] == ["storage_cell"] * 4 + ["sense_amp"]
    assert [line[1] for line in lines[:4]] == ["BLL", "BLL", "BLR", "BLR"]
    assert lines[-1][1:-1] == list(sense_amp.PORTS)


# placing and the configurations

def test_configuration_lists_the_tiles(kit):
    cells = tomllib.loads((ROOT / "signoff" / f"ram_{kit.name}.toml").read_text())["cell"]
    names = [cell["name"] for cell in cells]
    at = names.index("sense_amp")
    assert names[at + 1: at + 4] == list(sense_strip.NAMES)
    assert cells[at]["joined"] == list(sense_amp.JOINED)
    for cell in cells[at + 1: at + 4]:
        assert cell["ports"].split() == sense_strip.ports(kit, cell["name"])
        assert cell["joined"] == list(sense_strip.JOINED[cell["name"]])
