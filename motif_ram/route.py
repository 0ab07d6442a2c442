"""Parts with pins on the vertical metal, and the channel router that joins them."""

from __future__ import annotations

from dataclasses import dataclass, field

from .draw import Drawing, Rect, centered, contact, pin, snap_up
from .kits import Kit, KitError

EPSILON = 1e-6


@dataclass(frozen=True)
class Pin:
    """End of a part's stub on the vertical metal, on its frame's lower or upper edge."""
    net: str
    x: float
    y: float
    down: bool


@dataclass
class Part:
    drawing: Drawing
    frame: Rect
    pins: list[Pin]


class Metrics:
    """Pitches and pads of the routing layers: local metal, vertical metal (the bitline metal)
    and horizontal metal above it, one cut between each."""

    def __init__(self, kit: Kit):
        self.kit = kit
        rule = kit.rule
        if len(kit.wiring["up_stack"]) != 1 or len(kit.wiring["route_stack"]) != 1:
            raise KitError(f"kit {kit.name}: the router expects one cut from the local metal to the "
                           "bitline metal and one from there to the horizontal metal")
        self.local = kit.wiring["local_metal"]
        self.vertical = kit.vertical_metal
        self.horizontal = kit.horizontal_metal
        self.local_cut = kit.wiring["up_stack"][0][0]
        self.route_cut = kit.wiring["route_stack"][0][0]
        self.vertical_width = rule(f"{self.vertical}_width")
        self.vertical_space = rule(f"{self.vertical}_space")
        self.horizontal_width = rule(f"{self.horizontal}_width")
        self.horizontal_space = rule(f"{self.horizontal}_space")
        # pads of both cuts on the vertical metal, end enclosure along y
        local_size, route_size = rule(f"{self.local_cut}_size"), rule(f"{self.route_cut}_size")
        self.vertical_pad = max(self.vertical_width, local_size + 2 * rule(f"{self.local_cut}_enclosure_above"),
                                route_size + 2 * rule(f"{self.route_cut}_enclosure_below"))
        self.vertical_pad_half_height = max(local_size / 2 + rule(f"{self.local_cut}_enclosure_above_end"),
                                            route_size / 2 + rule(f"{self.route_cut}_enclosure_below_end"))
        # pad of the route cut on the horizontal metal, end enclosure along x
        self.horizontal_pad = max(self.horizontal_width, route_size + 2 * rule(f"{self.route_cut}_enclosure_above"))
        self.horizontal_pad_half_length = route_size / 2 + rule(f"{self.route_cut}_enclosure_above_end")
        grid = kit.grid
        self.vertical_pitch = snap_up(self.vertical_pad + self.vertical_space, grid)
        # pads on the vertical metal at neighbouring tracks keep their spacing too
        self.horizontal_pitch = snap_up(max(self.horizontal_pad + self.horizontal_space,
                                            2 * self.vertical_pad_half_height + self.vertical_space), grid)
        self.channel_margin = snap_up(max(self.horizontal_pitch / 2,
                                          self.vertical_pad_half_height + self.vertical_space / 2), grid)

    def space(self, role: str) -> float:
        rule = self.kit.rule
        names = {"diffusion": "diffusion_space", "tap": "diffusion_space", "poly": "poly_space",
                 "contact": "contact_space", self.local: "local_space"}
        return rule(names.get(role, f"{role}_space"))


# cuts and pads

def cut(d: Drawing, cut_role: str, below: str, above: str, x: float, y: float,
        below_vertical: bool = True, above_vertical: bool = True) -> tuple[Rect, Rect]:
    """One cut with its pads, each with its end enclosure along y when vertical and along x
    otherwise, grown to the metal's width; returns (pad below, pad above)."""
    rule = d.kit.rule
    size = rule(f"{cut_role}_size")
    hole = d.rect(cut_role, centered(x, y, size, size))
    pads = []
    for role, key, vertical in ((below, "below", below_vertical), (above, "above", above_vertical)):
        side, end = rule(f"{cut_role}_enclosure_{key}"), rule(f"{cut_role}_enclosure_{key}_end")
        width = rule(f"{role}_width")
        across, along = max(width, size + 2 * side), size + 2 * end
        rect = centered(x, y, across, along) if vertical else centered(x, y, along, across)
        pads.append(d.rect(role, rect))
    return pads[0], pads[1]


def local_to_vertical(d: Drawing, x: float, y: float, local_vertical: bool = True) -> tuple[Rect, Rect]:
    m = Metrics(d.kit)
    return cut(d, m.local_cut, m.local, m.vertical, x, y, local_vertical, True)


def vertical_to_horizontal(d: Drawing, x: float, y: float) -> tuple[Rect, Rect]:
    m = Metrics(d.kit)
    return cut(d, m.route_cut, m.vertical, m.horizontal, x, y, True, False)


def vertical_wire(d: Drawing, x: float, y0: float, y1: float) -> Rect:
    m = Metrics(d.kit)
    return d.rect(m.vertical, Rect(x - m.vertical_width / 2, min(y0, y1), x + m.vertical_width / 2, max(y0, y1)))


def local_column(d: Drawing, span: Rect) -> Rect:
    """Local metal over a column of contacts and the cut above it, grown along the column
    to its minimum area, so that columns side by side keep their spacing."""
    rule = d.kit.rule
    m = Metrics(d.kit)
    cut_size = rule(f"{m.local_cut}_size")
    width = max(span.width + 2 * rule("local_contact_enclosure"), rule("local_width"),
                cut_size + 2 * rule(f"{m.local_cut}_enclosure_below"))
    rect = Rect(span.center[0] - width / 2, span.y0 - rule("local_contact_enclosure_end"),
                span.center[0] + width / 2, span.y1 + rule("local_contact_enclosure_end"))
    short = rule("local_min_area") / width - rect.height
    if short > 0:
        rect = rect.grown(0.0, snap_up(short / 2, d.kit.grid))
    return d.rect(m.local, rect)


# frames

def frame_of(d: Drawing, pins: list[Pin], extra: dict[str, float] | None = None) -> Rect:
    """The part's frame: every shape keeps half its layer's spacing from the frame, so that
    parts abut frame to frame. Implants are left out, since parts draw them onto the frame."""
    m = Metrics(d.kit)
    kit = d.kit
    skip = {"p_implant", kit.wiring["n_device_implant"], kit.wiring["poly_contact_marker"], "nwell",
            "boundary", "thick_oxide", "contact", m.local_cut, m.route_cut}
    x0 = y0 = float("inf")
    x1 = y1 = float("-inf")
    for role, (layer, datatype) in kit.layers.items():
        if role in skip or role.endswith("_label") or role.endswith("_pin") or role == "diffusion_label":
            continue
        index = d.layout.find_layer(layer, datatype)
        if index is None:
            continue
        bbox = d.cell.dbbox_per_layer(index)
        if bbox.empty():
            continue
        margin = (extra or {}).get(role, m.space(role) / 2)
        x0, y0 = min(x0, bbox.left - margin), min(y0, bbox.bottom - margin)
        x1, y1 = max(x1, bbox.right + margin), max(y1, bbox.top + margin)
    half = max(m.vertical_pad / 2 + m.vertical_space / 2,
               m.horizontal_pad_half_length + m.horizontal_space / 2)
    for pin in pins:
        x0, x1 = min(x0, pin.x - half), max(x1, pin.x + half)
    grid = kit.grid
    return Rect(-snap_up(-x0, grid), -snap_up(-y0, grid), snap_up(x1, grid), snap_up(y1, grid))


# transistors

def transistor(kit: Kit, name: str, width: float, length: float, terminals: list[str | None], gates: list[str],
               polarity: str = "n", tie_ends: bool = False, even: bool = False) -> Part:
    """A MOSFET of len(gates) fingers on one diffusion, terminals naming the source and drain
    nets from left to right. Source and drain stubs leave downwards and gate stubs upwards,
    all on the vertical metal; a PMOS is placed mirrored in y by its block. With tie_ends, an end
    gate on the same net as its outer terminal, such as a dummy's, is tied to it on the local
    metal and has no pin. With even, an uncontacted terminal takes the contacted one's length,
    so that the gates keep the pitch of a device whose terminals all have contacts."""
    rule, grid = kit.rule, kit.grid
    m = Metrics(kit)
    fingers = len(gates)
    if len(terminals) != fingers + 1 or fingers < 1:
        raise KitError(f"{name}: {fingers} gates need {fingers + 1} source and drain nets")
    if width < rule("diffusion_width") - EPSILON or length < rule("poly_width") - EPSILON:
        raise KitError(f"kit {kit.name}: {name} of W={width} L={length} is below the rules")
    d = Drawing(kit, name)
    size, to_gate, space = rule("contact_size"), rule("contact_to_gate"), rule("contact_space")
    poly_end, poly_side = rule("poly_contact_enclosure_end"), rule("poly_contact_enclosure")
    pad_width = max(length, size + 2 * poly_side)
    # gate contact pads keep the poly spacing across a terminal; a contacted terminal also
    # spaces its stub from the next one on the vertical metal
    bare = snap_up(max(rule("poly_space"), rule("poly_space") + pad_width - length), grid)
    contacted = snap_up(max(size + 2 * to_gate, rule("source_drain_extension"), m.vertical_pitch - length, bare),
                        grid)
    end = snap_up(max(size + to_gate + rule("diffusion_contact_enclosure_end"), rule("source_drain_extension")),
                  grid)
    if terminals[0] is None or terminals[-1] is None:
        raise KitError(f"{name}: the outer terminals need contacts")
    gates_x, cursor = [], end
    for index in range(fingers):
        gates_x.append(cursor + length / 2)
        cursor += length + (contacted if terminals[index + 1] is not None or even else bare)
    right = gates_x[-1] + length / 2 + end
    d.rect("diffusion", Rect(0.0, 0.0, right, width))

    # source and drain contact columns, with the cut to the vertical metal on the lowest contact
    columns = [end - to_gate - size / 2] + [(a + b) / 2 for a, b in zip(gates_x, gates_x[1:])]
    columns.append(gates_x[-1] + length / 2 + to_gate + size / 2)
    count = max(1, int((width - 2 * rule("diffusion_contact_enclosure") + space + EPSILON) // (size + space)))
    pitch = size + space
    first = width / 2 - (count - 1) * pitch / 2
    pins, local_top, vertical_top = [], 0.0, 0.0
    for x, net in zip(columns, terminals):
        if net is None:
            continue
        cuts = [contact(d, x, first + i * pitch) for i in range(count)]
        column = local_column(d, Rect(cuts[0].x0, cuts[0].y0, cuts[-1].x1, cuts[-1].y1))
        below, top = local_to_vertical(d, x, first)
        local_top = max(local_top, column.y1, below.y1)
        vertical_top = max(vertical_top, top.y1)
        pins.append(Pin(net, x, top.y0, True))

    # gate contacts above the diffusion, clear of the source and drain pads
    local_cut = m.local_cut
    probe = Drawing(kit, "probe")
    local_half = max(local_column(probe, centered(0.0, 0.0, size, size)).height / 2,
                     rule(f"{local_cut}_size") / 2 + rule(f"{local_cut}_enclosure_below_end"))
    to_diffusion = rule("poly_contact_to_diffusion" if polarity == "n" else "poly_contact_to_p_diffusion")
    gate_y = max(width + to_diffusion + size / 2,
                 width + rule("poly_to_diffusion") + poly_end + size / 2,
                 local_top + rule("local_space") + local_half,
                 vertical_top + m.vertical_space + m.vertical_pad_half_height)
    gate_y = snap_up(gate_y, grid)
    for a, b in zip(gates_x, gates_x[1:]):
        if b - a - pad_width < rule("poly_space") - EPSILON:
            raise KitError(f"kit {kit.name}: {name} gates of L={length} are too close for their contact pads")
    endcap = rule("poly_endcap")
    tied = set()
    if tie_ends:
        tied = {i for i, j in ((0, 0), (fingers - 1, fingers)) if gates[i] == terminals[j]}
    local_width = rule("local_width")
    for index, (x, net) in enumerate(zip(gates_x, gates)):
        d.rect("poly", Rect(x - length / 2, -endcap, x + length / 2, gate_y))
        hole = contact(d, x, gate_y)
        d.rect("poly", Rect(x - pad_width / 2, hole.y0 - poly_end, x + pad_width / 2, hole.y1 + poly_end))
        gate_pad = local_column(d, hole)
        if index in tied:
            # up the outer column and across to the gate contact
            outer = columns[0] if index == 0 else columns[-1]
            d.rect(m.local, Rect(outer - local_width / 2, first, outer + local_width / 2, gate_pad.y1))
            d.rect(m.local, Rect(min(outer, x) - local_width / 2, gate_pad.y0, max(outer, x) + local_width / 2,
                                 gate_pad.y1))
            continue
        _, top = local_to_vertical(d, x, gate_y)
        pins.append(Pin(net, x, top.y1, False))

    # one poly-contact marker over the row of gate contacts, so that no narrow gap opens between markers
    marker = kit.wiring["poly_contact_marker"]
    if marker:
        reach = size / 2 + rule("poly_cut_enclosure")
        d.rect(marker, Rect(gates_x[0] - reach, gate_y - reach, gates_x[-1] + reach, gate_y + reach))
    frame = frame_of(d, pins)
    # implants onto the frame's sides
    if polarity == "n":
        implant, enclosure = kit.wiring["n_device_implant"], rule("implant_enclosure")
    else:
        implant, enclosure = "p_implant", rule("p_device_implant_enclosure")
    frame = Rect(min(frame.x0, -enclosure), min(frame.y0, -enclosure),
                 max(frame.x1, right + enclosure), max(frame.y1, width + enclosure))
    if implant:
        d.rect(implant, Rect(frame.x0, -enclosure, frame.x1, width + enclosure))
    # stubs to the frame's edges
    for pin in pins:
        vertical_wire(d, pin.x, pin.y, frame.y0 if pin.down else frame.y1)
    pins = [Pin(p.net, p.x, frame.y0 if p.down else frame.y1, p.down) for p in pins]
    return Part(d, frame, pins)


def tap(kit: Kit, name: str, height: float, ends: tuple[bool, ...] = (True, False)) -> Part:
    """A vertical strip of substrate tap with contacts at the kit's pitch and a stub on the
    vertical metal at the lower end, the upper end or both (ends, as down flags); with both
    it also joins its net's tracks below and above."""
    rule, grid = kit.rule, kit.grid
    m = Metrics(kit)
    d = Drawing(kit, name)
    width = rule("contact_size") + 2 * rule("tap_contact_enclosure_end")
    strip = Rect(0.0, 0.0, width, height)
    for role in kit.wiring["tap_layers"]:
        d.rect(role, strip)
    implant = strip.grown(rule("implant_enclosure"))
    short = rule("implant_min_area") / implant.width - implant.height
    d.rect("p_implant", implant.grown(0.0, snap_up(max(0.0, short) / 2, grid)))
    d.rect(m.local, strip)
    size, space = rule("contact_size"), rule("contact_space")
    pitch = size + space
    count = max(1, int((height - 2 * rule("tap_contact_enclosure_end") - size) / pitch + EPSILON) + 1)
    first = height / 2 - (count - 1) * pitch / 2
    for i in range(count):
        contact(d, width / 2, first + i * pitch)
    pins = []
    for y, down in ((first, True), (first + (count - 1) * pitch, False)):
        if down not in ends:
            continue
        _, top = local_to_vertical(d, width / 2, y)
        pins.append(Pin("VSS", width / 2, top.y0 if down else top.y1, down))
    # the tap keeps its distance from diffusions and n implants of the neighbouring parts
    margin = max(rule("tap_to_diffusion"), rule("implant_enclosure") + rule("p_implant_to_n_diffusion"))
    frame = frame_of(d, pins, {"tap": margin - rule("diffusion_space") / 2})
    for pin in pins:
        vertical_wire(d, pin.x, pin.y, frame.y0 if pin.down else frame.y1)
    pins = [Pin(p.net, p.x, frame.y0 if p.down else frame.y1, p.down) for p in pins]
    return Part(d, frame, pins)


# channels

MAX_DOGLEGS = 4


class Cycle(KitError):
    def __init__(self, message: str, nets: list[str]):
        super().__init__(message)
        self.nets = nets


@dataclass
class Channel:
    """A horizontal routing channel: stubs on the vertical metal from the rows above and
    below, and one track on the horizontal metal for each net."""
    name: str
    # pins as (net, x, from_below)
    pins: list[tuple[str, float, bool]] = field(default_factory=list)
    order: list[str] | None = None          # nets from the bottom track up, when fixed
    full_span: tuple[float, float] | None = None   # tracks all run over this x range
    tracks: dict[str, int] = field(default_factory=dict)
    count: int = 0
    # nets whose stubs are kept short, such as the latch nodes
    critical: frozenset = frozenset()
    y0: float = 0.0

    def add(self, net: str, x: float, from_below: bool) -> None:
        self.pins.append((net, x, from_below))

    def assign(self, metrics: Metrics) -> None:
        """Tracks by the left-edge rule under the vertical constraints: where stubs from
        below and above come closer than the vertical pitch, the lower one's net takes
        the lower track. A cycle of constraints is broken by doglegs: each net of the cycle
        is split into doglegs: a track between each pair of neighbouring stubs, which the
        stubs between them join."""
        self.parent: dict[str, str] = {}
        self.pitch, self.margin = metrics.horizontal_pitch, metrics.channel_margin
        for _ in range(MAX_DOGLEGS + 1):
            try:
                self._assign(metrics)
                return
            except Cycle as cycle:
                if self.order is not None:
                    raise
                self._split(cycle.nets)
        raise KitError(f"channel {self.name}: vertical constraints still form a cycle after {MAX_DOGLEGS} doglegs")

    def net_of(self, name: str) -> str:
        return self.parent.get(name, name)

    def track_of(self, net: str) -> str:
        """The first track of a net, which may have been split."""
        names = sorted(name for name in self.tracks if self.net_of(name) == net)
        if not names:
            raise KeyError(net)
        return names[0]

    def _split(self, nets: list[str]) -> None:
        """Split every net of a cycle into one track between each pair of neighbouring stubs."""
        split = False
        for net in nets:
            xs = sorted({round(x, 4) for n, x, _ in self.pins if n == net})
            if len(xs) < 3:
                continue
            split = True
            parent = self.net_of(net)
            taken = sum(1 for name in self.parent if self.parent[name] == parent)
            names = [f"{parent}#{taken + i + 1}" for i in range(len(xs) - 1)]
            for name in names:
                self.parent[name] = parent
            pins = []
            for name, x, below in self.pins:
                if name != net:
                    pins.append((name, x, below))
                    continue
                index = xs.index(round(x, 4))
                if index > 0:
                    pins.append((names[index - 1], x, below))
                if index < len(names):
                    pins.append((names[index], x, below))
            self.pins = pins
        if not split:
            raise KitError(f"channel {self.name}: the vertical constraints form a cycle among {nets}")

    def _assign(self, metrics: Metrics) -> None:
        pitch = metrics.vertical_pitch - EPSILON
        nets = sorted({net for net, _, _ in self.pins})
        same = lambda a, b: self.net_of(a) == self.net_of(b)  # noqa: E731
        for i, (a, xa, below_a) in enumerate(self.pins):
            for b, xb, below_b in self.pins[i + 1:]:
                if not same(a, b) and abs(xa - xb) < pitch and below_a == below_b:
                    raise KitError(f"channel {self.name}: stubs of {a} and {b} at x = {xa:.3f} and {xb:.3f} "
                                   "come from one side closer than the vertical pitch")
        below = {net: set() for net in nets}
        for a, xa, below_a in self.pins:
            for b, xb, below_b in self.pins:
                if not same(a, b) and below_a and not below_b and abs(xa - xb) < pitch:
                    below[b].add(a)
        if self.order is not None:
            if sorted(self.order) != nets:
                raise KitError(f"channel {self.name}: fixed order {self.order} does not list its nets {nets}")
            position = {net: i for i, net in enumerate(self.order)}
            for net, lower in below.items():
                for other in lower:
                    if position[other] > position[net]:
                        raise KitError(f"channel {self.name}: fixed order puts {other} above {net}")
            self.tracks, self.count = position, len(self.order)
            return
        spans = {net: self.span(net, metrics) for net in nets}
        gap = metrics.horizontal_space + 2 * metrics.horizontal_pad_half_length
        placed: dict[str, int] = {}
        track = 0
        while len(placed) < len(nets):
            end = float("-inf")
            progress = False
            for net in sorted((n for n in nets if n not in placed), key=lambda n: spans[n][0]):
                if spans[net][0] - end < gap - EPSILON:
                    continue
                if any(other not in placed for other in below[net]):
                    continue
                placed[net] = track
                end = spans[net][1]
                progress = True
            if not progress:
                raise Cycle(f"channel {self.name}: the vertical constraints form a cycle among "
                            f"{sorted(set(nets) - set(placed))}", sorted(set(nets) - set(placed)))
            track += 1
        self.tracks, self.count = placed, track
        self._pull(metrics, spans, below, gap)

    def _pull(self, metrics: Metrics, spans: dict, below: dict[str, set], gap: float) -> None:
        """Move each critical net to the free track nearest the side that most of its stubs
        come from, so that its stubs stay short; the constraints and the spacing still hold."""
        for net in sorted(self.tracks):
            if self.net_of(net) not in self.critical:
                continue
            sides = [from_below for name, _, from_below in self.pins if name == net]
            lower, upper = sides.count(True), sides.count(False)
            if lower == upper:
                continue
            step = -1 if lower > upper else 1
            floor = max((self.tracks[other] for other in below[net]), default=-1)
            ceiling = min((self.tracks[other] for other, lows in below.items() if net in lows),
                          default=self.count)
            target = self.tracks[net]
            track = target + step
            while floor < track < ceiling:
                if all(self.tracks[other] != track or spans[net][0] - spans[other][1] >= gap - EPSILON
                       or spans[other][0] - spans[net][1] >= gap - EPSILON
                       for other in self.tracks if other != net):
                    target = track
                track += step
            self.tracks[net] = target

    def span(self, net: str, metrics: Metrics) -> tuple[float, float]:
        xs = [x for n, x, _ in self.pins if n == net]
        if self.full_span is not None:
            xs += list(self.full_span)
        x0, x1 = min(xs), max(xs)
        # a track keeps its metal's minimum area
        area = metrics.kit.rule(f"{metrics.horizontal}_min_area")
        length = x1 - x0 + 2 * metrics.horizontal_pad_half_length
        short = area / metrics.horizontal_width - length
        if short > 0:
            half = snap_up(short / 2, metrics.kit.grid)
            x0, x1 = x0 - half, x1 + half
        return x0, x1

    @property
    def height(self) -> float:
        return 2 * self.margin + max(0, self.count - 1) * self.pitch

    def track_y(self, net: str) -> float:
        return self.y0 + self.margin + self.tracks[net] * self.pitch

    def size(self, metrics: Metrics) -> float:
        return self.height

    def draw(self, d: Drawing, metrics: Metrics, ends: dict[tuple[str, float, bool], float]) -> None:
        """Tracks, vias and stubs; ends gives the y where each pin's stub starts."""
        for net in self.tracks:
            x0, x1 = self.span(net, metrics)
            y = self.track_y(net)
            half = metrics.horizontal_pad_half_length
            d.rect(metrics.horizontal, Rect(x0 - half, y - metrics.horizontal_width / 2,
                                            x1 + half, y + metrics.horizontal_width / 2))
        # a net's stubs closer than the vertical pitch share one via and a bridge on the vertical metal
        pitch = metrics.vertical_pitch - EPSILON
        groups: list[list[tuple[str, float, bool]]] = []
        for pin in sorted(self.pins, key=lambda p: (p[0], p[1])):
            if groups and groups[-1][0][0] == pin[0] and pin[1] - groups[-1][-1][1] < pitch:
                groups[-1].append(pin)
            else:
                groups.append([pin])
        for group in groups:
            net = group[0][0]
            y = self.track_y(net)
            for name, x, below in group:
                vertical_wire(d, x, ends[(self.net_of(name), x, below)], y)
            x0, x1 = group[0][1], group[-1][1]
            vertical_to_horizontal(d, x0, y)
            if x1 - x0 > EPSILON:
                sides = {below for _, _, below in group}
                if len(sides) < 2 or len(group) > 2:
                    raise KitError(f"channel {self.name}: stubs of {net} at x = {x0:.3f} and {x1:.3f} are too "
                                   "close to route")
                half = metrics.vertical_pad / 2
                d.rect(metrics.vertical, Rect(x0 - half, y - metrics.vertical_pad_half_height,
                                              x1 + half, y + metrics.vertical_pad_half_height))


# rows and blocks

@dataclass(frozen=True)
class Feed:
    """A stub on the vertical metal straight through a row, joining a net's tracks in the
    channels below and above it."""
    net: str


@dataclass(frozen=True)
class Gap:
    """Empty room in a row."""
    width: float


@dataclass(frozen=True)
class Flip:
    """A part placed mirrored in y against the rest of its row."""
    part: Part


@dataclass
class Row:
    items: list  # Part or Feed, from left to right
    mirror: bool = False
    x0: float = 0.0


@dataclass
class Drop:
    """A stub from a channel's track to a point outside the rows, such as a ring or a
    bitline terminal; the caller sets y once the block is planned."""
    channel: int
    net: str
    x: float
    from_below: bool
    y: float | None = None


class Block:
    """Rows of parts between routing channels: channel 0, row 0, channel 1, row 1, ...
    Parts in a row sit frame to frame with their lower frame edges in line."""

    def __init__(self, kit: Kit, rows: list[Row], orders: dict[int, list[str]] | None = None,
                 full_span: dict[int, tuple[float, float]] | None = None, critical: frozenset = frozenset()):
        self.kit = kit
        self.metrics = Metrics(kit)
        self.rows = rows
        self.channels = [Channel(f"{i}", critical=critical) for i in range(len(rows) + 1)]
        for index, order in (orders or {}).items():
            self.channels[index].order = order
        for index, span in (full_span or {}).items():
            self.channels[index].full_span = span
        self.drops: list[Drop] = []
        self.exports: list[tuple[int, str, float]] = []
        # x of every part and feed, by row
        self.places: list[list[tuple[object, float]]] = []
        # a part turned against its neighbour has its implant at other heights, so the two keep
        # the implant spacing rather than meeting in a narrow step
        turn = kit.rule("implant_space")
        for row in rows:
            cursor, places, last = row.x0, [], None
            for item in row.items:
                if isinstance(item, Feed):
                    places.append((item, cursor + self.metrics.vertical_pitch / 2))
                    cursor += self.metrics.vertical_pitch
                    last = None
                elif isinstance(item, Gap):
                    cursor += item.width
                    last = None
                else:
                    flipped = isinstance(item, Flip)
                    if last is not None and last != flipped:
                        cursor += turn
                    part = item.part if flipped else item
                    places.append((item, cursor - part.frame.x0))
                    cursor += part.frame.width
                    last = flipped
            self.places.append(places)

    def row_span(self, index: int) -> tuple[float, float]:
        places = self.places[index]
        first, x = places[0]
        x0 = x - self.metrics.vertical_pitch / 2 if isinstance(first, Feed) else x + _part(first).frame.x0
        last, x = places[-1]
        x1 = x + self.metrics.vertical_pitch / 2 if isinstance(last, Feed) else x + _part(last).frame.x1
        return x0, x1

    def row_height(self, index: int) -> float:
        parts = [_part(item) for item, _ in self.places[index] if not isinstance(item, Feed)]
        return max(part.frame.height for part in parts)

    def drop(self, channel: int, net: str, x: float, from_below: bool) -> Drop:
        drop = Drop(channel, net, x, from_below)
        self.drops.append(drop)
        return drop

    def export(self, channel: int, net: str, x: float) -> None:
        """A stub from the track of net to the block's outer edge: channel 0's lower or the last channel's upper edge."""
        self.exports.append((channel, net, x))

    def _pins(self) -> None:
        for channel in self.channels:
            channel.pins = []
        for index, row in enumerate(self.rows):
            below, above = self.channels[index], self.channels[index + 1]
            for item, x in self.places[index]:
                if isinstance(item, Feed):
                    below.add(item.net, x, False)
                    above.add(item.net, x, True)
                    continue
                mirror = row.mirror != isinstance(item, Flip)
                for pin in _part(item).pins:
                    down = pin.down != mirror
                    (below if down else above).add(pin.net, x + pin.x, not down)
        for drop in self.drops:
            self.channels[drop.channel].add(drop.net, drop.x, drop.from_below)
        for index, net, x in self.exports:
            self.channels[index].add(net, x, index == 0)

    def plan(self, y0: float = 0.0, room: dict[int, tuple[float, float]] | None = None) -> float:
        """Assign tracks and stack channels and rows from y0 up; room gives extra space
        below and above a row, for a ring around it. Returns the top."""
        self._pins()
        self.row_y: list[float] = []
        y = y0
        for index, channel in enumerate(self.channels):
            channel.assign(self.metrics)
            channel.y0 = y
            y += channel.size(self.metrics)
            if index < len(self.rows):
                below, above = (room or {}).get(index, (0.0, 0.0))
                self.row_y.append(y + below)
                y += below + self.row_height(index) + above
        self.top = y
        return y

    def draw(self, d: Drawing) -> None:
        """Place the parts and draw feeds, stubs, vias and tracks into d."""
        ends: dict[int, dict[tuple[str, float, bool], float]] = {i: {} for i in range(len(self.channels))}
        for index, row in enumerate(self.rows):
            base = self.row_y[index]
            below, above = self.channels[index], self.channels[index + 1]
            for item, x in self.places[index]:
                if isinstance(item, Feed):
                    ends[index][(item.net, x, False)] = below.y0 + below.height
                    ends[index + 1][(item.net, x, True)] = above.y0
                    vertical_wire(d, x, below.y0 + below.height, above.y0)
                    continue
                mirror = row.mirror != isinstance(item, Flip)
                part = _part(item)
                frame = part.frame
                y = base + frame.y1 if mirror else base - frame.y0
                d.place(part.drawing, x, y, mirror_y=mirror)
                for pin in part.pins:
                    down = pin.down != mirror
                    py = y - pin.y if mirror else y + pin.y
                    ends[index if down else index + 1][(pin.net, x + pin.x, not down)] = py
        for drop in self.drops:
            if drop.y is None:
                raise KitError(f"drop of {drop.net} in channel {drop.channel} has no end")
            ends[drop.channel][(drop.net, drop.x, drop.from_below)] = drop.y
        for index, net, x in self.exports:
            channel = self.channels[index]
            ends[index][(net, x, index == 0)] = channel.y0 if index == 0 else channel.y0 + channel.height
        for index, channel in enumerate(self.channels):
            channel.draw(d, self.metrics, ends[index])


def _part(item) -> Part:
    return item.part if isinstance(item, Flip) else item


def block_part(kit: Kit, name: str, block: Block, ports: list[str]) -> Part:
    """Draw a one-row block into its own cell and return it as a part whose pins are the
    block's exports, each port labelled once on the vertical metal."""
    m = Metrics(kit)
    d = Drawing(kit, name)
    top = block.plan()
    block.draw(d)
    x0, x1 = block.row_span(0)
    drawn = frame_of(d, [])
    frame = Rect(min(x0, drawn.x0), 0.0, max(x1, drawn.x1), top)
    pins, labelled = [], set()
    for index, net, x in block.exports:
        down = index == 0
        y = frame.y0 if down else frame.y1
        pins.append(Pin(net, x, y, down))
        if net in labelled:
            continue
        labelled.add(net)
        if net not in ports:
            raise KitError(f"{name}: export {net} is not a port")
        length = m.channel_margin
        rect = Rect(x - m.vertical_width / 2, y if down else y - length, x + m.vertical_width / 2,
                    y + length if down else y)
        pin(d, m.vertical, net, rect)
    missing = set(ports) - labelled
    if missing:
        raise KitError(f"{name}: ports {sorted(missing)} are not exported")
    d.boundary(frame)
    return Part(d, frame, pins)
