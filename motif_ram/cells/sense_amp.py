"""Charge-transfer sense amplifier between two open bitlines, in a substrate guard ring."""

from __future__ import annotations

from dataclasses import replace

from ..draw import Drawing, Rect, pin, snap_up
from ..kits import Kit
from ..route import Block, Feed, Metrics, Part, Pin, Row, local_to_vertical, transistor
from . import guard_ring, latch_pair, storage_cell, transfer_pair

NAME = "sense_amp"
PORTS = ("BLL", "BLR", "PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "DIN", "VR", "VDD", "VSS", "DOUT")
# row of the storage_cell pitch whose bitline the terminals continue
BITLINE_ROW = 1

# NMOS row, left to right: name, width key, length key, sources and drains, gates.
# A None terminal is a shared diffusion with no contact, inside a series stack.
NMOS = (
    ("gate_clear", "logic_nmos_width", "logic_length", ["TRANSFER_GATE", "VSS"], ["EQ"]),
    "TRANSFER_GATE",
    ("equalize", "equalize_width", "equalize_length", ["BLL", "BLR"], ["EQ"]),
    ("write_left", "write_width", "write_length", ["LATCH_LEFT", None, "VSS"], ["WE", "DIN_B"]),
    "latch_pair",
    ("write_right", "write_width", "write_length", ["LATCH_RIGHT", None, "VSS"], ["WE", "DIN"]),
    "TAIL",
    ("small_tail", "small_tail_width", "small_tail_length", ["TAIL", "VSS"], ["SENSE_SMALL"]),
    ("large_tail", "large_tail_width", "large_tail_length", ["TAIL", "VSS"], ["SENSE_LARGE"]),
    ("precharge_inverter_n", "logic_nmos_width", "logic_length", ["PRE_B", "VSS"], ["PRE"]),
    "PRE_B",
    ("data_inverter_n", "logic_nmos_width", "logic_length", ["DIN_B", "VSS"], ["DIN"]),
    "DIN_B",
    ("reset_buffer_n", "logic_nmos_width", "logic_length", ["RESET", "VSS"], ["LATCH_LEFT"]),
    "RESET",
    ("set_buffer_n", "logic_nmos_width", "logic_length", ["SET", "VSS"], ["LATCH_RIGHT"]),
    "SET",
    ("q_n", "logic_nmos_width", "logic_length", ["VSS", "Q", "VSS"], ["RESET", "Q_B"]),
    "Q",
    ("q_b_n", "logic_nmos_width", "logic_length", ["VSS", "Q_B", "VSS"], ["SET", "Q"]),
    "Q_B",
    ("output_n", "output_nmos_width", "logic_length", ["DOUT", "VSS"], ["Q_B"]),
    "DOUT",
)
# PMOS row, mirrored so that its gates face the NMOS row
PMOS = (
    "TRANSFER_GATE",
    ("gate_pass", "logic_pmos_width", "logic_length", ["VR", "TRANSFER_GATE"], ["EQ"]),
    ("precharge", "precharge_width", "precharge_length", ["LATCH_LEFT", "VDD", "LATCH_RIGHT"], ["PRE_B", "PRE_B"]),
    "LATCH_LEFT",
    ("latch_pmos", "latch_pmos_width", "latch_pmos_length", ["LATCH_LEFT", "VDD", "LATCH_RIGHT"],
     ["LATCH_RIGHT", "LATCH_LEFT"]),
    "LATCH_RIGHT",
    ("precharge_tail", "precharge_width", "precharge_length", ["TAIL", "VDD"], ["PRE_B"]),
    "TAIL",
    ("precharge_inverter_p", "logic_pmos_width", "logic_length", ["PRE_B", "VDD"], ["PRE"]),
    "PRE_B",
    ("data_inverter_p", "logic_pmos_width", "logic_length", ["DIN_B", "VDD"], ["DIN"]),
    "DIN_B",
    ("reset_buffer_p", "logic_pmos_width", "logic_length", ["RESET", "VDD"], ["LATCH_LEFT"]),
    "RESET",
    ("set_buffer_p", "logic_pmos_width", "logic_length", ["SET", "VDD"], ["LATCH_RIGHT"]),
    "SET",
    ("q_p", "logic_pmos_width", "logic_length", ["VDD", None, "Q"], ["RESET", "Q_B"]),
    "Q",
    ("q_b_p", "logic_pmos_width", "logic_length", ["VDD", None, "Q_B"], ["SET", "Q"]),
    "Q_B",
    ("output_p", "output_pmos_width", "logic_length", ["DOUT", "VDD"], ["Q_B"]),
    "DOUT",
)
# nets of the primitives' ports
TRANSFER_NETS = {"BLL": "BLL", "BLR": "BLR", "LEFT": "LATCH_LEFT", "RIGHT": "LATCH_RIGHT",
                 "GATE": "TRANSFER_GATE", "VSS": "VSS"}
LATCH_NETS = {"LEFT": "LATCH_LEFT", "RIGHT": "LATCH_RIGHT", "TAIL": "TAIL", "VSS": "VSS"}


def connected(part: Part, nets: dict[str, str]) -> Part:
    """The part with its pins renamed to the nets they meet here."""
    return replace(part, pins=[replace(p, net=nets[p.net]) for p in part.pins])


def row(kit: Kit, entries, polarity: str) -> list:
    items = []
    for entry in entries:
        if isinstance(entry, str):
            if entry == "latch_pair":
                items.append(connected(latch_pair.part(kit), LATCH_NETS))
            else:
                items.append(Feed(entry))
            continue
        name, width, length, terminals, gates = entry
        size = kit.sense_amp
        items.append(transistor(kit, f"{NAME}_{name}", size[width], size[length], terminals, gates, polarity))
    return items


def ring_clearance(kit: Kit, well: bool) -> float:
    """Room between a ring's inner edge and the frames of the parts inside it."""
    rule = kit.rule
    if well:
        return snap_up(max(rule("tap_to_diffusion") - rule("diffusion_space") / 2,
                           rule("p_implant_to_n_diffusion"), rule("implant_enclosure")), kit.grid)
    return snap_up(max(rule("tap_to_diffusion"), rule("implant_enclosure") + rule("p_implant_to_n_diffusion"))
                   - rule("diffusion_space") / 2, kit.grid)


def draw(kit: Kit) -> Drawing:
    rule, grid = kit.rule, kit.grid
    m = Metrics(kit)
    d = Drawing(kit, NAME)
    width = guard_ring.width(kit)
    outside = guard_ring._outer_margin(kit, False)
    pitch = m.vertical_pitch

    # left margin: ring, bitline jog, substrate drop, then the rows
    inner_x0 = outside + width
    jog_left = snap_up(inner_x0 + ring_clearance(kit, False) + pitch / 2, grid)
    drop_left = jog_left + pitch
    nmos_x0 = drop_left + pitch / 2
    nwell_reach = ring_clearance(kit, True) + width + rule("well_tap_nwell_enclosure")
    pmos_x0 = snap_up(max(nmos_x0, inner_x0 + nwell_reach + rule("nwell_to_p_tap") + rule("implant_enclosure")
                          + pitch), grid)

    nmos = [connected(transfer_pair.part(kit), TRANSFER_NETS)] + row(kit, NMOS, "n")
    pmos = row(kit, PMOS, "p")
    block = Block(kit, [Row(nmos, x0=nmos_x0), Row(pmos, mirror=True, x0=pmos_x0)])
    nmos_span, pmos_span = block.row_span(0), block.row_span(1)
    right_edge = max(nmos_span[1] + pitch / 2, pmos_span[1] + nwell_reach + rule("nwell_to_p_tap")
                     + rule("implant_enclosure") + pitch)
    drop_right = snap_up(right_edge, grid)
    jog_right = drop_right + pitch
    inner_x1 = snap_up(jog_right + pitch / 2 + ring_clearance(kit, False), grid)

    # drops to the substrate ring and the bitline terminals; their ends are set below
    substrate = [block.drop(0, "VSS", drop_left, True), block.drop(0, "VSS", drop_right, True)]
    jogs = [block.drop(0, "BLL", jog_left, True), block.drop(0, "BLR", jog_right, True)]
    well_clear = ring_clearance(kit, True)
    well_x0, well_x1 = pmos_span[0] - well_clear - width / 2, pmos_span[1] + well_clear + width / 2
    wells = [block.drop(2, "VDD", snap_up(well_x0, grid), True), block.drop(2, "VDD", snap_up(well_x1, grid), True)]

    inner_y0 = outside + width
    well_room = well_clear + width + rule("well_tap_nwell_enclosure")
    top = block.plan(inner_y0, room={1: (well_room, well_room)})
    pair = storage_cell.geometry(kit)["top"]
    height = snap_up(top + width + outside, pair)
    inner_y1 = height - outside - width

    # rings
    outer = Rect(inner_x0, inner_y0, inner_x1, inner_y1)
    d.place(guard_ring.draw(kit, outer, name=f"{NAME}_ring"), 0.0, 0.0)
    row_y = block.row_y[1]
    pmos_height = block.row_height(1)
    well = Rect(pmos_span[0] - well_clear, row_y - well_clear, pmos_span[1] + well_clear,
                row_y + pmos_height + well_clear)
    d.place(guard_ring.draw(kit, well, well=True, name=f"{NAME}_well_ring"), 0.0, 0.0)
    for drop in substrate:
        drop.y = inner_y0 - width / 2
        local_to_vertical(d, drop.x, drop.y)
    for drop in wells:
        drop.y = well.y1 + width / 2
        local_to_vertical(d, drop.x, drop.y)

    # bitline terminals on the storage_cell's bitline track
    bitline = [r for metal, name, r in storage_cell.draw(kit).pins if name == "BL"][0]
    offset = BITLINE_ROW * pair
    y0, y1 = offset + bitline.y0, offset + bitline.y1
    for drop in jogs:
        drop.y = (y0 + y1) / 2
    right = inner_x1 + width + outside
    terminals = {"BLL": Rect(0.0, y0, jog_left + m.vertical_width / 2, y1),
                 "BLR": Rect(jog_right - m.vertical_width / 2, y0, right, y1)}
    for name, rect in terminals.items():
        d.rect(m.vertical, rect)

    block.draw(d)

    # ports
    for name, rect in terminals.items():
        edge = rect.x0 if name == "BLL" else rect.x1 - m.vertical_width
        pin(d, m.vertical, name, Rect(edge, y0, edge + m.vertical_width, y1))
    pin(d, kit.wiring["local_metal"], "VSS", Rect(inner_x0, inner_y0 - width, inner_x1, inner_y0))
    pin(d, kit.wiring["local_metal"], "VDD", Rect(well.x0, well.y1, well.x1, well.y1 + width))
    for name in ("PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "DIN", "VR", "DOUT"):
        channel = next(c for c in block.channels if name in c.tracks)
        x0, _ = channel.span(name, m)
        y = channel.track_y(name)
        pin(d, m.horizontal, name, Rect(x0 - m.horizontal_pad_half_length, y - m.horizontal_width / 2,
                                        x0 + m.horizontal_pad_half_length, y + m.horizontal_width / 2))
    d.boundary(Rect(0.0, 0.0, right, height))
    return d
