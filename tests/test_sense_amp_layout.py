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

def mirror_difference(layout, cell, kit, roles, window=None, crossing=None) -> db.Region:
    """Shapes on roles that are not matched by their mirror image about x = 0, inside window and
    outside the band crossing (y0, y1) of the latch's cross-coupling."""
    difference = db.Region()
    for role in roles:
        shapes = region(layout, cell, kit, role).merged()
        if window is not None:
            shapes &= db.Region(window)
        difference += shapes ^ shapes.transformed(db.Trans(db.Trans.M90, 0, 0))
    if crossing is not None:
        band = db.Box(-10 ** 7, units(crossing[0]), 10 ** 7, units(crossing[1]))
        difference -= db.Region(band)
    return difference


def latch_crossing(kit) -> tuple[float, float]:
    from motif_ram.devices import upright_height
    low, high = latch_pair.geometry(kit)["gate_y"]
    return low - upright_height(kit) / 2, high + upright_height(kit) / 2


WIRING = ("diffusion", "poly", "contact", "local")


@pytest.mark.parametrize("module", [latch_pair, transfer_pair], ids=lambda m: m.NAME)
def test_primitive_labels_each_port_on_the_local_metal(kit, module):
    d = module.draw(kit)
    local = kit.wiring["local_metal"]
    labels = texts(d.layout, d.cell, kit.layer(f"{local}_label"))
    # the substrate taps at both ends each carry VSS
    assert Counter(t.string for t in labels) == Counter(module.PORTS) + Counter({"VSS": 1})
    shapes = region(d.layout, d.cell, kit, local)
    for text in labels:
        assert on(shapes, text), text.string


@pytest.mark.parametrize("module", [latch_pair, transfer_pair], ids=lambda m: m.NAME)
def test_primitive_is_mirror_symmetric(kit, module):
    d = module.draw(kit)
    roles = WIRING + (kit.wiring["tap_layers"][0],)
    crossing = latch_crossing(kit) if module is latch_pair else None
    assert not region(d.layout, d.cell, kit, "poly").is_empty()
    assert mirror_difference(d.layout, d.cell, kit, roles, crossing=crossing).is_empty()


def test_latch_cross_coupling_is_the_only_break_of_symmetry(kit):
    # each node crosses the axis to the other device's gate, the left node one contact row above
    # the right; the two crossings are mirror images but for their height
    d = latch_pair.draw(kit)
    difference = mirror_difference(d.layout, d.cell, kit, WIRING)
    low, high = latch_crossing(kit)
    assert not difference.is_empty()
    assert difference.bbox().bottom >= units(low) and difference.bbox().top <= units(high)


def test_transfer_devices_have_their_size(kit):
    d = transfer_pair.draw(kit)
    gates = region(d.layout, d.cell, kit, "diffusion") & region(d.layout, d.cell, kit, "poly")
    boxes = [p.bbox() for p in gates.each()]
    assert len(boxes) == 2
    assert {b.height() for b in boxes} == {units(kit.sense_amp["transfer_width"])}
    assert {b.width() for b in boxes} == {units(kit.sense_amp["transfer_length"])}


def test_latch_nodes_line_up_with_the_transfer_pair(kit):
    assert latch_pair.geometry(kit)["node_x"] == pytest.approx(transfer_pair.node_x(kit))


# sense amplifier

def core_window(kit) -> db.Box:
    """The core around the latch nodes, inside the lines that carry the transfer gate and PRE_B."""
    d, c = sense_amp.core(kit)
    half = c.spines["line"] - 0.3
    return db.Box(-units(half), units(c.body.y0), units(half), units(c.body.y1))


def test_core_is_mirror_symmetric_about_its_axis(kit):
    d, c = sense_amp.core(kit)
    roles = WIRING + (kit.vertical_metal, kit.cuts()[0][0])
    difference = mirror_difference(d.layout, d.cell, kit, roles, core_window(kit), c.crossing)
    assert difference.is_empty(), difference.bbox()


def test_a_mirror_break_is_found(kit):
    d, c = sense_amp.core(kit)
    d.rect(kit.wiring["local_metal"], sense_amp.Rect(0.2, 3.0, 0.4, 3.2))
    assert not mirror_difference(d.layout, d.cell, kit, WIRING, core_window(kit)).is_empty()


def test_amplifier_labels_every_port(kit, amplifier):
    d, _ = amplifier
    names = Counter(t.string for t in texts(d.layout, d.cell, None))
    assert set(sense_amp.PORTS) <= set(names)
    single = set(sense_amp.PORTS) - set(sense_amp.JOINED) - {"VSS"}
    assert all(names[port] == 1 for port in single), names
    assert all(names[port] >= 2 for port in ("EQ", "WE")), names


def test_amplifier_is_whole_pair_heights(kit, amplifier):
    d, _ = amplifier
    edge = boundary(d.layout, d.cell, kit)
    pitch = units(storage_cell.geometry(kit)["top"])
    assert (edge.left, edge.bottom) == (0, 0)
    assert edge.height() == sense_amp.slots(kit) * pitch


@pytest.mark.parametrize("slot", [0, 3])
def test_slot_bitlines_are_on_their_row_tracks(kit, slot):
    d = sense_amp.draw(kit, slot=slot)
    metal = kit.horizontal_metal
    lines = {(kind, row): y for kind, row, y in sense_amp.track_lines(kit)}
    labels = {t.string: t.trans.disp.y for t in texts(d.layout, d.cell, kit.layer(f"{metal}_label"))}
    assert labels["BLL"] == units(lines[("LEFT", slot)])
    assert labels["BLR"] == units(lines[("RIGHT", slot)])
    others = [row for row in range(sense_amp.slots(kit)) if row != slot]
    assert all(labels[f"BLL_{row}"] == units(lines[("LEFT", row)]) for row in others)
    assert all(labels[f"BLR_{row}"] == units(lines[("RIGHT", row)]) for row in others)


@pytest.mark.parametrize("slot", [-1, 99])
def test_slot_outside_the_strip_is_refused(kit, slot):
    with pytest.raises(kits.KitError, match="outside the strip"):
        sense_amp.draw(kit, slot=slot)


def test_tracks_alternate_shield_and_bitlines(kit):
    lines = sense_amp.track_lines(kit)
    k = sense_amp.slots(kit)
    assert len(lines) == 3 * k + 1
    assert [kind for kind, _, _ in lines[:4]] == ["SHIELD", "LEFT", "RIGHT", "SHIELD"]
    assert lines[-1][0] == "SHIELD"


def test_edges_run_layers_onto_the_edge_or_keep_half_their_spacing(kit, amplifier):
    d, _ = amplifier
    layout, cell = d.layout, d.cell
    edge = boundary(layout, cell, kit)
    spacing = {"diffusion": "diffusion_space", "tap": "diffusion_space", "poly": "poly_space",
               kit.wiring["local_metal"]: "local_space", kit.vertical_metal: f"{kit.vertical_metal}_space",
               kit.horizontal_metal: f"{kit.horizontal_metal}_space", "p_implant": "implant_space"}
    for role, rule in spacing.items():
        shapes = region(layout, cell, kit, role).merged()
        half = units(kit.rule(rule) / 2)
        band = db.Region(edge) - db.Region(edge.enlarged(-half, -half))
        for polygon in (shapes & band).each():
            box = polygon.bbox()
            touches = box.left == edge.left or box.right == edge.right or box.bottom == edge.bottom \
                or box.top == edge.top
            assert touches, (role, box)


def test_diffusion_keeps_clear_of_a_thick_oxide_neighbour(kit, amplifier):
    if not kit.thick_capacitor:
        pytest.skip("only the thick-oxide storage pair runs its marker onto its edges")
    d, _ = amplifier
    edge = boundary(d.layout, d.cell, kit)
    diffusion = region(d.layout, d.cell, kit, "diffusion") + region(d.layout, d.cell, kit, "tap")
    clear = units(kit.rule("thick_oxide_diffusion_enclosure"))
    assert diffusion.bbox().left >= edge.left + clear
    assert diffusion.bbox().right <= edge.right - clear


def test_primitives_are_placed_not_flattened(kit):
    d, _ = sense_amp.core(kit)
    children = Counter(d.layout.cell(i.cell_index).name for i in d.cell.each_inst())
    assert children[latch_pair.NAME] == 1 and children[transfer_pair.NAME] == 1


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
