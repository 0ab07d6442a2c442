import klayout.db as db
import pytest

from motif_ram import kits
from motif_ram.draw import Drawing, Rect, contact_array, contact_count, pin, substrate_tap, via_stack


def region(drawing, role):
    return db.Region(drawing.cell.shapes(drawing.layer_index(role)))


@pytest.fixture(params=["sky130", "sg13g2"])
def kit(request):
    return kits.load(request.param)


def pitch(kit):
    return kit.rule("contact_size") + kit.rule("contact_space")


def two_contacts(kit, enclosure):
    """The least length that holds two contacts with enclosure from both ends."""
    return 2 * kit.rule("contact_size") + kit.rule("contact_space") + 2 * enclosure


def on_grid(kit, value):
    return abs(value / kit.grid - round(value / kit.grid)) < 1e-6


@pytest.mark.parametrize("count", range(2, 13))
def test_contact_count_at_an_exact_fit_and_one_grid_step_short(kit, count):
    enclosure = kit.rule("diffusion_contact_enclosure")
    length = two_contacts(kit, enclosure) + (count - 2) * pitch(kit)
    assert contact_count(kit, length, enclosure) == count
    assert contact_count(kit, length - kit.grid, enclosure) == count - 1


def test_contact_count_is_at_least_one(kit):
    assert contact_count(kit, kit.rule("contact_size") / 2, 0.1) == 1
    assert contact_count(kit, 0.0, 0.1) == 1


def test_contact_array_fills_an_exact_fit_to_its_enclosure(kit):
    d = Drawing(kit, "array")
    enclosure = 0.1
    span = Rect(0.2, 0.3, 0.2 + two_contacts(kit, enclosure), 0.8)
    cuts = contact_array(d, span, enclosure)
    assert len(cuts) == 2
    assert cuts[0].x0 == pytest.approx(span.x0 + enclosure)
    assert cuts[-1].x1 == pytest.approx(span.x1 - enclosure)
    assert region(d, "contact").count() == 2


def test_contact_array_too_short_for_one_draws_one_centred(kit):
    d = Drawing(kit, "array")
    span = Rect(0.2, 0.3, 0.3, 0.4)
    cuts = contact_array(d, span, 0.1)
    assert len(cuts) == 1
    assert cuts[0].center == pytest.approx(span.center)


@pytest.mark.parametrize("count", [3, 4])
@pytest.mark.parametrize("along_x", [True, False])
def test_contact_array_is_centred_on_grid_along_either_axis(kit, count, along_x):
    d = Drawing(kit, "array")
    enclosure = kit.rule("diffusion_contact_enclosure")
    length = two_contacts(kit, enclosure) + (count - 2) * pitch(kit) + 4 * kit.grid
    span = Rect(0.1, 0.2, 0.1 + length, 0.9) if along_x else Rect(0.2, 0.1, 0.9, 0.1 + length)
    cuts = contact_array(d, span, enclosure, along_x)
    assert len(cuts) == count
    size = kit.rule("contact_size")
    assert all(c.width == pytest.approx(size) and c.height == pytest.approx(size) for c in cuts)
    assert all(on_grid(kit, v) for c in cuts for v in (c.x0, c.y0, c.x1, c.y1))
    lows = [c.x0 if along_x else c.y0 for c in cuts]
    assert [b - a for a, b in zip(lows, lows[1:])] == pytest.approx([pitch(kit)] * (count - 1))
    bounds = Rect(cuts[0].x0, cuts[0].y0, cuts[-1].x1, cuts[-1].y1)
    assert bounds.center == pytest.approx(span.center)


def test_contact_array_on_an_odd_span_stays_on_grid(kit):
    d = Drawing(kit, "array")
    enclosure = kit.rule("diffusion_contact_enclosure")
    span = Rect(0.1, 0.2, 0.1 + two_contacts(kit, enclosure) + kit.grid, 0.2 + 0.5 + kit.grid)
    cuts = contact_array(d, span, enclosure)
    assert len(cuts) == 2
    assert all(on_grid(kit, v) for c in cuts for v in (c.x0, c.y0, c.x1, c.y1))
    assert cuts[0].x0 - span.x0 >= enclosure - 1e-9
    assert span.x1 - cuts[-1].x1 >= enclosure - 1e-9


def test_via_stack_reaches_the_bitline_metal(kit):
    d = Drawing(kit, "stack")
    top = via_stack(d, 0.0, 0.0)
    assert not region(d, kit.wiring["bitline_metal"]).is_empty()
    assert top.width >= kit.rule(f"{kit.wiring['bitline_metal']}_width") - 1e-9



def test_tap_and_pin(kit):
    d = Drawing(kit, "parts")
    pad = substrate_tap(d, Rect(0, 0, 1.0, 0.5))
    pin(d, "local", "VSS", pad)
    texts = [s.text.string for s in d.cell.shapes(d.layer_index("local_label")).each() if s.is_text()]
    assert texts == ["VSS"]


# placing cells
def small_cell(kit, name, width):
    drawing = Drawing(kit, name)
    drawing.rect("poly", Rect(0.0, 0.0, width, 0.5))
    return drawing


def holder(kit, name, child):
    drawing = Drawing(kit, name)
    drawing.place(child, 0.0, 0.0)
    return drawing


def test_placed_cells_share_their_subcells(kit):
    leaf = small_cell(kit, "leaf", 1.0)
    top = Drawing(kit, "top")
    top.place(holder(kit, "first", leaf), 0.0, 0.0)
    top.place(holder(kit, "second", leaf), 5.0, 0.0)
    top.place(holder(kit, "first", leaf), 10.0, 0.0)
    names = sorted(cell.name for cell in top.layout.each_cell())
    assert names == ["first", "leaf", "second", "top"]
    assert top.cell.child_instances() == 3


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)])
def test_placing_two_different_cells_of_one_name_fails(kit, widths):
    top = Drawing(kit, "top")
    top.place(holder(kit, "first", small_cell(kit, "leaf", widths[0])), 0.0, 0.0)
    with pytest.raises(kits.KitError, match="two different cells are called leaf"):
        top.place(holder(kit, "second", small_cell(kit, "leaf", widths[1])), 5.0, 0.0)


def test_placing_a_different_cell_under_a_placed_name_fails(kit):
    one, other = small_cell(kit, "piece", 1.0), small_cell(kit, "piece", 2.0)
    top = Drawing(kit, "top")
    top.place(one, 0.0, 0.0)
    top.place(one, 5.0, 0.0)
    assert [cell.name for cell in top.layout.each_cell()] == ["top", "piece"]
    with pytest.raises(kits.KitError, match="two different cells are called piece"):
        top.place(other, 10.0, 0.0)
