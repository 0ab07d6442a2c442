"""Cross-coupled NMOS pair of the sense latch, with a dummy gate at each end."""

from __future__ import annotations

from ..draw import Drawing
from ..kits import Kit
from ..route import Block, Feed, Part, Row, block_part, tap, transistor

NAME = "latch_pair"
PORTS = ("LEFT", "RIGHT", "TAIL", "VSS")
# one diffusion: dummy, left device, shared tail, right device, dummy
TERMINALS = ["VSS", "LEFT", "TAIL", "RIGHT", "VSS"]
GATES = ["VSS", "RIGHT", "LEFT", "VSS"]


def part(kit: Kit) -> Part:
    size = kit.sense_amp
    # the dummy gates tie to their outer sources, so that no substrate track runs beside the latch nodes above
    devices = transistor(kit, f"{NAME}_devices", size["latch_width"], size["latch_length"], TERMINALS, GATES,
                         tie_ends=True)
    strip = tap(kit, f"{NAME}_tap", size["latch_width"], ends=(True,))
    # the latch nodes cross from the drains below to the gates above at the two ends
    block = Block(kit, [Row([strip, Feed("LEFT"), devices, Feed("RIGHT"), strip])])
    _, x = block.places[0][2]
    drains = sorted((p for p in devices.pins if p.down), key=lambda p: p.x)
    gates = {p.net: x + p.x for p in devices.pins if not p.down and p.net != "VSS"}
    for pin in drains[:4]:
        block.export(0, pin.net, x + pin.x)
    block.export(1, "LEFT", gates["LEFT"])
    block.export(1, "RIGHT", gates["RIGHT"])
    return block_part(kit, NAME, block, list(PORTS))


def draw(kit: Kit) -> Drawing:
    return part(kit).drawing
