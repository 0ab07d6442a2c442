"""The two charge-transfer devices in common centroid, as ABBA with matched wiring."""

from __future__ import annotations

from ..draw import Drawing
from ..kits import Kit
from ..route import Block, Part, Row, block_part, tap, transistor

NAME = "transfer_pair"
PORTS = ("BLL", "BLR", "LEFT", "RIGHT", "GATE", "VSS")
# each device in two halves, A B B A, every half with its bitline side outwards of its pair
UNITS = (("left", ["BLL", "LEFT"]), ("right", ["BLR", "RIGHT"]),
         ("right", ["RIGHT", "BLR"]), ("left", ["LEFT", "BLL"]))
# bitline and latch-node tracks in mirror order, each over the full width
ORDER = ["VSS", "BLL", "LEFT", "RIGHT", "BLR"]


def part(kit: Kit) -> Part:
    size = kit.sense_amp
    width = size["transfer_width"] / 2
    units = [transistor(kit, f"{NAME}_{side}_{i}", width, size["transfer_length"], nets, ["GATE"])
             for i, (side, nets) in enumerate(UNITS)]
    strip = tap(kit, f"{NAME}_tap", width)
    row = Row([strip, *units, strip])
    block = Block(kit, [row], orders={0: ORDER})
    x0, x1 = (x for _, x in (block.places[0][1], block.places[0][-2]))
    block.channels[0].full_span = (x0 + units[0].pins[0].x, x1 + units[-1].pins[1].x)
    # exports from the outer halves, so that each net leaves at its own place
    places = block.places[0]
    first, last = places[1], places[-2]
    block.export(0, "BLL", first[1] + first[0].pins[0].x)
    block.export(0, "LEFT", first[1] + first[0].pins[1].x)
    block.export(0, "RIGHT", places[2][1] + places[2][0].pins[1].x)
    block.export(0, "BLR", places[3][1] + places[3][0].pins[1].x)
    block.export(0, "VSS", places[0][1] + places[0][0].pins[0].x)
    gate = [p for p in units[1].pins if p.net == "GATE"][0]
    block.export(1, "GATE", places[2][1] + gate.x)
    return block_part(kit, NAME, block, list(PORTS))


def draw(kit: Kit) -> Drawing:
    return part(kit).drawing
