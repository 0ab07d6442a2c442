"""Cross-coupled NMOS pair of the sense latch, with a dummy gate and a substrate tap at each end."""

from __future__ import annotations

from ..devices import Gate, Terminal, draw_row, gate_contact, gate_contact_offset, mirrored, upright_height, n_implant, row_length, \
    tap_column, terminal_lengths
from ..draw import Drawing, Rect, pin, snap_up
from ..kits import Kit

NAME = "latch_pair"
PORTS = ("LEFT", "RIGHT", "TAIL", "VSS")


def items(kit: Kit, extra: float = 0.0) -> list:
    """Dummy, left device, shared tail, right device, dummy. A device's gate is the other node."""
    size = kit.sense_amp
    device = lambda net: Gate(net, size["latch_length"], size["latch_width"])  # noqa: E731
    return mirrored([Terminal("VSS"), device("VSS"), Terminal("LEFT", node_extra(kit)), device("RIGHT")],
                    Terminal("TAIL", extra))


def node_extra(kit: Kit) -> float:
    """Extra length of each node's terminal, so that the node's local column keeps its spacing
    from the cut pads on the gate contact of the other node beside it."""
    rule = kit.rule
    (cut, _, _), = kit.cuts()
    pad = max(rule("local_width"), rule("contact_size") + 2 * rule("local_contact_enclosure"),
              rule(f"{cut}_size") + 2 * rule(f"{cut}_enclosure_below"))
    needed = rule("local_width") / 2 + rule("local_space") + pad / 2
    current = rule("contact_size") / 2 + rule("contact_to_gate") + kit.sense_amp["latch_length"] / 2
    return snap_up(max(0.0, needed - current) * 2, 2 * kit.grid)


def node_x(kit: Kit, extra: float = 0.0) -> float:
    """Distance of each latch node's contact column from the axis."""
    lengths = terminal_lengths(kit, items(kit, extra))
    return lengths[2] / 2 + kit.sense_amp["latch_length"] + lengths[1] / 2


def geometry(kit: Kit) -> dict:
    """The pair with the axis at x = 0 and the diffusion's lower edge at y = 0. The shared tail
    terminal is stretched so that the latch nodes line up with the transfer pair's."""
    from . import transfer_pair
    rule, grid = kit.rule, kit.grid
    extra = snap_up(max(0.0, transfer_pair.node_x(kit) - node_x(kit)) * 2, 2 * grid)
    parts = items(kit, extra)
    length = row_length(kit, parts)
    width = kit.sense_amp["latch_width"]
    tap = rule("contact_size") + 2 * rule("tap_contact_enclosure_end")
    tap_x = snap_up(length / 2 + rule("tap_to_diffusion") + tap / 2, grid)

    # gate contacts above the diffusion: the right node's gate first, then the left node's
    size = rule("contact_size")
    first = width + gate_contact_offset(kit, width=width)
    pitch = snap_up(max(upright_height(kit) / 2 + rule("local_space") + rule("local_width") / 2,
                        size + 2 * rule("poly_contact_enclosure_end") + rule("poly_space")), grid)
    return {"items": parts, "length": length, "width": width, "tap": tap, "tap_x": tap_x,
            "gate_y": (first, first + pitch), "node_x": node_x(kit, extra)}


def metal_pitch(kit: Kit) -> float:
    """Pitch of two horizontal wires on the bitline metal with cut pads on them."""
    rule = kit.rule
    (cut, _, above), = kit.cuts()
    pad = max(rule(f"{above}_width"), rule(f"{cut}_size") + 2 * rule(f"{cut}_enclosure_above"))
    return pad + rule(f"{above}_space")


def draw(kit: Kit) -> Drawing:
    d = Drawing(kit, NAME)
    g = geometry(kit)
    rule = kit.rule
    local = kit.wiring["local_metal"]
    half_width = rule("local_width") / 2

    # row and taps
    row = draw_row(d, g["items"], -g["length"] / 2, 0.0)
    n_implant(d, row.diffusion)
    taps = [tap_column(d, Rect(side * g["tap_x"] - g["tap"] / 2, 0.0, side * g["tap_x"] + g["tap"] / 2, g["width"]))
            for side in (-1, 1)]

    # dummies tied to their outer sources
    y_low, y_high = g["gate_y"]
    dummies = [rect for gate, rect in row.gates if gate.net == "VSS"]
    for dummy, x, tap in zip(dummies, row.terminal_x("VSS"), taps):
        pad = gate_contact(d, dummy, y_low)
        d.rect(local, Rect(min(pad.x0, x - half_width), pad.y0, max(pad.x1, x + half_width), pad.y1))
        d.rect(local, Rect(x - half_width, g["width"] / 2, x + half_width, pad.y1))
        # source to the tap beside it
        y = g["width"] / 2
        d.rect(local, Rect(min(x, tap.center[0]), y - half_width, max(x, tap.center[0]), y + half_width))

    # cross-coupling on the local metal: each node rises beside its device and runs over the
    # axis to the other device's gate, the left node one contact row above the right
    for node, y in (("LEFT", y_high), ("RIGHT", y_low)):
        gate = row.gate_rects(node)[0]
        x = row.terminal_x(node)[0]
        gate_contact(d, gate, y)
        d.rect(local, Rect(x - half_width, g["width"] / 2, x + half_width, y + half_width))
        d.rect(local, Rect(min(x, gate.center[0]), y - half_width, max(x, gate.center[0]), y + half_width))

    # ports
    pin(d, local, "TAIL", row.pads[2])
    pin(d, local, "LEFT", row.pads[1])
    pin(d, local, "RIGHT", row.pads[3])
    for pad in taps:
        pin(d, local, "VSS", pad)
    return d
