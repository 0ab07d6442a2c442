"""Write the GDS of every drawn cell for one kit, and the schematics that come from the same data."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import kits
from .cells import CELLS, NETLISTS


def build(kit_name: str, out: Path, spice: Path | None = None) -> dict[str, float]:
    kit = kits.load(kit_name)
    kits.pdk_path(kit)
    out.mkdir(parents=True, exist_ok=True)
    areas = {}
    for name, draw in CELLS.items():
        drawing = draw(kit)
        drawing.write(out / f"{name}.gds")
        areas[name] = drawing.area_um2()
    if spice is not None:
        spice.mkdir(parents=True, exist_ok=True)
        for name, netlist in NETLISTS.items():
            (spice / f"{name}.spice").write_text(netlist(kit))
    return areas


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m motif_ram.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True, type=Path, help="folder for the GDS")
    parser.add_argument("--spice", type=Path, help="folder for the schematics written from layout data")
    args = parser.parse_args(argv)
    try:
        areas = build(args.kit, args.out, args.spice)
    except kits.KitError as error:
        print(f"motif_ram.build: {error}", file=sys.stderr)
        return 2
    for name, area in areas.items():
        print(f"{args.kit} {name}: {area:.3f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
