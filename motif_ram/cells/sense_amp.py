"""Charge-transfer sense amplifier: a mirror-symmetric core under the strip's bitline tracks, in a guard ring."""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import partial

import klayout.db as db

from ..devices import EPSILON, Gate, Terminal, draw_column, draw_row, gate_contact, gate_contact_offset, local_via, \
    mirror_item, n_implant, route_via, row_length, terminal_lengths, upright_height, upright_width, \
    via_pad_half, via_pad_width
from .. import devices
from ..draw import Drawing, Rect, centered, contact, contact_array, pin, snap_up
from ..kits import Kit, KitError
from . import guard_ring, latch_pair, storage_cell, transfer_pair

NAME = "sense_amp"
PORTS = ("BLL", "BLR", "PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "DIN", "DIN_B", "VR", "VDD", "VSS",
         "RESET", "SET")
# ports drawn as two mirrored pieces, which the level above joins
JOINED = ("EQ", "WE", "VDD")


def slots(kit: Kit) -> int:
    """Storage pair heights of one amplifier, and so the slices of one sense strip."""
    return int(kit.sense_amp["slots"])


@dataclass
class Core:
    """Where the core's parts landed, in the core's own coordinates (axis at x = 0)."""
    top: float = 0.0
    spines: dict = field(default_factory=dict)
    body: Rect | None = None
    # the band of the latch's cross-coupling, where one node's wire runs over the other's
    crossing: tuple[float, float] = (0.0, 0.0)
    below: dict = field(default_factory=dict)
    side: dict = field(default_factory=dict)
    above: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    nwell: Rect | None = None


class Sheet:
    """The core's drawing with helpers for wires on the kit's layers; every shape drawn
    through both() is drawn again as its mirror image about the axis."""

    def __init__(self, d: Drawing):
        self.d = d
        self.kit = d.kit
        rule = d.kit.rule
        self.local = d.kit.wiring["local_metal"]
        self.metal = d.kit.vertical_metal
        self.local_half = rule("local_width") / 2
        self.metal_half = rule(f"{self.metal}_width") / 2

    def both(self, role: str, rect: Rect) -> None:
        self.d.rect(role, rect)
        self.d.rect(role, Rect(-rect.x1, rect.y0, -rect.x0, rect.y1))

    def local_h(self, x0: float, x1: float, y: float, mirror: bool = False) -> Rect:
        rect = Rect(min(x0, x1) - self.local_half, y - self.local_half, max(x0, x1) + self.local_half,
                    y + self.local_half)
        (self.both if mirror else self.d.rect)(self.local, rect)
        return rect

    def local_v(self, x: float, y0: float, y1: float, mirror: bool = False) -> Rect:
        rect = Rect(x - self.local_half, min(y0, y1), x + self.local_half, max(y0, y1))
        (self.both if mirror else self.d.rect)(self.local, rect)
        return rect

    def metal_v(self, x: float, y0: float, y1: float, mirror: bool = False) -> Rect:
        rect = Rect(x - self.metal_half, min(y0, y1), x + self.metal_half, max(y0, y1))
        (self.both if mirror else self.d.rect)(self.metal, rect)
        return rect

    def via(self, x: float, y: float, mirror: bool = False) -> Rect:
        pad = local_via(self.d, x, y)
        if mirror:
            local_via(self.d, -x, y)
        return pad






def write_items(kit: Kit) -> list:
    """The left node's write path from the outside in: node, enable, data, ground by the latch pair's tap."""
    size, rule = kit.sense_amp, kit.rule
    # the shared diffusion leaves room for both gates' contact pads, one above and one below
    pad = rule("contact_size") + 2 * rule("poly_contact_enclosure")
    extra = snap_up(max(0.0, pad - size["write_length"]), 2 * kit.grid)
    return [Terminal("LATCH_LEFT"), Gate("WE", size["write_length"], size["write_width"]), Terminal(None, extra),
            Gate("DIN_B", size["write_length"], size["write_width"]), Terminal("VSS")]


def pmos_items(kit: Kit) -> list:
    """The left node's PMOS from the outside in: precharge, then latch, ending at the split VDD terminal
    beside the axis. The node terminal is stretched so that its contact lands on the latch node."""
    size = kit.sense_amp
    items = [Terminal("VDD"), Gate("PRE_B", size["precharge_length"], size["precharge_width"]),
             Terminal("LATCH_LEFT"), Gate("LATCH_RIGHT", size["latch_pmos_length"], size["latch_pmos_width"]),
             Terminal("VDD")]
    natural = terminal_lengths(kit, items)[1]
    length = 2 * (latch_pair.geometry(kit)["node_x"] - latch_gate_x(kit) - items[3].length / 2)
    if length < natural - EPSILON:
        raise KitError(f"kit {kit.name}: the PMOS latch gate is too close to the latch node")
    items[2] = Terminal("LATCH_LEFT", snap_up(length - natural, kit.grid))
    return items


def latch_gate_x(kit: Kit) -> float:
    """Distance of the latch devices' gate centres from the axis."""
    lengths = terminal_lengths(kit, latch_pair.geometry(kit)["items"])
    return lengths[2] / 2 + kit.sense_amp["latch_length"] / 2


def poly_contact_at(d: Drawing, x: float, y: float) -> Rect:
    """A poly pad with its contact and upright local pad at (x, y); returns the local pad."""
    rule = d.kit.rule
    cut = contact(d, x, y)
    d.rect("poly", cut.grown(rule("poly_contact_enclosure"), rule("poly_contact_enclosure_end")))
    if d.kit.wiring["poly_contact_marker"]:
        d.rect(d.kit.wiring["poly_contact_marker"], cut.grown(rule("poly_cut_enclosure")))
    return d.rect(d.kit.wiring["local_metal"], centered(x, y, upright_width(d.kit), upright_height(d.kit)))


def core(kit: Kit) -> tuple[Drawing, Core]:
    """The amplifier's devices and wiring, mirror-symmetric about x = 0, from y = 0 up."""
    rule, grid = kit.rule, kit.grid
    size_of = kit.sense_amp
    d = Drawing(kit, f"{NAME}_core")
    s = Sheet(d)
    c = Core()
    local, metal = s.local, s.metal
    size = rule("contact_size")
    lh, ls = s.local_half, rule("local_space")

    def off_n(width: float) -> float:
        return gate_contact_offset(kit, width=width)

    def off_p(width: float) -> float:
        return gate_contact_offset(kit, True, width)

    up_h, up_w = upright_height(kit), upright_width(kit)
    overhang = partial(devices.overhang, kit)
    row_pad_half = size / 2 + rule("local_contact_enclosure")
    space = rule("diffusion_space")

    def snap(value: float) -> float:
        return snap_up(value, grid)

    tp, lp = transfer_pair.geometry(kit), latch_pair.geometry(kit)
    x1, x2 = lp["node_x"], latch_gate_x(kit)
    # VSS to the ring below and above, as (x, y) on the local or the bitline metal
    below = {"local": [], "metal": []}
    above = {"local": [], "metal": []}

    # place: small tail, upright on the axis, its gate contacted on both sides
    small = draw_column(d, [Terminal("VSS"), Gate("SENSE_SMALL", size_of["small_tail_length"],
                                                  size_of["small_tail_width"]), Terminal("TAIL")], 0.0, 0.0)
    below["local"].append((0.0, small.terminals[0][1]))
    y_small_tail = small.terminals[1][1]
    gate = small.gates[0][1]
    row_pad_x = small.terminals[1][2].x1
    x_small = snap(max(gate.x1 + rule("poly_contact_to_diffusion") + size / 2, row_pad_x + ls + up_w / 2))
    y_small = gate.center[1]
    for side in (-1, 1):
        poly_contact_at(d, side * x_small, y_small)
    d.rect("poly", Rect(-x_small, gate.y0, x_small, gate.y1))
    c.pins.append((local, "SENSE_SMALL", s.local_h(-x_small, x_small, y_small)))

    # place: transfer pair with the large tail between its halves, top edge at y1
    y_gate = snap(y_small_tail + max(row_pad_half, via_pad_half(kit)) + ls + lh)
    y1 = snap(y_gate + tp["width"] + off_n(tp["width"]))
    if y1 - tp["width"] < small.diffusion.y1 + space:
        raise KitError(f"kit {kit.name}: the small tail reaches the transfer row")
    d.place(transfer_pair.draw(kit), 0.0, y1)
    tails = transfer_pair.tail_items(kit)
    tail_row = draw_row(d, tails, -row_length(kit, tails) / 2, y1, align="top")
    # one n implant over the small tail, the large tail and the transfer pair
    n_implant(d, Rect(-tp["outer"], small.diffusion.y0, tp["outer"], y1))
    y_tail_middle = y1 - size_of["large_tail_width"] / 4
    for x in tail_row.terminal_x("VSS"):
        below["metal"].append((x, y_tail_middle))

    # large tail's gates joined by poly above the row and contacted on the axis
    y_large = snap(y1 + off_n(size_of["large_tail_width"] / 2))
    gates = tail_row.gate_rects("SENSE_LARGE")
    half_pad = size / 2 + rule("poly_contact_enclosure_end")
    for gate in gates:
        d.rect("poly", Rect(gate.x0, gate.y1, gate.x1, y_large))
    d.rect("poly", Rect(gates[0].x0, y_large - half_pad, gates[-1].x1, y_large + half_pad))
    c.pins.append((local, "SENSE_LARGE", poly_contact_at(d, 0.0, y_large)))

    # place: latch pair at y2, with the write paths beyond its taps
    y_node = snap(y1 + overhang(tp["width"]) + ls + lh)
    y_data = snap(y_node + lh + ls + up_h / 2)
    y2 = snap(max(y_data + off_n(size_of["write_width"]), y_large + up_h / 2 + ls + overhang(lp["width"])))
    d.place(latch_pair.draw(kit), 0.0, y2)
    writes = write_items(kit)
    inner = lp["tap_x"] + lp["tap"] / 2 + rule("tap_to_diffusion")
    length = row_length(kit, writes)
    width_w = size_of["write_width"]
    y_enable = snap(y2 + width_w + off_n(width_w))
    write_grounds = []
    for side in (-1, 1):
        items = writes if side < 0 else [mirror_item(item) for item in writes[::-1]]
        row = draw_row(d, items, -inner - length if side < 0 else inner, y2)
        n_implant(d, row.diffusion)
        node, data = ("LATCH_LEFT", "DIN_B") if side < 0 else ("LATCH_RIGHT", "DIN")
        c.pins.append((local, "WE", gate_contact(d, row.gate_rects("WE")[0], y_enable)))
        c.pins.append((local, data, gate_contact(d, row.gate_rects(data)[0], y_data)))
        # ground to the latch pair's tap, and the node under the row back to the latch node
        s.local_h(row.terminal_x("VSS")[0], side * lp["tap_x"], y2 + width_w / 2)
        write_grounds.append(row.terminal_x("VSS")[0])
        x_node = row.terminal_x(node)[0]
        s.local_v(x_node, y_node, y2 + width_w / 2)
        s.local_h(x_node, side * x1, y_node)

    # wire the latch nodes from the transfer pair to the latch pair
    s.local_v(-x1, y1 - size, y2 + size, mirror=True)

    # place: PMOS row at y3, its latch gates in line with the latch pair's
    y_low, y_high = lp["gate_y"]
    pmos = pmos_items(kit)
    width_pre, width_p = pmos[1].width, pmos[3].width
    length_p = pmos[3].length
    y3 = snap(max(y2 + y_high + up_h / 2 + ls + overhang(width_p), y2 + y_high + off_p(width_p),
                  y2 + lp["width"] + rule("nwell_to_n_diffusion") + rule("nwell_enclosure")))
    lengths = terminal_lengths(kit, pmos)
    x_pmos = -x2 + length_p / 2 + lengths[2] - row_length(kit, pmos)
    rows = [draw_row(d, pmos, x_pmos, y3),
            draw_row(d, [mirror_item(item) for item in pmos[::-1]], -x_pmos - row_length(kit, pmos), y3)]
    implant = rule("p_device_implant_enclosure")
    p_region = Rect(x_pmos, y3, -x_pmos, y3 + width_pre)
    for side in (-1, 1):
        # latch gates run up from the latch pair
        d.rect("poly", Rect(side * x2 - length_p / 2, y2 + y_low, side * x2 + length_p / 2, y3))
    s.local_v(-x1, y2 + y_low, y3 + size, mirror=True)
    c.crossing = (y2 + y_low - up_h / 2, y2 + y_high + up_h / 2)

    # place: precharge of the tail, upright on the axis over the PMOS row; its gate is the PRE_B bar
    terminal = terminal_lengths(kit, pmos)[0]
    y_ptail = snap(max(y3 + width_p + space,
                       y3 + width_pre + rule("poly_to_diffusion") - terminal,
                       y3 + width_p + rule("poly_endcap") + rule("poly_space") - terminal,
                       y3 + width_p + overhang(width_p) + ls + row_pad_half - rule("diffusion_contact_enclosure_end")
                       - row_pad_half))
    ptail = draw_column(d, [Terminal("TAIL"), Gate("PRE_B", size_of["precharge_length"], width_pre),
                            Terminal("VDD")], 0.0, y_ptail)
    bar = ptail.gates[0][1]
    y_bar = bar.center[1]

    # the two transfer-gate and PRE_B lines run outside the transfer pair, at mirror places
    metal_space = rule(f"{metal}_space")
    (cut, _, _), = kit.cuts()
    via_pad = max(2 * s.metal_half, rule(f"{cut}_size") + 2 * rule(f"{cut}_enclosure_above"))
    x_bitline = tp["outer"] - rule("diffusion_contact_enclosure_end") - size / 2
    precharge = rows[0].gate_rects("PRE_B")[0]
    x_outer_vdd = rows[0].terminal_x("VDD")[0]
    (route_cut, _), = kit.wiring["route_stack"]
    route_pad = max(2 * s.metal_half, rule(f"{route_cut}_size") + 2 * rule(f"{route_cut}_enclosure_below"))
    x_line = snap(max(x_bitline + (max(via_pad, route_pad) + via_pad) / 2 + metal_space,
                      -x_outer_vdd + lh + ls + up_w / 2,
                      tp["outer"] + rule("diffusion_space") / 2))
    c.spines["bitline"] = x_bitline
    c.spines["line"] = x_line

    # PRE_B bar: the tail precharge's gate, joined to both precharge gates and contacted at both ends
    d.rect("poly", Rect(-x_line, bar.y0, x_line, bar.y1))
    for side in (-1, 1):
        d.rect("poly", Rect(-precharge.x1 if side > 0 else precharge.x0, y3, -precharge.x0 if side > 0
                            else precharge.x1, bar.y1))
        poly_contact_at(d, side * x_line, y_bar)

    # place: n-well tap over the tail precharge, on VDD
    tap_clear = max(rule("tap_to_diffusion"), rule("p_device_implant_enclosure") + rule("p_implant_to_n_diffusion"))
    tap_height = size + 2 * rule("tap_contact_enclosure_end")
    y_tap = snap(ptail.diffusion.y1 + tap_clear)
    size_logic = size_of["logic_length"]
    to_output = size_logic / 2 + rule("contact_to_gate") + size / 2
    x_tap = snap(max(-x_pmos, x_line + 2 * to_output + size / 2 + rule("diffusion_contact_enclosure")))
    tap_rect = Rect(-x_tap, y_tap, x_tap, y_tap + tap_height)
    for role in kit.wiring["tap_layers"]:
        d.rect(role, tap_rect)
    if kit.wiring["n_device_implant"]:
        d.rect(kit.wiring["n_device_implant"], tap_rect.grown(rule("implant_enclosure")))
    contact_array(d, tap_rect, rule("diffusion_contact_enclosure"))
    c.pins.append((local, "VDD", d.rect(local, tap_rect)))
    y_vdd = tap_rect.center[1]
    s.local_v(0.0, ptail.terminals[1][1], y_vdd)
    s.local_v(x_outer_vdd, y3 + width_pre / 2, y_vdd, mirror=True)
    x_inner_vdd = rows[0].terminal_x("VDD")[1]
    # the split VDD terminals rise on the bitline metal, moved out on the local metal where the
    # tail line on the axis needs the room
    x_vdd_line = -snap(max(-x_inner_vdd, s.metal_half + rule(f"{metal}_space") + via_upper_width(kit) / 2))
    y_vdd_low = y3 + width_p / 2
    s.local_h(x_inner_vdd, x_vdd_line, y_vdd_low, mirror=True)
    s.via(x_vdd_line, y_vdd_low, mirror=True)
    s.via(x_vdd_line, y_vdd, mirror=True)
    s.metal_v(x_vdd_line, y_vdd_low, y_vdd, mirror=True)

    # place: inverters, PMOS over the tap and NMOS above the well. The buffers' inputs sit on the
    # latch nodes' lines; the outer pair drives the transfer gate and PRE_B on the mirror lines
    step_in = snap(max(0.0, up_w / 2 + ls + via_pad_width(kit) / 2 - to_output))
    width_pl, width_nl = size_of["logic_pmos_width"], size_of["logic_nmos_width"]
    y4 = snap(y_tap + tap_height + tap_clear)
    y_in = snap(y4 + width_pl + off_p(width_pl))
    y5 = snap(max(y_in + off_n(width_nl), y4 + width_pl + rule("nwell_enclosure") + rule("nwell_to_n_diffusion")))
    columns = (("RESET", "LATCH_LEFT", -x1 - step_in, "VDD", "VSS", True),
               ("TRANSFER_GATE", "EQ", -x_line - to_output, "VR", "VSS", False))
    extents, upper_n, outer_grounds = [], [], []
    # the right half's inverters carry the mirror nets, and the outer right one is the PRE inverter
    right_nets = {"RESET": "SET", "LATCH_LEFT": "LATCH_RIGHT", "TRANSFER_GATE": "PRE_B", "EQ": "PRE", "VR": "VDD"}
    half_pad = half_pad_of(kit)
    for output, gate_net, x_gate, source_p, source_n, buffer in columns:
        for side in (-1, 1):
            out, gate_name, src_p = output, gate_net, source_p
            if side > 0:
                out, gate_name = right_nets[output], right_nets[gate_net]
                src_p = right_nets.get(source_p, source_p)
            x = side * -x_gate if side > 0 else x_gate
            # output outwards for the buffers, inwards for the outer pair
            p_items = [Terminal(out), Gate(gate_name, size_logic, width_pl), Terminal(src_p)]
            n_items = [Terminal(out), Gate(gate_name, size_logic, width_nl), Terminal(source_n)]
            if (side < 0) != buffer:
                p_items, n_items = p_items[::-1], n_items[::-1]
            x0 = x - row_length(kit, p_items) / 2
            p_row = draw_row(d, p_items, x0, y4)
            n_row = draw_row(d, n_items, x0, y5)
            upper_n.append(n_row.diffusion)
            extents.append(p_row.diffusion)

            # shared gate, its input contact stepped towards the source
            d.rect("poly", Rect(x - size_logic / 2, y4 + width_pl, x + size_logic / 2, y5))
            x_output = p_row.terminal_x(out)[0]
            x_input = x + (step_in if x_output < x else -step_in)
            d.rect("poly", Rect(min(x, x_input), y_in - half_pad, max(x, x_input), y_in + half_pad))
            pad = poly_contact_at(d, x_input, y_in)
            output_line = s.local_v(x_output, y4 + width_pl / 2, y5 + width_nl / 2)

            # sources: PMOS down to the well tap, NMOS to the ring above or to the ground line
            if src_p == "VDD":
                s.local_v(p_row.terminal_x(src_p)[0], y_vdd, y4 + width_pl / 2)
            else:
                c.pins.append((local, src_p, p_row.pads[[t.net for t, _, _ in p_row.terminals].index(src_p)]))
            ground = (n_row.terminal_x(source_n)[0], y5 + width_nl / 2)
            (above["metal"] if buffer else outer_grounds).append(ground)

            if buffer:
                # latch node line from the PMOS row to the buffer's input
                c.pins.append((local, out, output_line))
                x_node = side * x1
                s.via(x_node, y3 + width_p / 2)
                s.via(x_node, y_in)
                s.metal_v(x_node, y3 + width_p / 2, y_in)
            else:
                c.pins.append((local, gate_name, pad))
                s.via(x_output, y_in)

    # well and implant over every PMOS
    x_low = min(e.x0 for e in extents + [p_region, tap_rect])
    x_high = max(e.x1 for e in extents + [p_region, tap_rect])
    c.nwell = Rect(x_low, y3, x_high, y4 + width_pl).grown(rule("nwell_enclosure"))
    d.rect("nwell", c.nwell)
    d.rect("p_implant", Rect(x_low, y3, x_high, ptail.diffusion.y1).grown(implant))
    d.rect("p_implant", Rect(x_low, y4, x_high, y4 + width_pl).grown(implant))

    # run the controls: transfer gate from the outer inverter down to the transfer pair's gate bar,
    # PRE_B from the other one down to the bar's contact
    gate_y = y1 + tp["gate_y"]
    x_gate_bar = transfer_pair_gate_x(kit)
    # the bar runs out to the line on both sides, so that it stays symmetric
    s.local_h(-x_gate_bar, -x_line, gate_y, mirror=True)
    s.via(-x_line, gate_y)
    s.metal_v(-x_line, gate_y, y_in)
    s.via(x_line, y_bar)
    s.metal_v(x_line, y_bar, y_in)

    # place: equalize across the bitlines at the top, on the axis
    equalize = [Terminal("BLL"), Gate("EQ", size_of["equalize_length"], size_of["equalize_width"]), Terminal("BLR")]
    width_e = size_of["equalize_width"]
    y_equalize = snap(max(y5 + width_nl + space, y5 + width_nl + overhang(width_nl) + ls + lh - width_e / 2))
    eq_row = draw_row(d, equalize, -row_length(kit, equalize) / 2, y_equalize)
    upper_n.append(eq_row.diffusion)
    n_implant(d, Rect(min(r.x0 for r in upper_n), min(r.y0 for r in upper_n), max(r.x1 for r in upper_n),
                      max(r.y1 for r in upper_n)))
    y_eq = snap(y_equalize + width_e + off_n(width_e))
    c.pins.append((local, "EQ", gate_contact(d, eq_row.gate_rects("EQ")[0], y_eq)))
    y_mid = y_equalize + width_e / 2
    x_eq = eq_row.terminal_x("BLR")[0]
    s.local_h(x_eq, x_bitline, y_mid, mirror=True)
    s.via(x_bitline, y_mid, mirror=True)
    s.via(x_bitline, y1 - tp["width"] / 2, mirror=True)
    c.spines["cuts"] = (y1 - tp["width"] / 2, y_mid)
    c.top = y_eq + up_h / 2

    # bitline spines over the whole height, from which the strip tracks are reached
    c.spines["bitline_span"] = (0.0, c.top)
    s.metal_v(x_bitline, 0.0, c.top, mirror=True)

    # tail line on the axis: small tail, large tail, latch pair, tail precharge
    y_ptail_tail = ptail.terminals[0][1]
    for y in (y_small_tail, y_tail_middle, y2 + lp["width"] / 2, y_ptail_tail):
        s.via(0.0, y)
    s.metal_v(0.0, y_small_tail, y_ptail_tail)

    # ground: drops to the ring below and rises to the ring above, ends recorded for the ring step
    c.below, c.above = below, above
    for x in write_grounds:
        s.via(x, y2 + width_w / 2)
    c.spines["ground"] = write_grounds[1]
    # the outer inverters' grounds reach the ground lines on the local metal
    for x, y in outer_grounds:
        x_line_ground = write_grounds[1] if x > 0 else write_grounds[0]
        s.local_h(x, x_line_ground, y)
        s.via(x_line_ground, y)
    c.side = {"local": [(side * tp["tap_x"], y1 - tp["width"] / 2) for side in (-1, 1)]}
    c.body = drawn_extent(d)
    c.top = c.body.y1
    return d, c


def drawn_extent(d: Drawing) -> Rect:
    """Extent of a drawing's diffusion, poly and metal, its implants and well left out."""
    kit = d.kit
    roles = ["diffusion", "tap", "poly", kit.wiring["local_metal"], kit.vertical_metal]
    box = db.DBox()
    for role in roles:
        layer, datatype = kit.layer(role)
        index = d.layout.find_layer(layer, datatype)
        if index is not None:
            box += d.cell.dbbox_per_layer(index)
    return Rect(box.left, box.bottom, box.right, box.top)


def via_upper_width(kit: Kit) -> float:
    """Width of the bitline metal's pad over a cut from the local metal."""
    rule = kit.rule
    (cut, _, above), = kit.cuts()
    return max(rule(f"{above}_width"), rule(f"{cut}_size") + 2 * rule(f"{cut}_enclosure_above"))


def transfer_pair_gate_x(kit: Kit) -> float:
    """Distance of the transfer devices' gate centres from the axis."""
    g = transfer_pair.geometry(kit)
    lengths = terminal_lengths(kit, g["items"])
    return g["outer"] - lengths[0] - kit.sense_amp["transfer_length"] / 2


def half_pad_of(kit: Kit) -> float:
    rule = kit.rule
    return rule("contact_size") / 2 + rule("poly_contact_enclosure_end")


def track_lines(kit: Kit) -> list[tuple[str, int, float]]:
    """The strip's lines from the bottom up as (kind, row, y): in each pair height a shield, the
    row's left bitline and its right bitline, and one more shield at the top, evenly spaced."""
    k = slots(kit)
    height = k * storage_cell.geometry(kit)["top"]
    count = 3 * k + 1
    pitch = height / count
    metal = kit.horizontal_metal
    rule = kit.rule
    if pitch < rule(f"{metal}_width") + rule(f"{metal}_space") - EPSILON:
        raise KitError(f"kit {kit.name}: {count} strip lines do not fit {height:g} um")
    lines = []
    for index in range(count):
        kind = ("SHIELD", "LEFT", "RIGHT")[index % 3]
        lines.append((kind, index // 3, snap_up((index + 0.5) * pitch - kit.grid / 2, kit.grid)))
    return lines


def track_name(kind: str, row: int, slot: int) -> str:
    if kind == "SHIELD":
        return "VSS"
    if row == slot:
        return "BLL" if kind == "LEFT" else "BLR"
    return f"{'BLL' if kind == 'LEFT' else 'BLR'}_{row}"


def track_pieces(moves: list[tuple[float, float, float]], width: float) -> list[tuple[float, float, float]]:
    """A track from 0 to width as (x0, x1, shift) pieces: shifted over each move, straight between."""
    pieces, cursor = [], 0.0
    for x0, x1, shift in sorted(moves):
        x0, x1 = max(cursor, x0), min(width, x1)
        if x0 > cursor:
            pieces.append((cursor, x0, 0.0))
        if x1 > x0:
            pieces.append((x0, x1, shift))
        cursor = max(cursor, x1)
    if cursor < width:
        pieces.append((cursor, width, 0.0))
    return pieces


def track_step(kit: Kit) -> float:
    """How far a track steps aside beside a neighbour's cut pad, where the pad is wider than the line."""
    rule = kit.rule
    metal = kit.horizontal_metal
    (cut, _), = kit.wiring["route_stack"]
    lines = track_lines(kit)
    pitch = min(b[2] - a[2] for a, b in zip(lines, lines[1:]))
    pad_half = rule(f"{cut}_size") / 2 + rule(f"{cut}_enclosure_above")
    return snap_up(max(0.0, pad_half + rule(f"{metal}_space") + rule(f"{metal}_width") / 2 - pitch), kit.grid)


def edges(kit: Kit) -> dict:
    """Room between the cell's edges and its ring, and between the ring and the core."""
    rule = kit.rule
    (cut, _), = kit.wiring["route_stack"]
    pad_long = rule(f"{cut}_size") + 2 * rule(f"{cut}_enclosure_below_end")
    # risers sit between the edge and the core, over the ring
    riser_x = snap_up(rule(f"{kit.vertical_metal}_space") / 2 + pad_long / 2, kit.grid)
    outer = guard_ring.outer_margin(kit, False)
    if kit.thick_capacitor:
        outer = max(outer, rule("thick_oxide_diffusion_enclosure"))
    # from the ring's inner edge to the core's drawn shapes
    clear = snap_up(max(rule("tap_to_diffusion"), rule("implant_enclosure") + rule("p_implant_to_n_diffusion"),
                        rule("local_space"), rule("poly_to_diffusion")), kit.grid)
    return {"riser_x": riser_x, "ring_x": snap_up(outer, kit.grid),
            "ring_y": snap_up(guard_ring.outer_margin(kit, False), kit.grid), "clear": clear}


def draw(kit: Kit, slot: int = 0, risers: tuple[bool, bool] = (True, True), name: str = NAME) -> Drawing:
    """The amplifier of one slot of its strip: core, ring, strip tracks with the slot's taps, and
    risers from the storage pairs' bitlines at the edges that face an array."""
    rule, grid = kit.rule, kit.grid
    k = slots(kit)
    if not 0 <= slot < k:
        raise KitError(f"kit {kit.name}: slot {slot} is outside the strip's {k} slots")
    pair = storage_cell.geometry(kit)
    height = k * pair["top"]
    e = edges(kit)
    ring = guard_ring.width(kit)
    core_d, c = core(kit)
    body, well = c.body, c.nwell
    well_clear = rule("nwell_to_p_tap")
    half = max(body.x1 + e["clear"], well.x1 + well_clear)
    width = snap_up(2 * (e["ring_x"] + ring + half), 2 * grid)
    room = height - 2 * (e["ring_y"] + ring)
    needed = max(body.y1 + e["clear"], well.y1 + well_clear) - min(body.y0 - e["clear"], well.y0 - well_clear)
    if needed > room + EPSILON:
        raise KitError(f"kit {kit.name}: the core needs {needed:.3f} um, {room:.3f} um fit in {k} pair heights")
    d = Drawing(kit, name)
    local, metal, horizontal = kit.wiring["local_metal"], kit.vertical_metal, kit.horizontal_metal
    axis = width / 2
    low = min(body.y0 - e["clear"], well.y0 - well_clear)
    y_core = snap_up((height - needed) / 2 - low, grid)

    # place the core
    d.place(core_d, axis, y_core)

    # ring, with its implant run onto the cell's edges so that neighbours' implants merge
    inner = Rect(e["ring_x"] + ring, e["ring_y"] + ring, width - e["ring_x"] - ring, height - e["ring_y"] - ring)
    d.place(guard_ring.draw(kit, inner, name=f"{NAME}_ring"), 0.0, 0.0)
    enclosure = rule("implant_enclosure")
    for rect in (Rect(0.0, 0.0, width, inner.y0 + enclosure), Rect(0.0, inner.y1 - enclosure, width, height),
                 Rect(0.0, 0.0, inner.x0 + enclosure, height), Rect(inner.x1 - enclosure, 0.0, width, height)):
        d.rect("p_implant", rect)

    # ground from the core to the ring
    s = Sheet(d)
    for x, y in c.below["local"]:
        s.local_v(axis + x, y_core + y, inner.y0 - ring / 2)
    for x, y in c.below["metal"]:
        s.via(axis + x, y_core + y)
        s.via(axis + x, inner.y0 - ring / 2)
        s.metal_v(axis + x, y_core + y, inner.y0 - ring / 2)
    for x, y in c.above["metal"]:
        s.via(axis + x, y_core + y)
        s.via(axis + x, inner.y1 + ring / 2)
        s.metal_v(axis + x, y_core + y, inner.y1 + ring / 2)
    for x, y in c.side["local"]:
        edge = inner.x0 - ring / 2 if x < 0 else inner.x1 + ring / 2
        s.local_h(axis + x, edge, y_core + y)

    # add the strip tracks: shields, and the slot's bitlines reached from the spines
    (cut_role, _), = kit.wiring["route_stack"]
    pad_half = rule(f"{cut_role}_size") / 2 + rule(f"{cut_role}_enclosure_above")
    lines = track_lines(kit)
    line_width = rule(f"{horizontal}_width")
    taps = []    # (line index, x) of each cut onto a track
    x_spine = c.spines["bitline"]
    own = {kind: next(i for i, (k_, r, _) in enumerate(lines) if k_ == kind and r == slot) for kind in ("LEFT", "RIGHT")}
    for kind, side in (("LEFT", -1), ("RIGHT", 1)):
        index = own[kind]
        x = axis + side * x_spine
        y_line = lines[index][2]
        low, high = y_core + c.spines["bitline_span"][0], y_core + c.spines["bitline_span"][1]
        s.metal_v(x, min(low, y_line), max(high, y_line))
        taps.append((index, x, route_via(d, x, y_line)))
        # a cut pad of the spine's own that comes closer than a spacing is joined to the tap's
        (cut, _, _), = kit.cuts()
        spine_half = rule(f"{cut}_size") / 2 + rule(f"{cut}_enclosure_above_end")
        tap_half = rule(f"{cut_role}_size") / 2 + rule(f"{cut_role}_enclosure_below_end")
        for y_cut in c.spines["cuts"]:
            y_cut += y_core
            gap = abs(y_cut - y_line) - spine_half - tap_half
            if 0.0 < gap < rule(f"{metal}_space") - EPSILON:
                d.rect(metal, Rect(x - via_upper_width(kit) / 2, min(y_cut, y_line), x + via_upper_width(kit) / 2,
                                   max(y_cut, y_line)))

    # risers from the storage pairs' bitlines at the edges that face an array
    bitline = [rect for role, port, rect in storage_cell.draw(kit).pins if port == "BL"][0]
    riser_half = max(rule(f"{metal}_width"), rule(f"{cut_role}_size") + 2 * rule(f"{cut_role}_enclosure_below")) / 2
    for (kind, side), wanted in zip((("LEFT", -1), ("RIGHT", 1)), risers):
        if not wanted:
            continue
        x = e["riser_x"] if side < 0 else width - e["riser_x"]
        for row in range(k):
            index = next(i for i, (k_, r, _) in enumerate(lines) if k_ == kind and r == row)
            y_line = lines[index][2]
            y0, y1 = row * pair["top"] + bitline.y0, row * pair["top"] + bitline.y1
            pad = route_via(d, x, y_line)
            taps.append((index, x, pad))
            edge = 0.0 if side < 0 else width
            d.rect(metal, Rect(min(edge, x), y0, max(edge, x), y1))
            low, high = min(y0, y_line), max(y1, y_line)
            short = rule(f"{metal}_min_area") / (2 * riser_half) - (high - low)
            if short > 0:
                # a riser standing alone keeps its minimum area
                grow = snap_up(short / 2, grid)
                low, high = low - grow, high + grow
            d.rect(metal, Rect(x - riser_half, low, x + riser_half, high))

    # ground lines through the core from ring to ring, with every shield tied to them
    for side in (-1, 1):
        x = axis + side * c.spines["ground"]
        s.metal_v(x, inner.y0 - ring / 2, inner.y1 + ring / 2)
        for y in (inner.y0 - ring / 2, inner.y1 + ring / 2):
            s.via(x, y)
        for index, (kind, row, y_line) in enumerate(lines):
            if kind == "SHIELD":
                # the edge shields' cuts move inwards, so that their pads keep half a spacing from the edge
                edge = index in (0, len(lines) - 1)
                margin = max(rule(f"{horizontal}_space") / 2 + pad_half,
                             rule(f"{metal}_space") / 2 + rule(f"{cut_role}_size") / 2
                             + rule(f"{cut_role}_enclosure_below"))
                y_cut = min(max(y_line, margin), height - margin) if edge else y_line
                taps.append((index, x, route_via(d, x, snap_up(y_cut, grid), vertical_below=not edge)))

    # the tracks, each stepped aside where a neighbour's cut pad needs the room
    pad_long = rule(f"{cut_role}_size") / 2 + rule(f"{cut_role}_enclosure_above_end")
    space = rule(f"{horizontal}_space")
    for index, (kind, row, y_line) in enumerate(lines):
        moves = []
        for other, x, pad in taps:
            if other == index - 1:
                shift = pad.y1 + space - (y_line - line_width / 2)
            elif other == index + 1:
                shift = -(y_line + line_width / 2 - (pad.y0 - space))
            else:
                continue
            if abs(shift) > EPSILON and (shift > 0) == (other < index):
                shift = snap_up(abs(shift), grid) * (1 if shift > 0 else -1)
                moves.append((x - pad_long - space, x + pad_long + space, shift))
        for x0, x1, shift in track_pieces(moves, width):
            d.rect(horizontal, Rect(x0, y_line + shift - line_width / 2, x1, y_line + shift + line_width / 2))
        for x0, x1, shift in moves:
            # a block beside each step, outside the stepped part, so that the line keeps its width
            low, high = y_line - line_width / 2 + min(0.0, shift), y_line + line_width / 2 + max(0.0, shift)
            if x0 > 0.0:
                d.rect(horizontal, Rect(max(0.0, x0 - line_width), low, x0, high))
            if x1 < width:
                d.rect(horizontal, Rect(x1, low, min(width, x1 + line_width), high))
        if kind != "SHIELD":
            pin(d, horizontal, track_name(kind, row, slot),
                Rect(0.0, y_line - line_width / 2, width, y_line + line_width / 2))

    # pins
    for role, port, rect in c.pins:
        pin(d, role, port, Rect(rect.x0 + axis, rect.y0 + y_core, rect.x1 + axis, rect.y1 + y_core))
    pin(d, local, "VSS", Rect(inner.x0, inner.y0 - ring, inner.x1, inner.y0))
    d.boundary(Rect(0.0, 0.0, width, height))
    return d
