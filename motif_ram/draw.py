"""Drawing helpers on klayout.db, driven by a kit table."""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from .kits import Kit, KitError

DBU = 0.001


def snap_up(value: float, grid: float) -> float:
    return math.ceil(round(value / grid, 6)) * grid


def snap(value: float, grid: float) -> float:
    """Nearest grid point, halves up."""
    return math.floor(round(value / grid, 6) + 0.5) * grid


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def center(self) -> tuple[float, float]:
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def transformed(self, trans: db.DTrans) -> "Rect":
        box = trans * db.DBox(self.x0, self.y0, self.x1, self.y1)
        return Rect(box.left, box.bottom, box.right, box.top)

    def grown(self, dx: float, dy: float | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


def centered(x: float, y: float, width: float, height: float) -> Rect:
    return Rect(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Drawing:
    """One layout with one top cell, drawn in um on the kit's layers."""

    def __init__(self, kit: Kit, name: str):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.pins: list[tuple[str, str, Rect]] = []
        self._layers: dict[str, int] = {}

    def layer_index(self, role: str) -> int:
        if role not in self._layers:
            layer, datatype = self.kit.layer(role)
            self._layers[role] = self.layout.layer(layer, datatype)
        return self._layers[role]

    def _box(self, rect: Rect) -> db.Box:
        def to_dbu(value: float) -> int:
            return int(round(value / DBU))
        return db.Box(to_dbu(rect.x0), to_dbu(rect.y0), to_dbu(rect.x1), to_dbu(rect.y1))

    def rect(self, role: str, rect: Rect) -> Rect:
        self.cell.shapes(self.layer_index(role)).insert(self._box(rect))
        return rect

    def label(self, role: str, text: str, x: float, y: float) -> None:
        trans = db.Trans(int(round(x / DBU)), int(round(y / DBU)))
        self.cell.shapes(self.layer_index(role)).insert(db.Text(text, trans))

    def write(self, path) -> None:
        self.layout.write(str(path))

    def area_um2(self) -> float:
        box = self.cell.bbox()
        return box.width() * box.height() * DBU * DBU

    def boundary(self, rect: Rect) -> None:
        self.rect("boundary", rect)

    def place(self, child: "Drawing", x: float, y: float, mirror_x: bool = False, mirror_y: bool = False) -> db.DTrans:
        """Place child as an instance, mirrored about its own axes and then moved by (x, y)."""
        index = copy_cell(self.layout, child.layout, child.cell)
        # mirror_x flips x (M90), mirror_y flips y (M0)
        if mirror_x and mirror_y:
            trans = db.DTrans(2, False, x, y)
        elif mirror_x:
            trans = db.DTrans(2, True, x, y)
        else:
            trans = db.DTrans(0, mirror_y, x, y)
        self.cell.insert(db.DCellInstArray(index, trans))
        return trans


def copy_cell(target: db.Layout, source: db.Layout, cell: db.Cell) -> int:
    """Copy cell and its subcells into target under their own names. A cell that target already holds
    by name is taken as it is, so that placed cells share their subcells, and must be the same cell."""
    if target.has_cell(cell.name):
        index = target.cell_by_name(cell.name)
        # LayoutDiff counts a layer that only one layout holds as a difference, even an empty one
        for first, second in ((target, source), (source, target)):
            for layer in first.layer_indexes():
                second.layer(first.get_info(layer))
        if not db.LayoutDiff().compare(target.cell(index), cell, db.LayoutDiff.Silent):
            raise KitError(f"two different cells are called {cell.name}")
        return index
    copy = target.create_cell(cell.name)
    for layer in source.layer_indexes():
        copy.shapes(target.layer(source.get_info(layer))).insert(cell.shapes(layer))
    for instance in cell.each_inst():
        array = instance.cell_inst.dup()
        array.cell_index = copy_cell(target, source, instance.cell)
        copy.insert(array)
    return copy.cell_index()


# contacts and pads

def pad(drawing: Drawing, role: str, cut: Rect, enclosure: float, end: float, min_area: float,
        width: float, vertical_end: bool = True, grow: int = 0) -> Rect:
    """A pad on role around a cut, with its end enclosure along one axis, grown to its
    minimum width and area. grow = -1 or +1 widens towards -x or +x, 0 on both sides."""
    grid = drawing.kit.grid
    if vertical_end:
        rect = Rect(cut.x0 - enclosure, cut.y0 - end, cut.x1 + enclosure, cut.y1 + end)
    else:
        rect = Rect(cut.x0 - end, cut.y0 - enclosure, cut.x1 + end, cut.y1 + enclosure)
    if rect.height < width:
        extra = (width - rect.height) / 2
        rect = Rect(rect.x0, rect.y0 - extra, rect.x1, rect.y1 + extra)
    needed = max(width, snap_up(min_area / rect.height, grid))
    if rect.width < needed:
        extra = needed - rect.width
        if grow < 0:
            rect = Rect(rect.x0 - extra, rect.y0, rect.x1, rect.y1)
        elif grow > 0:
            rect = Rect(rect.x0, rect.y0, rect.x1 + extra, rect.y1)
        else:
            half = snap_up(extra / 2, grid)
            rect = Rect(rect.x0 - half, rect.y0, rect.x1 + half, rect.y1)
    return drawing.rect(role, rect)


def local_pad(drawing: Drawing, cut: Rect, vertical_end: bool = True, grow: int = 0) -> Rect:
    """Local metal over a contact."""
    rule = drawing.kit.rule
    return pad(drawing, drawing.kit.wiring["local_metal"], cut, rule("local_contact_enclosure"),
               rule("local_contact_enclosure_end"), rule("local_min_area"), rule("local_width"),
               vertical_end, grow)


def contact(drawing: Drawing, x: float, y: float) -> Rect:
    size = drawing.kit.rule("contact_size")
    return drawing.rect("contact", centered(x, y, size, size))


def poly_contact(drawing: Drawing, x: float, y: float, grow: int = 0) -> tuple[Rect, Rect, Rect]:
    """Contact on poly with its poly pad, marker and local pad; returns (cut, poly pad, local pad)."""
    kit, rule = drawing.kit, drawing.kit.rule
    cut = contact(drawing, x, y)
    poly = pad(drawing, "poly", cut, rule("poly_contact_enclosure"), rule("poly_contact_enclosure_end"),
               0.0, rule("poly_width"))
    marker = kit.wiring["poly_contact_marker"]
    if marker:
        drawing.rect(marker, cut.grown(rule("poly_cut_enclosure")))
    return cut, poly, local_pad(drawing, cut, grow=grow)


def via_stack(drawing: Drawing, x: float, y: float, vertical_end: bool = False) -> Rect:
    """Cuts from the local layer up to the bitline metal at (x, y); returns the top pad."""
    rule = drawing.kit.rule
    top = None
    for cut_role, below, above in drawing.kit.cuts():
        size = rule(f"{cut_role}_size")
        cut = drawing.rect(cut_role, centered(x, y, size, size))
        pad(drawing, below, cut, rule(f"{cut_role}_enclosure_below"),
            rule(f"{cut_role}_enclosure_below_end"), rule(f"{below}_min_area"),
            rule(f"{below}_width"), vertical_end)
        top = pad(drawing, above, cut, rule(f"{cut_role}_enclosure_above"),
                  rule(f"{cut_role}_enclosure_above_end"), rule(f"{above}_min_area"),
                  rule(f"{above}_width"), vertical_end)
    return top


def cut_enclosure_below(kit: Kit, vertical_end: bool) -> tuple[float, float]:
    """Local-layer enclosure (x, y) that the first cut above the local layer needs."""
    cut, _, _ = kit.cuts()[0]
    size = kit.rule(f"{cut}_size")
    side, end = kit.rule(f"{cut}_enclosure_below"), kit.rule(f"{cut}_enclosure_below_end")
    return (size / 2 + side, size / 2 + end) if vertical_end else (size / 2 + end, size / 2 + side)


def contact_count(kit: Kit, length: float, enclosure: float) -> int:
    """Contacts at the kit's pitch that fit along length with enclosure from both ends; at least one."""
    size, space = kit.rule("contact_size"), kit.rule("contact_space")
    return max(1, math.floor(round((length - 2 * enclosure + space) / (size + space), 6)))


def contact_array(drawing: Drawing, span: Rect, enclosure: float, along_x: bool = True) -> list[Rect]:
    """Contacts at the kit's pitch along span, centred, as many as fit with enclosure from both ends; at least one."""
    kit = drawing.kit
    size, space, grid = kit.rule("contact_size"), kit.rule("contact_space"), kit.grid
    x, y = span.center
    length, along, across = (span.width, x, y) if along_x else (span.height, y, x)
    count = contact_count(kit, length, enclosure)

    # corner of the first contact on grid, so that all are
    extent = count * size + (count - 1) * space
    first = snap(along - extent / 2, grid)
    side = snap(across - size / 2, grid)
    cuts = []
    for i in range(count):
        low = first + i * (size + space)
        if along_x:
            cuts.append(drawing.rect("contact", Rect(low, side, low + size, side + size)))
        else:
            cuts.append(drawing.rect("contact", Rect(side, low, side + size, low + size)))
    return cuts


# taps

def substrate_tap(drawing: Drawing, rect: Rect, implant_rect: Rect | None = None) -> Rect:
    """A p tap on the substrate over rect, with one contact row and a local pad."""
    kit, rule = drawing.kit, drawing.kit.rule
    for role in kit.wiring["tap_layers"]:
        drawing.rect(role, rect)
    drawing.rect("p_implant", implant_rect or rect.grown(rule("implant_enclosure")))
    cuts = contact_array(drawing, rect, rule("diffusion_contact_enclosure"))
    return local_pad(drawing, Rect(cuts[0].x0, cuts[0].y0, cuts[-1].x1, cuts[-1].y1))


# wires and pins

def pin(drawing: Drawing, metal: str, name: str, rect: Rect) -> None:
    """Port label on metal: the pin shape where the kit has one, and the text."""
    drawing.pins.append((metal, name, rect))
    if f"{metal}_pin" in drawing.kit.layers:
        drawing.rect(f"{metal}_pin", rect)
    x, y = rect.center
    drawing.label(f"{metal}_label", name, x, y)
