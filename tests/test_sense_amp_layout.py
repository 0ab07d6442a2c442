from collections import Counter

import klayout.db as db
import pytest

from motif_ram import kits
from motif_ram.cells import guard_ring, latch_pair, sense_amp, storage_cell, transfer_pair
from motif_ram.draw import DBU
from motif_ram.structure import check


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def kit(request):
    return kits.load(request.param)


@pytest.fixture(scope="module")
def amplifier(kit, tmp_path_factory):
    """sense_amp of one kit, drawn and written: (drawing, GDS path)."""
    d = sense_amp.draw(kit)
    path = tmp_path_factory.mktemp(f"sense_amp_{kit.name}") / "sense_amp.gds"
    d.write(path)
    return d, path


def units(value: float) -> int:
    return int(round(value / DBU))


def region(layout, cell, kit, role, deep=True) -> db.Region:
    index = layout.find_layer(*kit.layer(role))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index) if deep else cell.shapes(index))


def texts(layout, cell, layer) -> list[db.Text]:
    """Texts in the cell itself on one (layer, datatype), or on every layer for None."""
    indexes = layout.layer_indexes() if layer is None else [layout.find_layer(*layer)]
    return [s.text for index in indexes if index is not None for s in cell.shapes(index).each() if s.is_text()]


def on(shapes: db.Region, text: db.Text) -> bool:
    x, y = text.trans.disp.x, text.trans.disp.y
    return (db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)) - shapes).is_empty()


def boundary(layout, cell, kit) -> db.Box:
    shapes = region(layout, cell, kit, "boundary", deep=False)
    assert shapes.count() == 1
    return shapes.bbox()


# guard ring

@pytest.mark.parametrize("well", [False, True])
def test_ring_is_closed_and_one_contact_wide(kit, well):
    d = guard_ring.draw(kit, well=well)
    tap = region(d.layout, d.cell, kit, "tap").merged()
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    hole, outside = db.Polygon(list(ring.each_point_hole(0))).bbox(), ring.bbox()
    width = units(kit.rule("contact_size") + 2 * kit.rule("tap_contact_enclosure_end"))
    assert [hole.left - outside.left, outside.right - hole.right,
            hole.bottom - outside.bottom, outside.top - hole.top] == [width] * 4
    assert hole == db.Box(*(units(v) for v in (guard_ring.ALONE.x0, guard_ring.ALONE.y0,
                                               guard_ring.ALONE.x1, guard_ring.ALONE.y1)))


def test_ring_contacts_sit_at_the_kit_pitch(kit):
    d = guard_ring.draw(kit)
    tap = region(d.layout, d.cell, kit, "tap").merged()
    contacts = region(d.layout, d.cell, kit, "contact").merged()
    assert (contacts - tap).is_empty()
    size = units(kit.rule("contact_size"))
    pitch = size + units(kit.rule("contact_space"))
    ring = next(tap.each())
    hole, outside = db.Polygon(list(ring.each_point_hole(0))).bbox(), ring.bbox()
    centres = [p.bbox().center() for p in contacts.each()]
    assert all(p.bbox().width() == size and p.bbox().height() == size for p in contacts.each())
    # rows along the bottom and top run corner to corner, columns between them
    rows = [(hole.bottom + outside.bottom) // 2, (hole.top + outside.top) // 2]
    columns = [(hole.left + outside.left) // 2, (hole.right + outside.right) // 2]
    placed = set()
    for y in rows:
        xs = sorted(c.x for c in centres if c.y == y)
        placed |= {(x, y) for x in xs}
        assert len(xs) >= 2 and {b - a for a, b in zip(xs, xs[1:])} == {pitch}, xs
    for x in columns:
        ys = sorted(c.y for c in centres if c.x == x and hole.bottom < c.y < hole.top)
        placed |= {(x, y) for y in ys}
        assert len(ys) >= 2 and {b - a for a, b in zip(ys, ys[1:])} == {pitch}, ys
    assert placed == {(c.x, c.y) for c in centres}


@pytest.mark.parametrize("well, net", [(False, "VSS"), (True, "VDD")])
def test_ring_label_is_on_the_local_metal(kit, well, net):
    d = guard_ring.draw(kit, well=well)
    local = kit.wiring["local_metal"]
    labels = texts(d.layout, d.cell, kit.layer(f"{local}_label"))
    assert [t.string for t in labels] == [net]
    assert on(region(d.layout, d.cell, kit, local), labels[0])


def test_well_ring_sits_in_its_nwell(kit):
    d = guard_ring.draw(kit, well=True)
    tap = region(d.layout, d.cell, kit, "tap")
    nwell = region(d.layout, d.cell, kit, "nwell")
    assert (tap.sized(units(kit.rule("well_tap_nwell_enclosure"))) - nwell).is_empty()
    plain = guard_ring.draw(kit)
    assert region(plain.layout, plain.cell, kit, "nwell").is_empty()


# primitives

@pytest.mark.parametrize("module", [latch_pair, transfer_pair], ids=lambda m: m.NAME)
def test_primitive_labels_each_port_once_on_the_vertical_metal(kit, module):
    d = module.part(kit).drawing
    metal = kit.vertical_metal
    labels = texts(d.layout, d.cell, kit.layer(f"{metal}_label"))
    assert Counter(t.string for t in labels) == Counter(module.PORTS)
    shapes = region(d.layout, d.cell, kit, metal)
    for text in labels:
        assert on(shapes, text), text.string


def test_transfer_halves_are_equal(kit):
    d = transfer_pair.part(kit).drawing
    gates = region(d.layout, d.cell, kit, "diffusion") & region(d.layout, d.cell, kit, "poly")
    boxes = [p.bbox() for p in gates.each()]
    assert len(boxes) == 4
    assert {b.height() for b in boxes} == {units(kit.sense_amp["transfer_width"] / 2)}
    assert {b.width() for b in boxes} == {units(kit.sense_amp["transfer_length"])}


def test_transfer_tracks_are_matched(kit):
    d = transfer_pair.part(kit).drawing
    diffusion = region(d.layout, d.cell, kit, "diffusion")
    tracks = region(d.layout, d.cell, kit, kit.horizontal_metal, deep=False).merged()
    # the bottom channel lies below the devices, its tracks in the module's order from the bottom up
    below = sorted((p.bbox() for p in tracks.each() if p.bbox().top < diffusion.bbox().bottom),
                   key=lambda box: box.bottom)
    assert len(below) == len(transfer_pair.ORDER)
    spans = {net: (box.left, box.right) for net, box in zip(transfer_pair.ORDER, below)}
    signals = {spans[net] for net in ("BLL", "LEFT", "RIGHT", "BLR")}
    assert len(signals) == 1
    (left, right), = signals
    # the supply track joins the taps at both ends, outside the devices
    assert spans["VSS"][0] <= left and spans["VSS"][1] >= right


def test_latch_is_mirror_symmetric(kit):
    d = latch_pair.part(kit).drawing
    layout, cell = d.layout, d.cell
    shapes = (region(layout, cell, kit, "diffusion") + region(layout, cell, kit, "poly")).merged()
    frame = boundary(layout, cell, kit)
    mirrored = shapes.transformed(db.Trans(db.Trans.M90, frame.left + frame.right, 0))
    assert not shapes.is_empty()
    assert (shapes ^ mirrored).is_empty()


# sense amplifier

def test_amplifier_labels_every_port(kit, amplifier):
    d, _ = amplifier
    names = Counter(t.string for t in texts(d.layout, d.cell, None))
    assert set(sense_amp.PORTS) <= set(names)
    assert all(names[port] == 1 for port in sense_amp.PORTS), names


def test_bitline_terminals_continue_the_storage_cell_bitline(kit, amplifier):
    d, _ = amplifier
    layout, cell = d.layout, d.cell
    metal = kit.wiring["bitline_metal"]
    edge = boundary(layout, cell, kit)
    bitline = next(rect for _, name, rect in storage_cell.draw(kit).pins if name == "BL")
    shift = sense_amp.BITLINE_ROW * storage_cell.geometry(kit)["top"]
    low, high = units(shift + bitline.y0), units(shift + bitline.y1)
    pins = region(layout, cell, kit, f"{metal}_pin", deep=False)
    drawn = region(layout, cell, kit, metal)
    labels = {t.string: t for t in texts(layout, cell, kit.layer(f"{metal}_label"))}
    for name, side in (("BLL", "left"), ("BLR", "right")):
        text = labels[name]
        assert on(drawn, text), name
        box = next(p.bbox() for p in pins.each() if on(db.Region(p), text))
        assert (box.bottom, box.top) == (low, high), name
        assert (box.left == edge.left) if side == "left" else (box.right == edge.right), name
        assert (db.Region(box) - drawn).is_empty(), name


def test_amplifier_height_is_whole_storage_cell_pitches(kit, amplifier):
    d, _ = amplifier
    edge = boundary(d.layout, d.cell, kit)
    pitch = units(storage_cell.geometry(kit)["top"])
    assert edge.bottom == 0
    assert edge.height() % pitch == 0 and edge.height() > 0


def test_primitives_are_placed_not_flattened(kit, amplifier):
    d, _ = amplifier
    layout, cell = d.layout, d.cell
    children = Counter(layout.cell(i.cell_index).name for i in cell.each_inst())
    assert children[latch_pair.NAME] == 1 and children[transfer_pair.NAME] == 1
    for role in ("diffusion", "poly"):
        assert region(layout, cell, kit, role, deep=False).is_empty(), role


def test_amplifier_passes_the_guard_ring_check(kit, amplifier):
    _, path = amplifier
    assert check(kit, path, 1) == []


def test_amplifier_without_its_ring_fails_the_check(kit, amplifier, tmp_path):
    _, path = amplifier
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(sense_amp.NAME)
    rings = [i for i in top.each_inst() if layout.cell(i.cell_index).name == f"{sense_amp.NAME}_ring"]
    assert len(rings) == 1
    rings[0].delete()
    stripped = tmp_path / "no_ring.gds"
    layout.write(str(stripped))
    failures = check(kit, stripped, 1)
    assert len(failures) == 1 and "no closed guard ring" in failures[0], failures
