"""Tiles of storage_cell instances, one for each way the array abuts the pair."""

from __future__ import annotations

from dataclasses import dataclass

from ..draw import Drawing, Rect, pin
from ..kits import Kit
from . import storage_cell


@dataclass(frozen=True)
class Tiling:
    columns: int
    rows: int
    # columns and rows whose pairs are mirrored in x or in y
    mirrored_columns: tuple[int, ...] = ()
    mirrored_rows: tuple[int, ...] = ()
    about: str = ""


TILINGS = {
    "storage_tile": Tiling(3, 3, about="translation along the bitline and across the word lines"),
    "storage_tile_mirrored": Tiling(2, 3, mirrored_rows=(1,),
                                    about="the middle row mirrored in y, so that both upper edges and "
                                          "both lower edges meet once"),
    "storage_row_mirrored": Tiling(3, 1, mirrored_columns=(1,),
                                   about="the middle pair mirrored in x, so that plate meets plate and "
                                         "tap meets tap once"),
}


def ports(tiling: Tiling) -> list[str]:
    """One bitline a row, two word lines a column, and the plate and substrate of all pairs."""
    return ([f"BL{row}" for row in range(tiling.rows)]
            + [f"WL{line}" for line in range(2 * tiling.columns)] + ["PLATE", "VSS"])


def nets(column: int, row: int) -> dict[str, str]:
    """Tile nets of the pair at (column, row), by storage_cell port."""
    return {"BL": f"BL{row}", "WL0": f"WL{2 * column}", "WL1": f"WL{2 * column + 1}",
            "PLATE": "PLATE", "VSS": "VSS"}


def draw(kit: Kit, name: str) -> Drawing:
    tiling = TILINGS[name]
    pair = storage_cell.draw(kit)
    g = storage_cell.geometry(kit)
    pitch, height = g["right"] - g["left"], g["top"]
    d = Drawing(kit, name)
    labelled = set()
    for row in range(tiling.rows):
        for column in range(tiling.columns):
            mirror_x, mirror_y = column in tiling.mirrored_columns, row in tiling.mirrored_rows
            x = column * pitch + (g["right"] if mirror_x else -g["left"])
            y = (row + 1) * height if mirror_y else row * height
            trans = d.place(pair, x, y, mirror_x, mirror_y)

            # every piece of plate and substrate carries its label, the rest one label a net
            for metal, port, rect in pair.pins:
                net = nets(column, row)[port]
                if net in labelled and port not in ("PLATE", "VSS"):
                    continue
                labelled.add(net)
                pin(d, metal, net, rect.transformed(trans))
    d.boundary(Rect(0.0, 0.0, tiling.columns * pitch, tiling.rows * height))
    return d


def netlist(kit: Kit, name: str) -> str:
    """SPICE schematic of the tile, written from the same tiling as its layout."""
    tiling = TILINGS[name]
    lines = [f"* {name} for kit {kit.name}, written by motif_ram.cells.storage_tile: {tiling.about}",
             f".subckt {name} {' '.join(ports(tiling))}"]
    for row in range(tiling.rows):
        for column in range(tiling.columns):
            connected = nets(column, row)
            lines.append(f"Xpair_{column}_{row} {' '.join(connected[port] for port in storage_cell.PORTS)} "
                         f"{storage_cell.NAME}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
