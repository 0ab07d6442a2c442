"""The two charge-transfer devices as a mirror pair, with the tails' room between them."""

from __future__ import annotations

from ..devices import Gate, Terminal, draw_row, gate_contact, gate_contact_offset, mirror_item, n_implant, row_length, \
    tap_column
from ..draw import Drawing, Rect, pin, snap_up
from ..kits import Kit
from .latch_pair import metal_pitch

NAME = "transfer_pair"
PORTS = ("BLL", "BLR", "LEFT", "RIGHT", "GATE", "VSS")


def tail_items(kit: Kit) -> list:
    """The large tail in two fingers about the shared tail terminal, which sits on the axis
    between the two transfer devices."""
    size = kit.sense_amp
    finger = Gate("SENSE_LARGE", size["large_tail_length"], size["large_tail_width"] / 2)
    return [Terminal("VSS"), finger, Terminal("TAIL"), finger, Terminal("VSS")]


def node_x(kit: Kit) -> float:
    """Distance of each inner (latch-node) contact column from the axis: the tails, the
    diffusion spacing and the end of the transfer device's diffusion."""
    rule = kit.rule
    tails = row_length(kit, tail_items(kit)) / 2
    return snap_up(tails + rule("diffusion_space") + rule("diffusion_contact_enclosure_end")
                   + rule("contact_size") / 2, kit.grid)


def half_items(kit: Kit) -> list:
    size = kit.sense_amp
    return [Terminal("BLL"), Gate("GATE", size["transfer_length"], size["transfer_width"]), Terminal("LEFT")]


def geometry(kit: Kit) -> dict:
    """The pair with the axis at x = 0 and the diffusion's upper edge at y = 0; the gates are
    contacted below it."""
    rule, grid = kit.rule, kit.grid
    parts = half_items(kit)
    length = row_length(kit, parts)
    inner = node_x(kit) - rule("contact_size") / 2 - rule("diffusion_contact_enclosure_end")
    outer = inner + length
    tap = rule("contact_size") + 2 * rule("tap_contact_enclosure_end")
    tap_x = snap_up(outer + rule("tap_to_diffusion") + tap / 2, grid)
    width = kit.sense_amp["transfer_width"]
    gate_y = -width - gate_contact_offset(kit, width=width)
    return {"items": parts, "inner": inner, "outer": outer, "width": width,
            "tap": tap, "tap_x": tap_x, "gate_y": gate_y, "bar_pitch": metal_pitch(kit)}


def draw(kit: Kit) -> Drawing:
    d = Drawing(kit, NAME)
    g = geometry(kit)
    rule = kit.rule
    local = kit.wiring["local_metal"]

    # mirror pair: the left half, and the right half as its mirror image
    left = draw_row(d, g["items"], -g["outer"], 0.0, align="top")
    right_items = [mirror_item(item) for item in g["items"][::-1]]
    right = draw_row(d, right_items, g["inner"], 0.0, align="top")
    for row in (left, right):
        n_implant(d, row.diffusion)
    taps = [tap_column(d, Rect(side * g["tap_x"] - g["tap"] / 2, -g["width"], side * g["tap_x"] + g["tap"] / 2, 0.0))
            for side in (-1, 1)]

    # gates contacted below and joined on the local metal
    y = g["gate_y"]
    gates = [left.gate_rects("GATE")[0], right.gate_rects("GATE")[0]]
    for gate in gates:
        gate_contact(d, gate, y)
    width = rule("local_width")
    bar = d.rect(local, Rect(gates[0].center[0], y - width / 2, gates[1].center[0], y + width / 2))

    # ports
    pin(d, local, "BLL", left.pads[0])
    pin(d, local, "LEFT", left.pads[1])
    pin(d, local, "RIGHT", right.pads[0])
    pin(d, local, "BLR", right.pads[1])
    pin(d, local, "GATE", bar)
    for pad in taps:
        pin(d, local, "VSS", pad)
    return d
