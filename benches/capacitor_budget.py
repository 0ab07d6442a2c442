"""Bitline ratio against the storage capacitor's length and the amplifier's area."""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "xschem"))

import netlist as xschem_netlist  # noqa: E402
from benches import storage_cap, strip_track  # noqa: E402
from motif_ram import kits  # noqa: E402
from motif_ram.cells import storage_cell  # noqa: E402
from motif_ram.simulation import BenchError, print_figures  # noqa: E402

# capacitor lengths simulated, between which the search interpolates, in um
SAMPLES = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0)
AREAS = (80.0, 100.0, 120.0, 150.0, 200.0)
# under the specification's 15, to leave room for the extraction
TARGET = 14.5
STEP = 0.05
SCHEMATICS = ROOT / "xschem" / "cells"
EPSILON = 1e-9


# lengths
def on_grid(value: float, grid: float) -> bool:
    return abs(value / grid - round(value / grid)) < 1e-6


def at_length(kit: kits.Kit, length: float) -> kits.Kit:
    """The kit with another storage capacitor length; the table on disk stays as it is."""
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
        raise BenchError(f"capacitor length {length!r} is not a number")
    if length <= 0 or not on_grid(length, kit.grid):
        raise BenchError(f"capacitor length {length:g} um is not a positive length on the {kit.grid:g} um grid")
    return dataclasses.replace(kit, storage_cell={**kit.storage_cell, "capacitor_length": float(length)})


def grid_lengths(start: float, stop: float, grid: float) -> list[float]:
    steps = round((stop - start) / grid)
    return [round(start + step * grid, 6) for step in range(steps + 1)]


def round_up(length: float, step: float = STEP) -> float:
    return round(math.ceil(length / step - 1e-6) * step, 6)


def pair(kit: kits.Kit, length: float) -> dict[str, float]:
    """Width along the bitline, height and area of the pair in um and um2."""
    geometry = storage_cell.geometry(at_length(kit, length))
    width = round(geometry["right"] - geometry["left"], 6)
    height = round(geometry["top"], 6)
    return {"width": width, "height": height, "area": width * height}


def array_wire(kit: kits.Kit, length: float) -> float:
    """The kit table's array wire in fF, scaled with the pair's width from the table's length to length."""
    table = pair(kit, kit.storage_cell["capacitor_length"])["width"]
    return kit.column["array_wire_capacitance"] * pair(kit, length)["width"] / table


# schematic column at each length
def schematic_netlist(kit: kits.Kit, cell: str, folder: Path) -> Path:
    """A cell's schematic netlist for the kit as given, written into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with tempfile.TemporaryDirectory(prefix="netlist_", dir=folder) as scratch:
            raw = xschem_netlist.run_xschem(kit, SCHEMATICS / f"{cell}.sch", Path(scratch))
            text = xschem_netlist.clean(raw.read_text(), cell, kit)
    except xschem_netlist.NetlistError as error:
        raise BenchError(f"{cell} at capacitor length {kit.storage_cell['capacitor_length']:g} um: {error}") from None
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path


def length_figures(kit: kits.Kit, length: float, work: Path) -> dict[str, dict[str, float]]:
    """Cells, amplifier terminal and storage capacitance in fF at each corner for one capacitor length."""
    scaled = at_length(kit, length)
    folder = work / f"length_{length:.3f}"
    column = schematic_netlist(scaled, "column", folder)
    return strip_track.column_figures(scaled, column, folder / "sim")


def sample_figures(kit: kits.Kit, lengths, work: Path, jobs: int) -> dict[float, dict[str, dict[str, float]]]:
    """length_figures at each length, two lengths at a time at most."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {length: pool.submit(length_figures, kit, length, work) for length in lengths}
        return {length: future.result() for length, future in futures.items()}


def interpolate(samples: dict[float, float], length: float) -> float:
    """A figure between the two samples around length, on a straight line; no extrapolation."""
    points = sorted(samples.items())
    if len(points) < 2:
        raise BenchError("interpolation needs two samples or more")
    if not all(math.isfinite(value) for _, value in points):
        raise BenchError(f"a sample is not a finite number: {points}")
    if length < points[0][0] - EPSILON or length > points[-1][0] + EPSILON:
        raise BenchError(f"capacitor length {length:g} um lies outside the samples "
                         f"{points[0][0]:g} to {points[-1][0]:g} um")
    for (low, first), (high, second) in zip(points, points[1:]):
        if length <= high + EPSILON:
            return first + (second - first) * (length - low) / (high - low)
    raise BenchError(f"capacitor length {length:g} um not found among the samples")


# budget
def ratios(figures: dict[str, dict[str, float]], wire: float, extra: float, strip: float, height: float,
           area: float) -> dict[str, float]:
    """Bitline ratio at each corner for a column's figures, the array wire, the riser and terminal,
    and an amplifier of area um2 over the strip."""
    found = {}
    for corner, values in figures.items():
        fixed = values["cells_ff"] + values["amplifier_ff"] + wire + extra
        if values["storage_ff"] <= 0:
            raise BenchError(f"{corner}: storage capacitance {values['storage_ff']:g} fF is not positive")
        found[corner] = strip_track.ratio(values["storage_ff"], fixed, strip, height, area)
    return found


def interpolated(samples: dict[float, dict[str, dict[str, float]]], length: float) -> dict[str, dict[str, float]]:
    """Every figure of every corner at length, from the sampled lengths."""
    corners = {tuple(sorted(figures)) for figures in samples.values()}
    if len(corners) != 1:
        raise BenchError(f"the sampled lengths have different corners: {sorted(corners)}")
    result = {}
    for corner in next(iter(corners)):
        names = next(iter(samples.values()))[corner]
        result[corner] = {name: interpolate({at: figures[corner][name] for at, figures in samples.items()}, length)
                          for name in names}
    return result


def shortest_length(table: dict[float, dict[str, float]], limit: float) -> float:
    """The shortest length whose ratio at every corner stays at or under limit."""
    if not table:
        raise BenchError("no length to choose from")
    for length, values in table.items():
        if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
            raise BenchError(f"capacitor length {length:g} um has no finite ratio at every corner: {values}")
    meeting = [length for length, values in table.items() if max(values.values()) <= limit]
    if not meeting:
        lengths = sorted(table)
        raise BenchError(f"no capacitor length from {lengths[0]:g} to {lengths[-1]:g} um keeps the ratio "
                         f"at or under {limit:g}")
    return min(meeting)


def refine(meets, guess: float, grid: float, lowest: float, highest: float) -> float:
    """The length on the grid from guess that meets while one step shorter misses, walking down or up."""
    length = round(guess, 6)
    if meets(length):
        while length - grid >= lowest - EPSILON and meets(round(length - grid, 6)):
            length = round(length - grid, 6)
        return length
    while True:
        length = round(length + grid, 6)
        if length > highest + EPSILON:
            raise BenchError(f"no capacitor length from {guess:g} to {highest:g} um meets")
        if meets(length):
            return length


def budget(kit_name: str, netlists: Path, work: Path, areas=AREAS, target: float = TARGET, samples=SAMPLES,
           jobs: int = 2) -> list[tuple[str, float]]:
    kit = kits.load(kit_name)
    tracks = strip_track.track_figures(netlists)
    strip, terminal = tracks["strip"]["total"], tracks["terminal"]["total"]
    limit = strip_track.ratio_limit(kit)
    if target > limit:
        raise BenchError(f"target ratio {target:g} lies above the specification's {limit:g}")
    extra = sum(strip_track.wiring(kit, strip, terminal).values())
    height = pair(kit, kit.storage_cell["capacitor_length"])["height"]
    figures = [("strip_ff_per_um", strip), ("terminal_ff_per_um", terminal), ("riser_and_spine_ff", extra),
               ("pair_height_um", height), ("limit", limit), ("target", target)]

    # sampled lengths
    lengths = sorted(samples)
    simulated = sample_figures(kit, lengths, work, jobs)
    for length, values in simulated.items():
        figures += [(f"sample_{length:g}_{corner}_{name}", value)
                    for corner, parts in values.items() for name, value in parts.items()]
    sampled = dict(simulated)

    def direct(length: float, area: float) -> dict[str, float]:
        if length not in simulated:
            simulated[length] = length_figures(kit, length, work)
        return ratios(simulated[length], array_wire(kit, length), extra, strip, height, area)

    for area in areas:
        # interpolated between the samples, then confirmed on the grid by simulation
        table = {length: ratios(interpolated(sampled, length), array_wire(kit, length), extra, strip, height, area)
                 for length in grid_lengths(lengths[0], lengths[-1], kit.grid)}
        guess = shortest_length(table, target)
        shortest = refine(lambda length: max(direct(length, area).values()) <= target, guess, kit.grid,
                          lengths[0], lengths[-1])
        length = round_up(shortest)
        at_length_ratios = direct(length, area)
        geometry = pair(kit, length)
        prefix = f"area_{area:g}"
        figures += [(f"{prefix}_interpolated_um", guess), (f"{prefix}_shortest_um", shortest),
                    (f"{prefix}_shortest_worst_ratio", max(direct(shortest, area).values())),
                    (f"{prefix}_length_um", length), (f"{prefix}_pair_width_um", geometry["width"]),
                    (f"{prefix}_pair_area_um2", geometry["area"]), (f"{prefix}_array_wire_ff", array_wire(kit, length))]
        for corner, values in simulated[length].items():
            figures += [(f"{prefix}_{corner}_{name}", values[name])
                        for name in ("storage_ff", "storage_zero_ff", "storage_one_ff")]
            figures.append((f"{prefix}_{corner}_ratio", at_length_ratios[corner]))
    return figures


# extracted cell at another length
def configuration(kit: kits.Kit, folder: Path) -> str:
    """A sign-off configuration that lists only storage_cell from folder, with paths from the project's root."""
    try:
        folder = Path(folder).resolve().relative_to(ROOT)
    except ValueError:
        raise BenchError(f"{folder} lies outside the project, which signoff needs") from None
    return "\n".join([
        "# storage_cell at another capacitor length, for signoff extract only",
        f'include = "signoff/ram_{kit.name}.limits.toml"', f'name = "capacitor_{kit.name}"', "",
        "[[cell]]", f'name = "{storage_cell.NAME}"', f'layout = "{folder}/{storage_cell.NAME}.gds"',
        f'schematic = "{folder}/{storage_cell.NAME}.spice"', f'ports = "{" ".join(storage_cell.PORTS)}"',
        'joined = ["PLATE"]']) + "\n"


def write_cell(kit_name: str, length: float, folder: Path) -> list[tuple[str, float]]:
    """GDS, schematic and sign-off configuration of storage_cell at length."""
    kit = at_length(kits.load(kit_name), length)
    folder.mkdir(parents=True, exist_ok=True)
    drawing = storage_cell.draw(kit)
    drawing.write(folder / f"{storage_cell.NAME}.gds")
    schematic_netlist(kit, storage_cell.NAME, folder)
    (folder / "capacitor.toml").write_text(configuration(kit, folder))
    return [("capacitor_length_um", length), ("area_um2", drawing.area_um2())]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("budget", help="shortest capacitor length for each amplifier area")
    table.add_argument("--kit", required=True)
    table.add_argument("--netlists", required=True, type=Path, help="folder of the extracted strip track cells")
    table.add_argument("--work", required=True, type=Path)
    table.add_argument("--areas", type=float, nargs="+", default=AREAS, help="amplifier areas in um2")
    table.add_argument("--target", type=float, default=TARGET, help="largest ratio at any corner")
    table.add_argument("--samples", type=float, nargs="+", default=SAMPLES, help="lengths simulated, in um")
    table.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    cell = commands.add_parser("cell", help="storage_cell at another length and its sign-off configuration")
    cell.add_argument("--kit", required=True)
    cell.add_argument("--length", required=True, type=float)
    cell.add_argument("--out", required=True, type=Path)
    storage = commands.add_parser("storage", help="benches/storage_cap.py on the extracted cell at another length")
    storage.add_argument("--kit", required=True, choices=sorted(storage_cap.KIT_DECK))
    storage.add_argument("--length", required=True, type=float)
    storage.add_argument("--netlist", required=True, type=Path)
    storage.add_argument("--work", required=True, type=Path)
    storage.add_argument("--stored-one", type=float, help="stored 1 level in V (default per kit)")
    args = parser.parse_args(argv)

    if args.command == "budget":
        return print_figures("capacitor_budget", lambda: budget(args.kit, args.netlists, args.work, args.areas,
                                                                 args.target, args.samples, args.jobs))
    if args.command == "cell":
        return print_figures("capacitor_budget", lambda: write_cell(args.kit, args.length, args.out))

    def measure():
        kit = at_length(kits.load(args.kit), args.length)
        stored_one = args.stored_one if args.stored_one is not None else storage_cap.KIT_DECK[kit.name]["stored_one"]
        return storage_cap.measure(kit, args.netlist, args.work, stored_one, 1)
    return print_figures("capacitor_budget", measure)


if __name__ == "__main__":
    sys.exit(main())
