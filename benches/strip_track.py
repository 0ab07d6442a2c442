"""Capacitance per um of a bitline track in the sense strip, and the bitline budget it leaves."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from motif_ram import kits, simulation  # noqa: E402
from motif_ram.cells import sense_amp, storage_cell  # noqa: E402
from motif_ram.draw import Drawing, Rect, pin  # noqa: E402
from motif_ram.simulation import BenchError, capacitance, femtofarads, netlist_value, print_figures, small_signal, subcircuit  # noqa: E402

LENGTHS = (20.0, 40.0)
SHIELD, PLANE = "SHIELD", "PLANE"
SUBSTRATE = ("untied_substrate", "0")
# lines from the bottom, and the lines measured
ARRANGEMENTS = {
    # one track between two shields, on the strip metal at the strip's pitch
    "shielded": (SHIELD, "T", SHIELD),
    # the strip as built
    "strip": (SHIELD, "L", "R", SHIELD),
    # a wire on the bitline metal between neighbours at minimum space, over the local metal
    "terminal": (SHIELD, "T", SHIELD),
}
MEASURED = {"shielded": ("T",), "strip": ("L", "R"), "terminal": ("T",)}
PARTS = ("plane", "shield", "neighbour", "substrate")

# bitline precharge level and stored 1 of the read bench at each corner, in V
# (design note Column, section Results)
LEVELS = {
    "sky130": {"tt": (0.639, 0.663), "ss_cold": (0.573, 0.597), "ff_hot": (0.695, 0.723)},
    "sg13g2": {"tt": (0.619, 0.602), "ss_cold": (0.528, 0.497), "ff_hot": (0.703, 0.694)},
}
CONTROLS = ("PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "DIN", "VR")
# the amplifier's outputs to data_io, each left on a node of its own
OUTPUTS = ("RESET", "SET")
WORD_LINE = re.compile(r"(WLL|WLR)\[\d+\]|DWL|DWR", re.IGNORECASE)
OPEN_CELL = "storage_cell_open"


# test structures
def cell_name(arrangement: str, length: float) -> str:
    return f"track_{arrangement}_{length:g}"


def layers(kit: kits.Kit, arrangement: str) -> tuple[str, str, float]:
    """Metal of the lines, metal of the plane below, and the line pitch."""
    if arrangement == "terminal":
        metal = kit.vertical_metal
        return metal, kit.wiring["local_metal"], kit.rule(f"{metal}_width") + kit.rule(f"{metal}_space")
    return kit.horizontal_metal, kit.vertical_metal, storage_cell.geometry(kit)["top"] / 3


def draw(kit: kits.Kit, arrangement: str, length: float) -> Drawing:
    """Lines of one arrangement from x = 0 to length, the shields joined beyond the left end, over a plane."""
    metal, plane_metal, pitch = layers(kit, arrangement)
    width = kit.rule(f"{metal}_width")
    gap = pitch - width
    names = ARRANGEMENTS[arrangement]
    drawing = Drawing(kit, cell_name(arrangement, length))

    # lines, each net labelled once
    lines = []
    for index, name in enumerate(names):
        y = pitch * (index + 1)
        start = -gap - width if name == SHIELD else 0.0
        line = drawing.rect(metal, Rect(start, y - width / 2, length, y + width / 2))
        lines.append(line)
        if name not in (label for _, label, _ in drawing.pins):
            pin(drawing, metal, name, Rect(length / 2 - width, line.y0, length / 2 + width, line.y1))

    # The strap that joins the shields is the same at both lengths, so it drops out of the difference.
    shields = [line for line, name in zip(lines, names) if name == SHIELD]
    drawing.rect(metal, Rect(-gap - width, shields[0].y0, -gap, shields[-1].y1))

    # plane under everything
    outline = Rect(-gap - width - pitch, 0.0, length + pitch, pitch * (len(names) + 1))
    drawing.rect(plane_metal, outline)
    corner = kit.rule(f"{plane_metal}_width")
    pin(drawing, plane_metal, PLANE, Rect(outline.x0, outline.y0, outline.x0 + corner, outline.y0 + corner))
    return drawing


def ports(arrangement: str) -> list[str]:
    return list(dict.fromkeys(ARRANGEMENTS[arrangement])) + [PLANE]


def schematic(arrangement: str, length: float) -> str:
    """The cell's ports and no device."""
    name = cell_name(arrangement, length)
    return f"* {name}, wires only\n.subckt {name} {' '.join(ports(arrangement))}\n.ends {name}\n"


def configuration(kit: kits.Kit, folder: Path) -> str:
    """A sign-off configuration that lists only the test cells, with paths from the project's root."""
    folder = Path(folder).resolve().relative_to(ROOT)
    lines = ["# strip track test structures, for signoff extract only",
             f'include = "signoff/ram_{kit.name}.limits.toml"', f'name = "strip_track_{kit.name}"']
    for arrangement in ARRANGEMENTS:
        for length in LENGTHS:
            name = cell_name(arrangement, length)
            lines += ["", "[[cell]]", f'name = "{name}"', f'layout = "{folder}/{name}.gds"',
                      f'schematic = "{folder}/{name}.spice"', f'ports = "{" ".join(ports(arrangement))}"']
    return "\n".join(lines) + "\n"


def write_cells(kit_name: str, folder: Path) -> list[tuple[str, float]]:
    """GDS and schematic of each test cell and the configuration, with the area of each cell."""
    kit = kits.load(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    areas = []
    for arrangement in ARRANGEMENTS:
        for length in LENGTHS:
            name = cell_name(arrangement, length)
            drawing = draw(kit, arrangement, length)
            drawing.write(folder / f"{name}.gds")
            (folder / f"{name}.spice").write_text(schematic(arrangement, length))
            areas.append((f"{name}_area_um2", drawing.area_um2()))
    (folder / "strip_track.toml").write_text(configuration(kit, folder))
    return areas


# extracted netlists
def capacitors(text: str, cell: str) -> list[tuple[str, str, float]]:
    """The capacitors of an extracted cell of wires, as (net, net, fF); any other line fails."""
    _, body = subcircuit(text, cell)
    found = []
    for line in body:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind not in "CR" or len(fields) != 4:
            raise BenchError(f"{cell}: cannot read the line '{line}'")
        if kind == "C":
            found.append((fields[1], fields[2], femtofarads(fields[3])))
        else:
            netlist_value(fields[3])
    return found


def part_of(net: str, measured: str) -> str:
    if net.upper() == PLANE:
        return "plane"
    if net.upper() == SHIELD:
        return "shield"
    if net.lower() in SUBSTRATE:
        return "substrate"
    if net.upper() in ("T", "L", "R") and net.upper() != measured.upper():
        return "neighbour"
    raise BenchError(f"a capacitor joins {measured} to {net}, which is no labelled net")


def parts(found: list[tuple[str, str, float]], net: str) -> dict[str, float]:
    """Capacitance in fF from net to each part around it."""
    totals: dict[str, float] = {}
    for first, second, value in found:
        ends = (first.upper(), second.upper())
        if net.upper() not in ends or ends[0] == ends[1]:
            continue
        other = second if ends[0] == net.upper() else first
        part = part_of(other, net)
        totals[part] = totals.get(part, 0.0) + value
    if not totals:
        raise BenchError(f"no capacitor touches {net}")
    return totals


def per_um(short: dict[str, float], long: dict[str, float], lengths=LENGTHS) -> dict[str, float]:
    """Capacitance per um of each part and in total from two lengths, in fF/um; the ends cancel."""
    if set(short) != set(long):
        raise BenchError(f"the {lengths[0]:g} um line has the parts {sorted(short)}, "
                         f"the {lengths[1]:g} um line {sorted(long)}")
    span = lengths[1] - lengths[0]
    figures = {part: (long[part] - short[part]) / span for part in short}
    figures["total"] = sum(figures.values())
    if figures["total"] <= 0:
        raise BenchError(f"capacitance per um {figures['total']:g} fF/um is not positive")
    return figures


def greatest(values: dict[str, float]) -> str:
    """The key of the largest value; the first of equals."""
    if not values:
        raise BenchError("nothing to choose from")
    return max(values, key=lambda key: (values[key], -list(values).index(key)))


def least(values: dict[str, float]) -> str:
    """The key of the smallest value; the first of equals."""
    return greatest({key: -value for key, value in values.items()})


def track_figures(netlists: Path) -> dict[str, dict[str, float]]:
    """Per-um parts of each arrangement; the strip's is the worse of its two bitlines."""
    figures = {}
    for arrangement in ARRANGEMENTS:
        texts = {}
        for length in LENGTHS:
            name = cell_name(arrangement, length)
            path = Path(netlists) / f"{name}.spice"
            try:
                texts[length] = capacitors(path.read_text(), name)
            except OSError as error:
                raise BenchError(f"cannot read {path}: {error.strerror}") from None
        lines = {net: per_um(parts(texts[LENGTHS[0]], net), parts(texts[LENGTHS[1]], net))
                 for net in MEASURED[arrangement]}
        totals = {net: lines[net]["total"] for net in lines}
        figures[arrangement] = lines[greatest(totals)]
    return figures


# schematic column
def instance_line(netlist: str, cell: str, label: str, nodes: dict[str, str]) -> str:
    """An instance with each port on its node by name and every word line on VWLL."""
    cell_ports, _ = subcircuit(netlist, cell)
    connections = []
    for port in cell_ports:
        if WORD_LINE.fullmatch(port):
            connections.append("vwll")
        elif port.upper() in nodes:
            connections.append(nodes[port.upper()])
        else:
            raise BenchError(f"{cell} port {port} has no node in this deck")
    return f"X{label} {' '.join(connections)} {cell}"


def open_cell(netlist: str) -> str:
    """storage_cell under another name with SN1 as a port, so that a source reaches it."""
    cell_ports, body = subcircuit(netlist, "storage_cell")
    if "SN1" not in {token.upper() for line in body for token in line.split()[1:]}:
        raise BenchError("storage_cell has no node SN1")
    return "\n".join([f".subckt {OPEN_CELL} {' '.join(cell_ports)} SN1", *body, f".ends {OPEN_CELL}"]) + "\n"


def corners(kit: kits.Kit) -> list[dict]:
    table = tomllib.loads((ROOT / "signoff" / f"ram_{kit.name}.limits.toml").read_text())
    found = table.get("corner", [])
    if not found:
        raise BenchError(f"ram_{kit.name}.limits.toml has no corner")
    return found


def ratio_limit(kit: kits.Kit) -> float:
    table = tomllib.loads((ROOT / "signoff" / f"ram_{kit.name}.limits.toml").read_text())
    for row in table.get("spec", []):
        if row.get("name") == "bitline_ratio" and "max" in row:
            return float(row["max"])
    raise BenchError(f"ram_{kit.name}.limits.toml has no bitline_ratio row with a max")


def corner_levels(kit_name: str, corner: str) -> tuple[float, float]:
    """Bitline level and stored 1 in V of the read bench at a corner."""
    try:
        return LEVELS[kit_name][corner]
    except KeyError:
        raise BenchError(f"{kit_name}: no bitline level for corner {corner}") from None


def column_deck(kit: kits.Kit, corner: dict, column: str, level: float, stored_one: float) -> simulation.Deck:
    """The left bitline of the column and the amplifier alone with the transfer gates off, as in the
    read bench's ratio probe, and one storage node at 0, the bitline level and the stored 1."""
    params = corner["params"]
    supplies = {"vdd": corner["vdd"], "vpp": params["vpp"], "vwll": params["vwll"]}
    deck = simulation.Deck(f"bitline and storage capacitance, {kit.name} {corner['name']}", kit,
                           corner["process"], corner["temp"])
    deck.add(".include column.spice")
    deck.add(f".include {OPEN_CELL}.spice")
    for name, value in supplies.items():
        deck.add(f"V{name} {name} 0 {value:g}")
    deck.add(f"Vplate plate 0 {supplies[kit.storage_cell['plate_supply']]:g}")
    for name in CONTROLS:
        deck.add(f"V{name.lower()} {name.lower()} 0 0")
    # DIN_B at VDD, where data_io holds it with DIN at 0
    deck.add(f"Vdin_b din_b 0 {supplies['vdd']:g}")
    deck.add(f"Vlevel level 0 {level:g}")
    nodes = {"VDD": "vdd", "VSS": "0", "VWLL": "vwll", "PLATE": "plate", "BLR": "level",
             "DIN_B": "din_b", **{name: name.lower() for name in CONTROLS}}

    # whole left bitline, and the amplifier's terminal alone
    deck.add(f"Vcolumn_bitline column_bitline 0 DC {level:g} AC 1")
    deck.add(instance_line(column, "column", "column", {**nodes, "BLL": "column_bitline", "DOUT": "column_dout"}))
    deck.report("column_ff", capacitance("vcolumn_bitline"), small_signal())
    deck.add(f"Vamplifier_bitline amplifier_bitline 0 DC {level:g} AC 1")
    outputs = {name: f"amplifier_{name.lower()}" for name in OUTPUTS}
    deck.add(instance_line(column, "sense_amp", "amplifier", {**nodes, "BLL": "amplifier_bitline", **outputs}))
    deck.report("amplifier_ff", capacitance("vamplifier_bitline"), small_signal())

    # storage node, pass devices off
    for name, node_level in (("zero", 0.0), ("bitline", level), ("one", stored_one)):
        deck.add(f"Vsn_{name} sn_{name} 0 DC {node_level:g} AC 1")
        deck.add(f"Xcell_{name} level vwll vwll plate 0 sn_{name} {OPEN_CELL}")
        deck.report(f"storage_{name}_ff", capacitance(f"vsn_{name}"), small_signal())
    return deck


def column_figures(kit: kits.Kit, column_path: Path, work: Path) -> dict[str, dict[str, float]]:
    """Cells, amplifier terminal and storage capacitance in fF at each corner of the specification, the
    storage capacitance averaged over the three levels and at a stored 0 and 1."""
    try:
        column = Path(column_path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {column_path}: {error.strerror}") from None
    work.mkdir(parents=True, exist_ok=True)
    simulation.write_spiceinit(kit, work)
    (work / "column.spice").write_text(column)
    (work / f"{OPEN_CELL}.spice").write_text(open_cell(column))
    decks = {}
    for corner in corners(kit):
        level, stored_one = corner_levels(kit.name, corner["name"])
        decks[corner["name"]] = column_deck(kit, corner, column, level, stored_one)
    results = simulation.run_decks(decks, work, 1)
    figures = {}
    for name, result in results.items():
        storage = [result[f"storage_{level}_ff"] for level in ("zero", "bitline", "one")]
        figures[name] = {"cells_ff": result["column_ff"] - result["amplifier_ff"],
                         "amplifier_ff": result["amplifier_ff"], "storage_ff": sum(storage) / len(storage),
                         "storage_zero_ff": storage[0], "storage_one_ff": storage[-1]}
    return figures


# budget
def wiring(kit: kits.Kit, strip: float, terminal: float) -> dict[str, float]:
    """Riser and spine of one bitline in fF, each one cut between the bitline metal and the strip metal
    with its two pads counted as wire, and on the bitline metal a jog of h/2 for the riser and the
    amplifier's height k h for the spine, from the per-um figures of the strip track and the terminal wire."""
    height = storage_cell.geometry(kit)["top"]
    cut = kit.wiring["route_stack"][0][0]
    size = kit.rule(f"{cut}_size")
    below = size + 2 * kit.rule(f"{cut}_enclosure_below_end")
    above = size + 2 * kit.rule(f"{cut}_enclosure_above_end")
    pads = below * terminal + above * strip
    return {"riser_ff": pads + height / 2 * terminal,
            "spine_ff": pads + sense_amp.slots(kit) * height * terminal}


def largest_area(limit: float, storage: float, fixed: float, strip: float, height: float) -> float:
    """Amplifier area in um2 whose strip run fills the bitline up to limit times the storage capacitance."""
    if storage <= 0 or strip <= 0:
        raise BenchError(f"storage {storage:g} fF and strip {strip:g} fF/um must be positive")
    return height * (limit * storage - fixed) / strip


def ratio(storage: float, fixed: float, strip: float, height: float, area: float) -> float:
    return (fixed + area / height * strip) / storage


def amplifier_area(kit: kits.Kit) -> float:
    """Area of the amplifier as drawn, in um2."""
    return sense_amp.draw(kit).area_um2()


def budget(kit_name: str, netlists: Path, column: Path, work: Path,
           area: float | None = None) -> list[tuple[str, float]]:
    """The budget of one bitline at each corner, with an amplifier of area um2, by default the one drawn."""
    kit = kits.load(kit_name)
    height = storage_cell.geometry(kit)["top"]
    if area is None:
        area = amplifier_area(kit)
    if not (math.isfinite(area) and area > 0):
        raise BenchError(f"amplifier area {area:g} um2 is not positive")
    tracks = track_figures(netlists)
    figures = []
    for arrangement, values in tracks.items():
        figures += [(f"{arrangement}_{part}_ff_per_um", values[part]) for part in (*PARTS, "total") if part in values]
    strip, terminal = tracks["strip"]["total"], tracks["terminal"]["total"]
    limit = ratio_limit(kit)
    # Take the array's share alone, because the table's bitline_wire_capacitance already holds the strip
    # run, the spine and the riser that we add here.
    wire = kit.column["array_wire_capacitance"]
    extra = wiring(kit, strip, terminal)
    run = area / height * strip
    figures += [("array_wire_ff", wire), *extra.items(), ("amplifier_area_um2", area), ("strip_run_ff", run),
                ("bitline_wire_ff", wire + run + sum(extra.values()))]

    areas, ratios = {}, {}
    for corner, values in column_figures(kit, column, work).items():
        fixed = values["cells_ff"] + values["amplifier_ff"] + wire + sum(extra.values())
        areas[corner] = largest_area(limit, values["storage_ff"], fixed, strip, height)
        ratios[corner] = ratio(values["storage_ff"], fixed, strip, height, area)
        figures += [(f"{corner}_{name}", value) for name, value in values.items()]
        figures += [(f"{corner}_schematic_ratio", (values["cells_ff"] + values["amplifier_ff"] + wire)
                     / values["storage_ff"]),
                    (f"{corner}_fixed_ff", fixed), (f"{corner}_limit_ff", limit * values["storage_ff"]),
                    (f"{corner}_strip_ff", limit * values["storage_ff"] - fixed),
                    (f"{corner}_largest_area_um2", areas[corner]), (f"{corner}_ratio", ratios[corner])]
    figures += [("largest_area_um2", areas[least(areas)]), ("worst_ratio", ratios[greatest(ratios)])]
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw the test structures and write their sign-off configuration")
    cells.add_argument("--kit", required=True)
    cells.add_argument("--out", required=True, type=Path)
    measure = commands.add_parser("budget", help="per-um figures of the extracted structures and the budget")
    measure.add_argument("--kit", required=True)
    measure.add_argument("--netlists", required=True, type=Path, help="folder of the extracted test cells")
    measure.add_argument("--column", required=True, type=Path, help="schematic netlist of the column")
    measure.add_argument("--work", required=True, type=Path)
    measure.add_argument("--area", type=float, help="amplifier area in um2 (default the one drawn)")
    args = parser.parse_args(argv)
    if args.command == "cells":
        return print_figures("strip_track", lambda: write_cells(args.kit, args.out))
    return print_figures("strip_track", lambda: budget(args.kit, args.netlists, args.column, args.work, args.area))


if __name__ == "__main__":
    sys.exit(main())
