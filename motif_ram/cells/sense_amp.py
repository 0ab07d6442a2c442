"""Charge-transfer sense amplifier between two open bitlines, in a substrate guard ring."""

from __future__ import annotations

from dataclasses import replace

from ..draw import Drawing, Rect, pin, snap_up
from ..kits import Kit, KitError
from ..route import Block, Feed, Flip, Gap, Metrics, Part, Row, local_to_vertical, transistor
from . import guard_ring, latch_pair, storage_cell, transfer_pair

NAME = "sense_amp"
PORTS = ("BLL", "BLR", "PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "DIN", "VR", "VDD", "VSS", "DOUT")
# row of the storage_cell pitch whose bitline the terminals continue
BITLINE_ROW = 1
# trials of the bitline and PMOS rows' places, in half pitches each way
SHIFTS = 6

# Three rows, each left to right: name, width key, length key, sources and drains, gates.
# A None terminal is a shared diffusion with no contact, inside a series stack; a string
# alone is a feed of that net through the row. The bitline row and the PMOS row are mirrored
# in y, so that the transfer pair's latch-node terminals face the latch pair, and the PMOS
# gates face the NMOS gates. The latch devices sit over one another in the middle, with the
# left latch node's devices to the left and the right node's to the right.
BITLINE = (
    "transfer_pair",
    "TRANSFER_GATE",
    ("gate_clear", "logic_nmos_width", "logic_length", ["TRANSFER_GATE", "VSS"], ["EQ"]),
    "EQ",
    ("equalize", "equalize_width", "equalize_length", ["BLL", "BLR"], ["EQ"]),
    ("small_tail", "small_tail_width", "small_tail_length", ["TAIL", "VSS"], ["SENSE_SMALL"]),
    ("large_tail", "large_tail_width", "large_tail_length", ["TAIL", "VSS"], ["SENSE_LARGE"]),
    "TAIL",
)
# parts of the bitline row that face the other way, with their bitline and latch-node terminals up
FLIPPED = ("transfer_pair", "equalize")
NMOS = (
    "RESET",
    ("reset_buffer_n", "logic_nmos_width", "logic_length", ["RESET", "VSS"], ["LATCH_LEFT"]),
    ("write_left", "write_width", "write_length", ["LATCH_LEFT", None, "VSS"], ["WE", "DIN_B"]),
    "latch_pair",
    ("write_right", "write_width", "write_length", ["LATCH_RIGHT", None, "VSS"], ["WE", "DIN"]),
    ("set_buffer_n", "logic_nmos_width", "logic_length", ["SET", "VSS"], ["LATCH_RIGHT"]),
    "SET",
    "TRANSFER_GATE",
    "EQ",
    "TAIL",
)
PMOS = (
    "RESET",
    ("reset_buffer_p", "logic_pmos_width", "logic_length", ["RESET", "VDD"], ["LATCH_LEFT"]),
    "LATCH_LEFT",
    ("latch_pmos", "latch_pmos_width", "latch_pmos_length", ["LATCH_LEFT", "VDD", "LATCH_RIGHT"],
     ["LATCH_RIGHT", "LATCH_LEFT"]),
    "LATCH_RIGHT",
    ("set_buffer_p", "logic_pmos_width", "logic_length", ["SET", "VDD"], ["LATCH_RIGHT"]),
    "SET",
    ("precharge", "precharge_width", "precharge_length", ["LATCH_LEFT", "VDD", "LATCH_RIGHT"], ["PRE_B", "PRE_B"]),
    ("gate_pass", "logic_pmos_width", "logic_length", ["VR", "TRANSFER_GATE"], ["EQ"]),
    "TRANSFER_GATE",
    ("precharge_tail", "precharge_width", "precharge_length", ["TAIL", "VDD"], ["PRE_B"]),
    "TAIL",
)
# the output logic to the right of the latch, NMOS under PMOS with their gates in line, and
# the feed that joins each gate's two outputs
LOGIC = (
    (("precharge_inverter_n", "logic_nmos_width", "logic_length", ["PRE_B", "VSS"], ["PRE"]),
     ("precharge_inverter_p", "logic_pmos_width", "logic_length", ["PRE_B", "VDD"], ["PRE"]), "PRE_B"),
    (("data_inverter_n", "logic_nmos_width", "logic_length", ["DIN_B", "VSS"], ["DIN"]),
     ("data_inverter_p", "logic_pmos_width", "logic_length", ["DIN_B", "VDD"], ["DIN"]), "DIN_B"),
    (("q_n", "logic_nmos_width", "logic_length", ["VSS", "Q", "VSS"], ["RESET", "Q_B"]),
     ("q_p", "logic_pmos_width", "logic_length", ["VDD", None, "Q"], ["RESET", "Q_B"]), "Q"),
    (("q_b_n", "logic_nmos_width", "logic_length", ["VSS", "Q_B", "VSS"], ["SET", "Q"]),
     ("q_b_p", "logic_pmos_width", "logic_length", ["VDD", None, "Q_B"], ["SET", "Q"]), "Q_B"),
    (("output_n", "output_nmos_width", "logic_length", ["DOUT", "VSS"], ["Q_B"]),
     ("output_p", "output_pmos_width", "logic_length", ["DOUT", "VDD"], ["Q_B"]), "DOUT"),
)
# nets whose tracks sit nearest their stubs
CRITICAL = frozenset({"LATCH_LEFT", "LATCH_RIGHT"})
# parts whose centres line up: the transfer pair and the PMOS latch pair under and over the latch pair
ANCHORS = ("transfer_pair", "latch_pair", "latch_pmos")
# nets of the primitives' ports
TRANSFER_NETS = {"BLL": "BLL", "BLR": "BLR", "LEFT": "LATCH_LEFT", "RIGHT": "LATCH_RIGHT",
                 "GATE": "TRANSFER_GATE", "VSS": "VSS"}
LATCH_NETS = {"LEFT": "LATCH_LEFT", "RIGHT": "LATCH_RIGHT", "TAIL": "TAIL", "VSS": "VSS"}


def connected(part: Part, nets: dict[str, str]) -> Part:
    """The part with its pins renamed to the nets they meet here."""
    return replace(part, pins=[replace(p, net=nets[p.net]) for p in part.pins])


def row(kit: Kit, entries, polarity: str) -> tuple[list, dict[str, int]]:
    """The row's parts and feeds, and the index of each named part."""
    items, names = [], {}
    flip = lambda name, part: Flip(part) if name in FLIPPED else part  # noqa: E731
    for entry in entries:
        if isinstance(entry, str):
            if entry == "latch_pair":
                names[entry] = len(items)
                items.append(connected(latch_pair.part(kit), LATCH_NETS))
            elif entry == "transfer_pair":
                names[entry] = len(items)
                items.append(flip(entry, connected(transfer_pair.part(kit), TRANSFER_NETS)))
            else:
                items.append(Feed(entry))
            continue
        name, width, length, terminals, gates = entry
        size = kit.sense_amp
        names[name] = len(items)
        items.append(flip(name, transistor(kit, f"{NAME}_{name}", size[width], size[length], terminals, gates,
                                           polarity)))
    return items, names


def logic(kit: Kit) -> tuple[list, list]:
    """NMOS and PMOS items of the output logic, padded so that each pair's gates line up."""
    size = kit.sense_amp
    nmos, pmos = [], []
    for pair in LOGIC:
        parts = []
        for (name, width, length, terminals, gates), polarity in zip(pair[:2], "np"):
            parts.append(transistor(kit, f"{NAME}_{name}", size[width], size[length], terminals, gates, polarity,
                                    even=True))
        # first gate from each frame's left edge
        first = [min(p.x for p in part.pins if not p.down) - part.frame.x0 for part in parts]
        lead = [max(first) - value for value in first]
        ends = [lead[i] + parts[i].frame.width for i in range(2)]
        for items, part, before, end in zip((nmos, pmos), parts, lead, ends):
            if before > 0:
                items.append(Gap(before))
            items.append(part)
            if max(ends) - end > 0:
                items.append(Gap(max(ends) - end))
            items.append(Feed(pair[2]))
    return nmos, pmos


def ring_clearance(kit: Kit, well: bool) -> float:
    """Room between a ring's inner edge and the frames of the parts inside it."""
    rule = kit.rule
    if well:
        return snap_up(max(rule("tap_to_diffusion") - rule("diffusion_space") / 2,
                           rule("p_implant_to_n_diffusion"), rule("implant_enclosure")), kit.grid)
    return snap_up(max(rule("tap_to_diffusion"), rule("implant_enclosure") + rule("p_implant_to_n_diffusion"))
                   - rule("diffusion_space") / 2, kit.grid)


def _centre(block: Block, row: int, index: int) -> float:
    item, x = block.places[row][index]
    part = item.part if isinstance(item, Flip) else item
    return x + part.frame.center[0]


def _plan(kit: Kit, rows: list[tuple[list, dict]], tail: tuple[list, list], shifts: tuple[float, float]):
    """The three rows lined up on the latch pair, moved clear of the rings, with their drops, planned."""
    rule, grid = kit.rule, kit.grid
    m = Metrics(kit)
    pitch = m.vertical_pitch
    width = guard_ring.width(kit)
    outside = guard_ring.outer_margin(kit, False)
    inner_x0 = outside + width
    nwell_reach = ring_clearance(kit, True) + width + rule("well_tap_nwell_enclosure")
    # line up the anchors from rows starting at 0
    mirrors = (False, False, True)
    trial = Block(kit, [Row(items, mirror=mirror) for (items, _), mirror in zip(rows, mirrors)])
    anchors = [_centre(trial, i, names[ANCHORS[i]]) for i, (_, names) in enumerate(rows)]
    starts = [anchors[1] - a for a in anchors]
    starts[0] += shifts[0]
    starts[2] += shifts[1]
    trial = Block(kit, [Row(items, mirror=mirror, x0=x0) for (items, _), mirror, x0 in zip(rows, mirrors, starts)])
    spans = [trial.row_span(i) for i in range(3)]
    # room on the left for the bitline jog and the substrate drop, and for the well ring
    jog_left = snap_up(inner_x0 + ring_clearance(kit, False) + pitch / 2, grid)
    drop_left = jog_left + pitch
    left = min(min(s[0] for s in spans) - (drop_left + pitch / 2),
               spans[2][0] - nwell_reach - (inner_x0 + rule("nwell_to_p_tap") + rule("implant_enclosure")))
    starts = [snap_up(x0 - left, grid) for x0 in starts]
    # the logic starts at one x in the NMOS and PMOS rows
    ends = [Block(kit, [Row(rows[i][0], x0=starts[i])]).row_span(0)[1] for i in (1, 2)]
    items = [rows[0][0]] + [rows[i][0] + [Gap(snap_up(max(ends) - ends[i - 1], grid))] + tail[i - 1] for i in (1, 2)]
    block = Block(kit, [Row(row_items, mirror=mirror, x0=x0) for row_items, mirror, x0 in zip(items, mirrors, starts)],
                  critical=CRITICAL)
    spans = [block.row_span(i) for i in range(3)]
    drop_right = snap_up(max(max(s[1] for s in spans) + pitch / 2, spans[2][1] + nwell_reach
                             + rule("nwell_to_p_tap") + rule("implant_enclosure") - pitch), grid)
    jog_right = drop_right + pitch
    inner_x1 = snap_up(jog_right + pitch / 2 + ring_clearance(kit, False), grid)

    # drops to the substrate ring and the bitline terminals in the bitline channel, and to the
    # well ring in the PMOS channel; their ends are set once the rings are placed
    substrate = [block.drop(channel, "VSS", x, True) for channel in (0, 1) for x in (drop_left, drop_right)]
    jogs = [block.drop(1, "BLL", jog_left, True), block.drop(1, "BLR", jog_right, True)]
    well_clear = ring_clearance(kit, True)
    wells = [block.drop(3, "VDD", snap_up(spans[2][0] - well_clear - width / 2, grid), True),
             block.drop(3, "VDD", snap_up(spans[2][1] + well_clear + width / 2, grid), True)]
    well_room = well_clear + width + rule("well_tap_nwell_enclosure")
    # the substrate drops' pads on the ring keep their spacing from the first track's pads
    block.plan(outside + width + m.vertical_space, room={2: (well_room, well_room)})
    return block, (substrate, jogs, wells, inner_x1)


def draw(kit: Kit) -> Drawing:
    grid = kit.grid
    m = Metrics(kit)
    d = Drawing(kit, NAME)
    width = guard_ring.width(kit)
    outside = guard_ring.outer_margin(kit, False)
    pitch = m.vertical_pitch
    rows = [row(kit, BITLINE, "n"), row(kit, NMOS, "n"), row(kit, PMOS, "p")]
    tail = logic(kit)
    # the bitline and PMOS rows move sideways in half pitches until the router can resolve
    # every channel, nearest first
    step = snap_up(pitch / 2, grid)
    moves = range(-SHIFTS, SHIFTS + 1)
    trials = sorted(((a * step, b * step) for a in moves for b in moves), key=lambda s: (abs(s[0]) + abs(s[1]), s))
    for index, shifts in enumerate(trials):
        try:
            block, drops = _plan(kit, rows, tail, shifts)
            break
        except KitError as error:
            if "cycle" not in str(error) or index == len(trials) - 1:
                raise
    substrate, jogs, wells, inner_x1 = drops
    pmos_span = block.row_span(2)
    well_clear = ring_clearance(kit, True)
    inner_x0 = outside + width
    inner_y0 = outside + width
    pair = storage_cell.geometry(kit)["top"]
    height = snap_up(block.top + width + outside, pair)
    inner_y1 = height - outside - width

    # rings
    outer = Rect(inner_x0, inner_y0, inner_x1, inner_y1)
    d.place(guard_ring.draw(kit, outer, name=f"{NAME}_ring"), 0.0, 0.0)
    row_y = block.row_y[2]
    well = Rect(pmos_span[0] - well_clear, row_y - well_clear, pmos_span[1] + well_clear,
                row_y + block.row_height(2) + well_clear)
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
    terminals = {"BLL": Rect(0.0, y0, jogs[0].x + m.vertical_width / 2, y1),
                 "BLR": Rect(jogs[1].x - m.vertical_width / 2, y0, right, y1)}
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
        channel = next(c for c in block.channels if any(c.net_of(n) == name for n in c.tracks))
        track = channel.track_of(name)
        x0, _ = channel.span(track, m)
        y = channel.track_y(track)
        pin(d, m.horizontal, name, Rect(x0 - m.horizontal_pad_half_length, y - m.horizontal_width / 2,
                                        x0 + m.horizontal_pad_half_length, y + m.horizontal_width / 2))
    d.boundary(Rect(0.0, 0.0, right, height))
    return d
