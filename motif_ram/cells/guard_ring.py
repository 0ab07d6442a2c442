"""Closed ring of substrate tap, or of n-well tap for PMOS, around a box."""

from __future__ import annotations

from ..draw import Drawing, Rect, contact_array, pin
from ..kits import Kit

NAME = "guard_ring"
PORTS = ("VSS",)
# inner box of the cell signed off alone, in um
ALONE = Rect(0.0, 0.0, 2.0, 2.0)


def width(kit: Kit) -> float:
    """Width of the ring: one contact with the tap's end enclosure on both sides."""
    return kit.rule("contact_size") + 2 * kit.rule("tap_contact_enclosure_end")


def sides(kit: Kit, inner: Rect) -> list[Rect]:
    """Bottom, top, left and right pieces of the ring; bottom and top take the corners."""
    w = width(kit)
    return [Rect(inner.x0 - w, inner.y0 - w, inner.x1 + w, inner.y0),
            Rect(inner.x0 - w, inner.y1, inner.x1 + w, inner.y1 + w),
            Rect(inner.x0 - w, inner.y0, inner.x0, inner.y1),
            Rect(inner.x1, inner.y0, inner.x1 + w, inner.y1)]


def outer(kit: Kit, inner: Rect) -> Rect:
    w = width(kit)
    return inner.grown(w)


def draw(kit: Kit, inner: Rect = ALONE, well: bool = False, name: str = NAME, net: str | None = None) -> Drawing:
    """The ring around inner. A well ring sits in an n-well that covers the box too."""
    rule = kit.rule
    d = Drawing(kit, name)
    pieces = sides(kit, inner)
    for piece in pieces:
        for role in kit.wiring["tap_layers"]:
            d.rect(role, piece)
        d.rect(kit.wiring["local_metal"], piece)
    enclosure = rule("implant_enclosure")
    if well:
        if kit.wiring["n_device_implant"]:
            for piece in _implant_pieces(kit, inner, enclosure):
                d.rect(kit.wiring["n_device_implant"], piece)
        d.rect("nwell", outer(kit, inner).grown(rule("well_tap_nwell_enclosure")))
    else:
        for piece in _implant_pieces(kit, inner, enclosure):
            d.rect("p_implant", piece)

    # contacts at the kit's pitch, the corners in the bottom and top rows
    for piece in pieces[:2]:
        contact_array(d, piece, rule("tap_contact_enclosure_end"))
    for piece in pieces[2:]:
        contact_array(d, piece, rule("contact_space"), along_x=False)

    name_of_net = net or ("VDD" if well else "VSS")
    pin(d, kit.wiring["local_metal"], name_of_net, pieces[0])
    d.boundary(outer(kit, inner).grown(outer_margin(kit, well)))
    return d


def _implant_pieces(kit: Kit, inner: Rect, enclosure: float) -> list[Rect]:
    """The ring's implant, enclosing the tap inside and out."""
    w = width(kit)
    return [
        Rect(inner.x0 - w - enclosure, inner.y0 - w - enclosure, inner.x1 + w + enclosure, inner.y0 + enclosure),
        Rect(inner.x0 - w - enclosure, inner.y1 - enclosure, inner.x1 + w + enclosure, inner.y1 + w + enclosure),
        Rect(inner.x0 - w - enclosure, inner.y0, inner.x0 + enclosure, inner.y1),
        Rect(inner.x1 - enclosure, inner.y0, inner.x1 + w + enclosure, inner.y1)]


def outer_margin(kit: Kit, well: bool) -> float:
    """Room outside the ring, half the spacing of its layers, so that rings abut."""
    rule = kit.rule
    margin = max(rule("diffusion_space"), rule("local_space"), 2 * rule("implant_enclosure")) / 2
    if well:
        margin = max(margin, rule("well_tap_nwell_enclosure") + rule("nwell_to_n_diffusion") / 2)
    return margin
