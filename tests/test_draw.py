import klayout.db as db
import pytest

from motif_ram import kits
from motif_ram.draw import Drawing, Rect, mosfet, pin, substrate_tap, via_stack, wire


def region(drawing, role):
    return db.Region(drawing.cell.shapes(drawing.layer_index(role)))


@pytest.fixture(params=["sky130", "sg13g2"])
def kit(request):
    return kits.load(request.param)


@pytest.mark.parametrize("polarity, thick", [("n", False), ("p", False), ("n", True)])
def test_mosfet_has_its_fingers_and_markers(kit, polarity, thick):
    d = Drawing(kit, "device")
    role = ("thick_" if thick else "core_") + ("nmos" if polarity == "n" else "pmos")
    length = 0.5 if thick else kit.rule("poly_width")
    device = mosfet(d, role, 1.0, length, fingers=3, polarity=polarity, thick=thick)
    gates = region(d, "diffusion") & region(d, "poly")
    assert gates.count() == 3
    assert {round(p.bbox().width() * d.layout.dbu, 3) for p in gates.each()} == {length}
    assert len(device["terminals"]) == 4
    assert region(d, "thick_oxide").is_empty() == (not thick)
    if polarity == "p":
        assert region(d, "nwell").covering(region(d, "diffusion")).count() == 1


def test_mosfet_below_the_rules_is_refused(kit):
    d = Drawing(kit, "device")
    with pytest.raises(kits.KitError):
        mosfet(d, "core_nmos", kit.rule("diffusion_width") / 2, 0.5)
    with pytest.raises(kits.KitError):
        mosfet(d, "no_such_role", 1.0, 0.5)


def test_via_stack_reaches_the_bitline_metal(kit):
    d = Drawing(kit, "stack")
    top = via_stack(d, 0.0, 0.0)
    assert not region(d, kit.wiring["bitline_metal"]).is_empty()
    assert top.width >= kit.rule(f"{kit.wiring['bitline_metal']}_width") - 1e-9


def test_tap_pin_and_wire(kit):
    d = Drawing(kit, "parts")
    pad = substrate_tap(d, Rect(0, 0, 1.0, 0.5))
    pin(d, "local", "VSS", pad)
    wire(d, "local", [(0, 1), (2, 1), (2, 3)], 0.2)
    texts = [s.text.string for s in d.cell.shapes(d.layer_index("local_label")).each() if s.is_text()]
    assert texts == ["VSS"]
    with pytest.raises(ValueError):
        wire(d, "local", [(0, 0), (1, 1)], 0.2)
