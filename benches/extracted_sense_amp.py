"""Rerun a column bench's decks at one corner with the extracted sense_amp in place of its schematic."""

from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.sense_amp_caps import precharged, spec_corner, tracks  # noqa: E402
from motif_ram.simulation import BenchError, ERROR_PATTERNS, subcircuit  # noqa: E402

CELL = "sense_amp"
HEADER = re.compile(rf"^\.subckt[ \t]+{CELL}\b[^\n]*(?:\n\+[^\n]*)*", re.IGNORECASE | re.MULTILINE)
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
RUN_HEADER = re.compile(rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C\b")
ASSIGNMENT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
# the plan's target for the offset of the margin bench without mismatch, at every corner
OFFSET_LIMIT_MV = 3.0


def swap(cells: str, extracted: str, quiet: float | None = None) -> str:
    """cells with the subcircuit of the sense amplifier replaced by the extracted one.

    Bitline tracks of other slices leave the port list, each on a DC source at the level quiet inside the cell,
    so that the bench's instance and its probes of inner nets stay as they are.
    """
    pattern = re.compile(rf"^\.subckt[ \t]+{CELL}\b.*?^\.ends\b[^\n]*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(cells)
    if len(found) != 1:
        raise BenchError(f"the bench's cells hold {len(found)} subcircuits {CELL}, not one")
    replacement = pattern.findall(extracted)
    if len(replacement) != 1:
        raise BenchError(f"the extracted netlist holds {len(replacement)} subcircuits {CELL}, not one")
    ports = subcircuit(replacement[0], CELL)[0]
    quiet_tracks = tracks(ports)
    kept = [port for port in ports if port not in quiet_tracks]
    if [p.upper() for p in subcircuit(found[0], CELL)[0]] != [p.upper() for p in kept]:
        raise BenchError("the extracted sense_amp has other ports than its schematic")
    if len({track.upper() for track in quiet_tracks}) != len(quiet_tracks):
        raise BenchError("the extracted sense_amp names a bitline track twice")
    block = replacement[0]
    if quiet_tracks:
        if quiet is None:
            raise BenchError(f"the extracted sense_amp has the bitline tracks {' '.join(quiet_tracks)} "
                             "and no quiet level to hold them at")
        sources = [f"Vquiet_{track.lower()} {track} 0 DC {quiet:g}" for track in quiet_tracks]
        block = HEADER.sub(lambda _: "\n".join([f".subckt {CELL} {' '.join(kept)}", *sources]), block, count=1)
    return cells.replace(found[0], block)


def check_corner(deck: str, corner: dict):
    """Fail unless a run's deck was written for the corner's process, supply and temperature."""
    header = RUN_HEADER.match(deck)
    if not header:
        raise BenchError("the run's deck does not start with the sign-off's '* run at' line")
    process, vdd, temperature = header.group(1), float(header.group(2)), float(header.group(3))
    if (process != corner["process"] or not math.isclose(vdd, corner["vdd"])
            or not math.isclose(temperature, corner["temp"])):
        raise BenchError(f"the run is at {process}, {vdd:g} V and {temperature:g} C, not at corner {corner['name']} "
                         f"({corner['process']}, {corner['vdd']:g} V and {corner['temp']:g} C)")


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


def offset(found: dict[str, list[float]]) -> float:
    """The one latch offset in mV of a margin run."""
    values = found.get("offset_mv", [])
    if len(values) != 1:
        raise BenchError(f"the margin run printed offset_mv {len(values)} times, not once")
    return values[0]


def rerun(point: Path, extracted: Path, work: Path, corner: dict, quiet: float) -> tuple[dict, dict]:
    """Copy one run folder of signoff sim at corner, swap the cell and run its deck, with any bitline
    tracks of other slices at quiet; returns the figures of the schematic run and of the swapped one."""
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (point / name).is_file():
            raise BenchError(f"{point} has no {name}")
    check_corner((point / "run.sp").read_text(), corner)
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(point, work)
    (work / "cells.spice").write_text(swap((point / "cells.spice").read_text(), extracted.read_text(), quiet))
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
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True, help="the corner of the runs, from the specification")
    parser.add_argument("--runs", required=True, type=Path, help="folder of one bench's points from signoff sim")
    parser.add_argument("--extracted", required=True, type=Path)
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--figures", nargs="+", required=True, help="figures to print")
    parser.add_argument("--points", default="*", help="glob of the run folders to rerun, all by default")
    args = parser.parse_args(argv)
    try:
        corner = spec_corner(args.kit, args.corner)
        quiet = precharged(args.kit, args.corner)
        points = sorted(p for p in args.runs.glob(args.points) if p.is_dir())
        if not points:
            raise BenchError(f"{args.runs} holds no run")
        for point in points:
            schematic, extracted = rerun(point, args.extracted, args.work / point.name, corner, quiet)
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
