"""Write the GDS of every drawn cell for one kit."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import kits
from .cells import CELLS


def build(kit_name: str, out: Path) -> dict[str, float]:
    kit = kits.load(kit_name)
    kits.pdk_path(kit)
    out.mkdir(parents=True, exist_ok=True)
    areas = {}
    for name, module in CELLS.items():
        drawing = module.draw(kit)
        drawing.write(out / f"{name}.gds")
        areas[name] = drawing.area_um2()
    return areas


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m motif_ram.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        areas = build(args.kit, args.out)
    except kits.KitError as error:
        print(f"motif_ram.build: {error}", file=sys.stderr)
        return 2
    for name, area in areas.items():
        print(f"{args.kit} {name}: {area:.3f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
