"""Tiles of sense amplifiers: the sense strip, two strips stacked, and one amplifier between storage pairs."""

from __future__ import annotations

from ..draw import Drawing, Rect, pin
from ..kits import Kit
from . import sense_amp, storage_cell

NAMES = ("sense_strip", "sense_strip_stacked", "sense_column_piece")

# ports of one slice, numbered by the storage row of the slice
SLICE_PORTS = ("BLL", "BLR", "DIN", "DIN_B", "RESET", "SET")
# controls of every amplifier, one net each
SHARED_PORTS = ("PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "VR", "VDD", "VSS")
# pairs on each side of the amplifier in sense_column_piece
PAIRS = 2

# ports drawn as separate pieces in each tile, which the level above joins. The amplifiers of a strip
# share VSS through the shield tracks, while the two strips of the stack and the pairs' taps meet the
# rings only through the substrate.
JOINED = {
    "sense_strip": ("PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "VR", "VDD"),
    "sense_strip_stacked": ("PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "VR", "VDD", "VSS"),
    "sense_column_piece": ("EQ", "WE", "VDD", "PLATE", "VSS"),
}


def amplifier_name(slot: int) -> str:
    """Cell name of the amplifier in one slot of a strip; motif_ram.structure finds cells by this rule."""
    return f"{sense_amp.NAME}_slot{slot}"


def slice_net(port: str, row: int) -> str:
    return f"{port}_{row}"


def ports(kit: Kit, name: str) -> list[str]:
    if name == "sense_column_piece":
        return list(sense_amp.PORTS) + [f"WL{line}" for line in range(4 * PAIRS)] + ["PLATE"]
    rows = sense_amp.slots(kit) * (2 if name == "sense_strip_stacked" else 1)
    return [slice_net(port, row) for port in SLICE_PORTS for row in range(rows)] + list(SHARED_PORTS)


# the tiles

def strip(kit: Kit) -> Drawing:
    """k amplifiers side by side, amplifier j in slot j; only the strip's outer edges face an array."""
    k = sense_amp.slots(kit)
    d = Drawing(kit, "sense_strip")
    x = 0.0
    for slot in range(k):
        amp = sense_amp.draw(kit, slot, (slot == 0, slot == k - 1), amplifier_name(slot))
        trans = d.place(amp, x, 0.0)
        for role, port, rect in amp.pins:
            if port in SLICE_PORTS:
                pin(d, role, slice_net(port, slot), rect.transformed(trans))
            elif port in SHARED_PORTS:
                pin(d, role, port, rect.transformed(trans))
        x += amp.cell.dbbox().width()
    d.boundary(Rect(0.0, 0.0, x, k * storage_cell.geometry(kit)["top"]))
    return d


def stacked(kit: Kit) -> Drawing:
    """Two strips, the upper one mirrored in y; rows count from the bottom, so that the upper strip's
    slot j serves row 2k - 1 - j."""
    k = sense_amp.slots(kit)
    lower = strip(kit)
    box = lower.cell.dbbox()
    d = Drawing(kit, "sense_strip_stacked")
    for mirrored in (False, True):
        trans = d.place(lower, 0.0, 2 * box.top if mirrored else 0.0, mirror_y=mirrored)
        for role, net, rect in lower.pins:
            port, _, row = net.rpartition("_")
            if port in SLICE_PORTS:
                net = slice_net(port, 2 * k - 1 - int(row) if mirrored else int(row))
            pin(d, role, net, rect.transformed(trans))
    d.boundary(Rect(0.0, 0.0, box.right, 2 * box.top))
    return d


def pair_places(kit: Kit, amplifier_width: float) -> list[tuple[float, bool, str]]:
    """(x, mirrored in x, bitline net) of each storage pair of sense_column_piece, left to right,
    with the amplifier's left edge at x = 0."""
    g = storage_cell.geometry(kit)
    pitch = g["right"] - g["left"]
    left = [(-g["right"] - (PAIRS - 1 - i) * pitch, False, "BLL") for i in range(PAIRS)]
    right = [(amplifier_width + g["right"] + i * pitch, True, "BLR") for i in range(PAIRS)]
    return left + right


def column_piece(kit: Kit) -> Drawing:
    """One amplifier with storage pairs abutted on both sides in its own row. Every slot's bitlines run
    the whole strip width, so the amplifier of slot 0 stands for all slots in bitline length."""
    amp = sense_amp.draw(kit, 0, (True, True), sense_amp.NAME)
    width = amp.cell.dbbox().width()
    pair = storage_cell.draw(kit)
    g = storage_cell.geometry(kit)
    shift = PAIRS * (g["right"] - g["left"])
    d = Drawing(kit, "sense_column_piece")

    # amplifier, then the pairs, whose plates face it
    trans = d.place(amp, shift, 0.0)
    for role, port, rect in amp.pins:
        if port in sense_amp.PORTS:
            pin(d, role, port, rect.transformed(trans))
    for number, (x, mirrored, bitline) in enumerate(pair_places(kit, width)):
        trans = d.place(pair, shift + x, 0.0, mirror_x=mirrored)
        for role, port, rect in pair.pins:
            net = pair_nets(number, bitline)[port]
            if port != "BL":
                pin(d, role, net, rect.transformed(trans))
    d.boundary(Rect(0.0, 0.0, 2 * shift + width, amp.cell.dbbox().top))
    return d


def pair_nets(number: int, bitline: str) -> dict[str, str]:
    """Nets of one pair of sense_column_piece, by storage_cell port."""
    return {"BL": bitline, "WL0": f"WL{2 * number}", "WL1": f"WL{2 * number + 1}", "PLATE": "PLATE", "VSS": "VSS"}


DRAW = {"sense_strip": strip, "sense_strip_stacked": stacked, "sense_column_piece": column_piece}


def draw(kit: Kit, name: str) -> Drawing:
    return DRAW[name](kit)


# schematics

def netlist(kit: Kit, name: str) -> str:
    """SPICE schematic of the tile, written from the same data as its layout."""
    lines = [f"* {name} for kit {kit.name}, written by motif_ram.cells.sense_strip",
             f".subckt {name} {' '.join(ports(kit, name))}"]
    k = sense_amp.slots(kit)
    if name == "sense_strip":
        for slot in range(k):
            lines.append(f"Xamp_{slot} {' '.join(strip_net(port, slot) for port in sense_amp.PORTS)} "
                         f"{sense_amp.NAME}")
    elif name == "sense_strip_stacked":
        strip_ports = ports(kit, "sense_strip")
        for half, rows in (("lower", range(k)), ("upper", range(2 * k - 1, k - 1, -1))):
            nets = []
            for port in strip_ports:
                base, _, slot = port.rpartition("_")
                nets.append(slice_net(base, list(rows)[int(slot)]) if base in SLICE_PORTS else port)
            lines.append(f"X{half} {' '.join(nets)} sense_strip")
    else:
        for number, (_, _, bitline) in enumerate(pair_places(kit, 0.0)):
            nets = pair_nets(number, bitline)
            lines.append(f"Xpair_{number} {' '.join(nets[port] for port in storage_cell.PORTS)} {storage_cell.NAME}")
        lines.append(f"Xamp {' '.join(sense_amp.PORTS)} {sense_amp.NAME}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def strip_net(port: str, slot: int) -> str:
    return slice_net(port, slot) if port in SLICE_PORTS else port
