"""Own layout checks on a built GDS: the guard ring around each sense amplifier."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kits

AMPLIFIER = "sense_amp"
# amplifier cells: sense_amp alone, and sense_amp_slot<N> for the amplifier of slot N of a sense strip
AMPLIFIER_CELL = re.compile(r"sense_amp(_slot(0|[1-9][0-9]*))?")


class StructureError(Exception):
    """An input that the check cannot read."""


@dataclass(frozen=True)
class Placement:
    """One placement of a cell, with its full transformation into a top cell."""
    cell: db.Cell
    top: str
    trans: db.ICplxTrans
    dbu: float

    @property
    def origin(self) -> tuple[float, float]:
        return (self.trans.disp.x * self.dbu, self.trans.disp.y * self.dbu)


def um(value: float) -> str:
    return f"{round(value, 4):g}"


def point(x: float, y: float) -> str:
    return f"({um(x)}, {um(y)})"


# reading

def read_layout(path) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"{path}: klayout cannot read it: {error}") from None
    if not layout.top_cells():
        raise StructureError(f"{path}: no top cell")
    return layout


def is_amplifier(name: str) -> bool:
    return AMPLIFIER_CELL.fullmatch(name) is not None


def placements(layout: db.Layout, names: list[str]) -> list[Placement]:
    """Every placement of the cells called by one of names under every top cell, array members one by
    one, in order of top cell and origin."""
    found = []
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            continue
        for top in layout.top_cells():
            if top.cell_index() == cell.cell_index():
                found.append(Placement(cell, top.name, db.ICplxTrans(), layout.dbu))
                continue
            walk = db.RecursiveInstanceIterator(layout, top)
            walk.targets = [cell.cell_index()]
            while not walk.at_end():
                found.append(Placement(cell, top.name, walk.trans() * walk.inst_trans(), layout.dbu))
                walk.next()
    return sorted(found, key=lambda placement: (placement.top, placement.origin))


def amplifier_cells(layout: db.Layout) -> list[str]:
    return [cell.name for cell in layout.each_cell() if is_amplifier(cell.name)]


def subtree(layout: db.Layout, placement: Placement, layer: tuple[int, int]) -> db.Region:
    """Shapes on one layer in the placed cell and below, in top coordinates."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(placement.cell.begin_shapes_rec(index)).transformed(placement.trans)


def everywhere(layout: db.Layout, placement: Placement, layer: tuple[int, int]) -> db.Region:
    """Shapes on one layer anywhere in the placement's top cell, in top coordinates."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(placement.top).begin_shapes_rec(index))


# guard ring

def ring_width(kit: kits.Kit) -> float:
    """Width of a tap strip with one contact row."""
    return kit.rule("contact_size") + 2 * kit.rule("tap_contact_enclosure_end")


def guard_ring(kit: kits.Kit, layout: db.Layout, placement: Placement) -> str | None:
    """What keeps one amplifier from passing, or None."""
    def shapes(role: str) -> db.Region:
        return subtree(layout, placement, kit.layer(role))

    # an n-well or n implant drawn anywhere above the amplifier also makes its tap no substrate tap
    blocking = everywhere(layout, placement, kit.layer("nwell"))
    if kit.wiring["n_device_implant"]:
        blocking += everywhere(layout, placement, kit.layer(kit.wiring["n_device_implant"]))
    candidates = ((shapes("tap") & shapes("p_implant")) - shapes("nwell") - blocking).merged()
    devices = (shapes("diffusion") + shapes("poly")) - candidates
    if devices.is_empty():
        return "no devices"

    # rings with a hole that holds every device
    enclosing = []
    for polygon in candidates.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                enclosing.append(polygon)
                break
    if not enclosing:
        return "no closed guard ring"

    # width of each enclosing ring
    need = ring_width(kit)
    limit = int(round(need / layout.dbu))
    narrowest = None
    for polygon in enclosing:
        ring = db.Region(polygon)
        errors = list(ring.width_check(limit).each())
        if not errors:
            return None
        worst = min(errors, key=lambda pair: pair.distance())
        if narrowest is None or worst.distance() < narrowest.distance():
            narrowest = worst
    where = narrowest.bbox().center()
    return (f"guard ring narrower than {um(need)} um, {um(narrowest.distance() * layout.dbu)} um "
            f"at {point(where.x * layout.dbu, where.y * layout.dbu)}")


def survey(kit, path, amplifiers: int) -> tuple[list[str], list[str]]:
    """(lines for the amplifiers that pass, failures) for a GDS that should hold this many amplifiers."""
    if isinstance(kit, str):
        kit = kits.load(kit)
    try:
        layout = read_layout(path)
    except StructureError as error:
        return [], [str(error)]
    found = placements(layout, amplifier_cells(layout))
    several = len(layout.top_cells()) > 1
    passes, failures = [], []
    if len(found) != amplifiers:
        failures.append(f"found {len(found)} {AMPLIFIER}, expected {amplifiers}")
    for placement in found:
        name = f"{placement.cell.name} at {point(*placement.origin)}" + (f" in {placement.top}" if several else "")
        problem = guard_ring(kit, layout, placement)
        if problem:
            failures.append(f"{name}: {problem}")
        else:
            passes.append(f"{name}: closed guard ring")
    return passes, failures


def check(kit, path, amplifiers: int) -> list[str]:
    """Failures of the guard-ring check; empty when every amplifier passes."""
    return survey(kit, path, amplifiers)[1]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m motif_ram.structure", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--amplifiers", required=True, type=int, help="sense amplifiers the GDS must hold")
    args = parser.parse_args(argv)
    if args.amplifiers < 1:
        print("structure: --amplifiers must be at least 1", file=sys.stderr)
        return 2
    try:
        kit = kits.load(args.kit)
    except kits.KitError as error:
        print(f"structure: {error}", file=sys.stderr)
        return 2

    passes, failures = survey(kit, args.gds, args.amplifiers)
    for line in passes:
        print(line)
    if failures:
        for line in failures:
            print(f"structure: {line}", file=sys.stderr)
        return 1
    print(f"structure: {len(passes)} {AMPLIFIER}, each in a closed guard ring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
