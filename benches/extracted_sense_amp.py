"""Rerun a column bench's decks with the extracted sense_amp in place of its schematic."""

from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from motif_ram.simulation import BenchError, ERROR_PATTERNS, subcircuit  # noqa: E402

CELL = "sense_amp"
ASSIGNMENT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$")


def swap(cells: str, extracted: str) -> str:
    """cells with the subcircuit of the sense amplifier replaced by the extracted one."""
    pattern = re.compile(rf"^\.subckt[ \t]+{CELL}\b.*?^\.ends\b[^\n]*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(cells)
    if len(found) != 1:
        raise BenchError(f"the bench's cells hold {len(found)} subcircuits {CELL}, not one")
    replacement = pattern.findall(extracted)
    if len(replacement) != 1:
        raise BenchError(f"the extracted netlist holds {len(replacement)} subcircuits {CELL}, not one")
    if ([p.upper() for p in subcircuit(found[0], CELL)[0]]
            != [p.upper() for p in subcircuit(replacement[0], CELL)[0]]):
        raise BenchError("the extracted sense_amp has other ports than its schematic")
    return cells.replace(found[0], replacement[0])


def figures(log: str) -> dict[str, list[float]]:
    """Every name = value line of a run's log, in order, after checking it for ngspice errors."""
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise BenchError(f"ngspice reported an error: {line.strip()}")
    found: dict[str, list[float]] = {}
    for line in log.splitlines():
        if not ASSIGNMENT.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"cannot read the figure line '{line.strip()}'")
        found.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise BenchError("the log holds no figure")
    return found


def rerun(point: Path, extracted: Path, work: Path) -> tuple[dict, dict]:
    """Copy one run folder of signoff sim, swap the cell and run its deck; returns the figures
    of the schematic run and of the swapped one."""
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (point / name).is_file():
            raise BenchError(f"{point} has no {name}")
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(point, work)
    (work / "cells.spice").write_text(swap((point / "cells.spice").read_text(), extracted.read_text()))
    # signoff keeps the init file of its runs, which loads the kit's device models, beside spec/;
    # ngspice reads it from the folder it starts in
    init = point.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"{init.parent} has no .spiceinit")
    shutil.copy(init, work / ".spiceinit")
    log = work / "run.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdin=subprocess.DEVNULL, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"ngspice exited with status {status}, see {log}")
    return figures((point / "run.log").read_text()), figures(log.read_text())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, type=Path, help="folder of one bench's points from signoff sim")
    parser.add_argument("--extracted", required=True, type=Path)
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--figures", nargs="+", required=True, help="figures to print")
    parser.add_argument("--points", default="*", help="glob of the run folders to rerun, all by default")
    args = parser.parse_args(argv)
    try:
        points = sorted(p for p in args.runs.glob(args.points) if p.is_dir())
        if not points:
            raise BenchError(f"{args.runs} holds no run")
        for point in points:
            schematic, extracted = rerun(point, args.extracted, args.work / point.name)
            for name in args.figures:
                if name not in schematic or name not in extracted:
                    raise BenchError(f"{point.name}: figure {name} missing")
                if len(schematic[name]) != len(extracted[name]):
                    raise BenchError(f"{point.name}: figure {name} printed {len(schematic[name])} times on the "
                                     f"schematic and {len(extracted[name])} times extracted")
                for index, (before, after) in enumerate(zip(schematic[name], extracted[name])):
                    print(f"{point.name} {name}[{index}]: schematic {before:.4g}, extracted {after:.4g}")
    except (BenchError, OSError) as error:
        print(f"extracted_sense_amp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
