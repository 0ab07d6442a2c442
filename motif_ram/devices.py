"""Rows of transistors on one diffusion, and the cuts that wire them."""

from __future__ import annotations

from dataclasses import dataclass

from .draw import Drawing, Rect, centered, contact, contact_array, local_pad, pad, snap_up
from .kits import Kit, KitError

EPSILON = 1e-6


@dataclass(frozen=True)
class Gate:
    net: str
    length: float
    width: float


@dataclass(frozen=True)
class Terminal:
    """A source or drain between gates; net None is a shared diffusion with no contact."""
    net: str | None
    # extra length beyond the rules, for wires that must pass or line up
    extra: float = 0.0


@dataclass
class Row:
    """A placed row: terminal and gate positions in the drawing's coordinates."""
    terminals: list[tuple[Terminal, float, Rect | None]]
    gates: list[tuple[Gate, Rect]]
    diffusion: Rect
    # local-metal pad over each contacted terminal, by index into terminals
    pads: dict[int, Rect]

    def terminal_x(self, net: str) -> list[float]:
        return [x for terminal, x, _ in self.terminals if terminal.net == net]

    def gate_rects(self, net: str) -> list[Rect]:
        return [rect for gate, rect in self.gates if gate.net == net]


def terminal_lengths(kit: Kit, items: list) -> list[float]:
    """Length along x of each terminal of items, which alternate Terminal, Gate, ..., Terminal."""
    rule = kit.rule
    size, to_gate = rule("contact_size"), rule("contact_to_gate")
    end = max(size + to_gate + rule("diffusion_contact_enclosure_end"), rule("source_drain_extension"))
    inner = size + 2 * to_gate
    bare = rule("poly_space")
    lengths = []
    for index in range(0, len(items), 2):
        terminal = items[index]
        if index in (0, len(items) - 1):
            if terminal.net is None:
                raise KitError("the end terminals of a row need contacts")
            length = end
        else:
            left, right = items[index - 1], items[index + 1]
            length = inner if terminal.net is not None else bare
            if abs(left.width - right.width) > EPSILON:
                # a step in the diffusion keeps the wider gate's extension and the narrower
                # gate's end cap clear of the step
                length = max(length, rule("source_drain_extension") + rule("poly_to_diffusion"))
        lengths.append(snap_up(length + terminal.extra, kit.grid))
    return lengths


def row_length(kit: Kit, items: list) -> float:
    gates = sum(item.length for item in items[1::2])
    return sum(terminal_lengths(kit, items)) + gates


def draw_row(d: Drawing, items: list, x0: float, y: float, align: str = "bottom") -> Row:
    """Draw the diffusion, gates and contact columns of items from x0. The diffusion's lower
    edge sits at y with align bottom, its upper edge with align top; gates of other widths step
    the other edge."""
    kit, rule = d.kit, d.kit.rule
    lengths = terminal_lengths(kit, items)
    gates = items[1::2]
    if not gates or len(items) % 2 == 0:
        raise KitError("a row alternates terminals and gates, with a terminal at each end")

    def band(width: float) -> tuple[float, float]:
        return (y, y + width) if align == "bottom" else (y - width, y)

    # x positions
    cursor = x0
    spans, gate_rects = [], []
    for index, item in enumerate(items):
        if index % 2 == 0:
            length = lengths[index // 2]
            spans.append((cursor, cursor + length))
            cursor += length
        else:
            y0, y1 = band(item.width)
            gate_rects.append((item, Rect(cursor, y0, cursor + item.length, y1)))
            cursor += item.length

    # diffusion: each terminal as tall as its neighbours, stepping where their widths differ
    extension = rule("source_drain_extension")
    pieces = []
    for index, (a, b) in enumerate(spans):
        left = gates[index - 1] if index > 0 else None
        right = gates[index] if index < len(gates) else None
        if left is not None and right is not None and abs(left.width - right.width) > EPSILON:
            step = a + extension if left.width > right.width else b - extension
            pieces += [Rect(a, band(left.width)[0], step, band(left.width)[1]),
                       Rect(step, band(right.width)[0], b, band(right.width)[1])]
        else:
            width = (left or right).width
            pieces.append(Rect(a, band(width)[0], b, band(width)[1]))
    for gate, rect in gate_rects:
        pieces.append(rect)
    for piece in pieces:
        d.rect("diffusion", piece)

    # gates with their end caps
    endcap = rule("poly_endcap")
    for gate, rect in gate_rects:
        d.rect("poly", rect.grown(0.0, endcap))

    # contact columns in the band that every neighbouring gate covers
    terminals, pads = [], {}
    enclosure = rule("diffusion_contact_enclosure")
    for index, ((a, b), terminal) in enumerate(zip(spans, items[0::2])):
        x = (a + b) / 2
        if index == 0:
            x = b - rule("contact_to_gate") - rule("contact_size") / 2
        elif index == len(spans) - 1:
            x = a + rule("contact_to_gate") + rule("contact_size") / 2
        if terminal.net is None:
            terminals.append((terminal, x, None))
            continue
        neighbours = [g.width for g in (gates[index - 1] if index > 0 else None,
                                        gates[index] if index < len(gates) else None) if g is not None]
        y0, y1 = band(min(neighbours))
        size = rule("contact_size")
        cuts = contact_array(d, Rect(x - size / 2, y0, x + size / 2, y1), enclosure, along_x=False)
        column = Rect(cuts[0].x0, cuts[0].y0, cuts[-1].x1, cuts[-1].y1)
        pads[index] = column_pad(d, column)
        terminals.append((terminal, x, pads[index]))
    x_end = spans[-1][1]
    widths = [g.width for g in gates]
    low = min(band(w)[0] for w in widths)
    high = max(band(w)[1] for w in widths)
    return Row(terminals, gate_rects, Rect(x0, low, x_end, high), pads)


# net names that trade places in a mirror image about the axis
MIRROR_NETS = {"LEFT": "RIGHT", "BLL": "BLR", "LATCH_LEFT": "LATCH_RIGHT", "DIN_B": "DIN",
               "WRITE_LEFT": "WRITE_RIGHT", "RESET": "SET"}
MIRROR_NETS |= {value: key for key, value in MIRROR_NETS.items()}


def column_pad(d: Drawing, column: Rect) -> Rect:
    """Local metal over a column of contacts, grown along the column to its minimum area, so that
    columns side by side keep their spacing."""
    rule = d.kit.rule
    width = max(rule("local_width"), column.width + 2 * rule("local_contact_enclosure"))
    height = snap_up(max(column.height + 2 * rule("local_contact_enclosure_end"), rule("local_min_area") / width),
                     2 * d.kit.grid)
    x, y = column.center
    return d.rect(d.kit.wiring["local_metal"], centered(x, y, width, height))


def overhang(kit: Kit, width: float | None = None) -> float:
    """How far a contact column's local pad reaches beyond a diffusion of the given width; by
    default for the narrowest device of the sense amplifier."""
    rule = kit.rule
    size = rule("contact_size")
    pad_width = max(rule("local_width"), size + 2 * rule("local_contact_enclosure"))
    if width is None:
        width = min(value for key, value in kit.sense_amp.items() if key.endswith("_width"))
    height = max(size + 2 * rule("local_contact_enclosure_end"), rule("local_min_area") / pad_width)
    return snap_up(max(0.0, rule("local_contact_enclosure_end") - rule("diffusion_contact_enclosure"),
                       (height - width) / 2), kit.grid)


def mirror_net(net: str | None) -> str | None:
    return MIRROR_NETS.get(net, net)


def mirror_item(item):
    if isinstance(item, Gate):
        return Gate(mirror_net(item.net), item.length, item.width)
    return Terminal(mirror_net(item.net), item.extra)


def mirrored(half: list, center) -> list:
    """A row symmetric about its centre: half, then center, then half reversed as its mirror image."""
    return half + [center] + [mirror_item(item) for item in half[::-1]]


def cut_with_pads(d: Drawing, cut_role: str, below: str, above: str, x: float, y: float,
                  below_vertical: bool, above_vertical: bool) -> Rect:
    """One cut with a pad on each side, long along y where vertical; returns the upper pad. Both
    pads land on wires that have their own area, so neither is grown to the minimum area."""
    rule = d.kit.rule
    size = rule(f"{cut_role}_size")
    cut = d.rect(cut_role, centered(x, y, size, size))
    pad(d, below, cut, rule(f"{cut_role}_enclosure_below"), rule(f"{cut_role}_enclosure_below_end"),
        0.0, rule(f"{below}_width"), below_vertical)
    return pad(d, above, cut, rule(f"{cut_role}_enclosure_above"), rule(f"{cut_role}_enclosure_above_end"),
               0.0, rule(f"{above}_width"), above_vertical)


def local_via(d: Drawing, x: float, y: float, vertical: bool = True, below_vertical: bool = True) -> Rect:
    """Cut from the local metal to the bitline metal; returns the upper pad."""
    (cut_role, below, above), = d.kit.cuts()
    return cut_with_pads(d, cut_role, below, above, x, y, below_vertical, vertical)


def route_via(d: Drawing, x: float, y: float, vertical_below: bool = True) -> Rect:
    """Cut from the bitline metal to the strip metal; returns the upper pad, long along the track."""
    (cut_role, above), = d.kit.wiring["route_stack"]
    return cut_with_pads(d, cut_role, d.kit.vertical_metal, above, x, y, vertical_below, False)


def via_pad_width(kit: Kit) -> float:
    """Width of the local metal's pad under a cut to the bitline metal."""
    (cut, _, _), = kit.cuts()
    rule = kit.rule
    return max(rule("local_width"), rule(f"{cut}_size") + 2 * rule(f"{cut}_enclosure_below"))


def via_pad_half(kit: Kit) -> float:
    """Half height of the local metal's pad under a cut to the bitline metal, long along y."""
    (cut, _, _), = kit.cuts()
    rule = kit.rule
    return rule(f"{cut}_size") / 2 + rule(f"{cut}_enclosure_below_end")


def gate_contact(d: Drawing, gate: Rect, y: float) -> Rect:
    """Contact on a gate's poly at height y, with the poly run from the gate to it; returns
    the local-metal pad."""
    kit, rule = d.kit, d.kit.rule
    cut = contact(d, gate.center[0], y)
    poly_pad = pad(d, "poly", cut, rule("poly_contact_enclosure"), rule("poly_contact_enclosure_end"), 0.0,
                   rule("poly_width"))
    d.rect("poly", Rect(gate.x0, min(gate.y0, poly_pad.y0), gate.x1, max(gate.y1, poly_pad.y1)))
    marker = kit.wiring["poly_contact_marker"]
    if marker:
        d.rect(marker, cut.grown(rule("poly_cut_enclosure")))
    return upright_pad(d, cut)


def upright_width(kit: Kit) -> float:
    rule = kit.rule
    return max(rule("local_width"), rule("contact_size") + 2 * rule("local_contact_enclosure"))


def upright_height(kit: Kit) -> float:
    rule = kit.rule
    return snap_up(max(rule("contact_size") + 2 * rule("local_contact_enclosure_end"),
                       rule("local_min_area") / upright_width(kit)), 2 * kit.grid)


def upright_pad(d: Drawing, cut: Rect) -> Rect:
    """Local metal over a contact, grown along y to the minimum area, so that pads side by side
    keep their spacing."""
    x, y = cut.center
    return d.rect(d.kit.wiring["local_metal"], centered(x, y, upright_width(d.kit), upright_height(d.kit)))


def tap_column(d: Drawing, rect: Rect) -> Rect:
    """A substrate tap over rect with a column of contacts along y; returns its local pad."""
    kit, rule = d.kit, d.kit.rule
    for role in kit.wiring["tap_layers"]:
        d.rect(role, rect)
    implant = rect.grown(rule("implant_enclosure"))
    short = rule("implant_min_area") / implant.width - implant.height
    d.rect("p_implant", implant.grown(0.0, snap_up(max(0.0, short) / 2, kit.grid)))
    cuts = contact_array(d, rect, rule("tap_contact_enclosure_end"), along_x=False)
    return local_pad(d, Rect(cuts[0].x0, cuts[0].y0, cuts[-1].x1, cuts[-1].y1))


def n_implant(d: Drawing, rect: Rect) -> None:
    """The kit's n implant over an NMOS diffusion, where the kit draws one."""
    role = d.kit.wiring["n_device_implant"]
    if role:
        d.rect(role, rect.grown(d.kit.rule("implant_enclosure")))


def gate_contact_offset(kit: Kit, p_diffusion: bool = False, width: float | None = None) -> float:
    """Distance from the edge of a diffusion of the given width to the centre of a gate contact
    beyond it, clear of the diffusion and of the local pads of the contact columns in it."""
    rule = kit.rule
    size = rule("contact_size")
    to_diffusion = rule("poly_contact_to_p_diffusion" if p_diffusion else "poly_contact_to_diffusion")
    return snap_up(max(to_diffusion + size / 2,
                       rule("poly_to_diffusion") + rule("poly_contact_enclosure_end") + size / 2,
                       overhang(kit, width) + rule("local_space") + upright_height(kit) / 2), kit.grid)


@dataclass
class Column:
    """A placed device turned upright: terminal rows and gates from the bottom up."""
    terminals: list[tuple[Terminal, float, Rect | None]]
    gates: list[tuple[Gate, Rect]]
    diffusion: Rect


def draw_column(d: Drawing, items: list, x: float, y0: float) -> Column:
    """Draw items (Terminal, Gate, ..., Terminal) upright, centred on x, from y0 upwards, with
    horizontal gates and a row of contacts in each contacted terminal."""
    kit, rule = d.kit, d.kit.rule
    lengths = terminal_lengths(kit, items)
    size, to_gate = rule("contact_size"), rule("contact_to_gate")
    cursor = y0
    terminals, gates = [], []
    widths = [gate.width for gate in items[1::2]]
    if max(widths) - min(widths) > EPSILON:
        raise KitError("an upright device keeps one width")
    width = widths[0]
    for index, item in enumerate(items):
        if index % 2:
            rect = Rect(x - width / 2, cursor, x + width / 2, cursor + item.length)
            gates.append((item, rect))
            d.rect("poly", rect.grown(rule("poly_endcap"), 0.0))
            cursor += item.length
            continue
        length = lengths[index // 2]
        if index == 0:
            y = cursor + length - to_gate - size / 2
        elif index == len(items) - 1:
            y = cursor + to_gate + size / 2
        else:
            y = cursor + length / 2
        pad = None
        if item.net is not None:
            cuts = contact_array(d, Rect(x - width / 2, y - size / 2, x + width / 2, y + size / 2),
                                 rule("diffusion_contact_enclosure"))
            pad = local_pad(d, Rect(cuts[0].x0, cuts[0].y0, cuts[-1].x1, cuts[-1].y1), vertical_end=False)
        terminals.append((item, y, pad))
        cursor += length
    diffusion = d.rect("diffusion", Rect(x - width / 2, y0, x + width / 2, cursor))
    return Column(terminals, gates, diffusion)
