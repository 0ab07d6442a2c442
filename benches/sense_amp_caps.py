"""Latch-node and bitline-terminal capacitance of the sense amplifier at one corner, schematic against extracted."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import strip_track  # noqa: E402
from motif_ram import kits, simulation  # noqa: E402
from motif_ram.simulation import BenchError, capacitance, femtofarads, print_figures, small_signal, subcircuit  # noqa: E402

CELL = "sense_amp"
OPEN_CELL = "sense_amp_open"
# inner nodes that become ports so that sources reach them
INNER = ("LATCH_LEFT", "LATCH_RIGHT", "TAIL")
PROBED = ("LATCH_LEFT", "LATCH_RIGHT", "BLL", "BLR")
LATCH = ("LATCH_LEFT", "LATCH_RIGHT")
# nets that swing while the latch decides
SWITCHING = ("TAIL", "SENSE_SMALL", "SENSE_LARGE", "PRE_B", "EQ", "WE")
# bitline tracks of the other slices of a sense strip, plain wires that we hold at the precharge level
TRACK = re.compile(r"^BL[LR]_[0-9]+$", re.IGNORECASE)
# the plan's targets for the extracted amplifier at every corner
RATIO_LIMIT = 1.4
DIFFERENCE_LIMIT_PCT = 2.0
IMBALANCE_LIMIT_FF = 0.025


def limits_path(kit_name: str) -> Path:
    return ROOT / "signoff" / f"ram_{kit_name}.limits.toml"


def spec_corner(kit_name: str, name: str, path: Path | None = None) -> dict:
    """One corner of the specification, with its process, vdd and temperature checked."""
    path = Path(path or limits_path(kit_name))
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"cannot read {path.name}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path.name}: {error}") from None
    found = [corner for corner in table.get("corner", []) if isinstance(corner, dict) and corner.get("name") == name]
    if len(found) != 1:
        raise BenchError(f"{path.name} has {len(found)} corners {name}, not one")
    corner = found[0]
    if not isinstance(corner.get("process"), str):
        raise BenchError(f"{path.name}: corner {name} has no process")
    for key in ("vdd", "temp"):
        value = corner.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path.name}: corner {name} has no number {key}")
    return corner


def precharged(kit_name: str, corner: str) -> float:
    """Bitline level after precharge at a corner, in V."""
    return strip_track.corner_levels(kit_name, corner)[0]


def tracks(ports: list[str]) -> list[str]:
    """The ports that are bitline tracks of other slices."""
    return [port for port in ports if TRACK.match(port)]


def opened(text: str, wiring: bool = True) -> str:
    """The cell under another name with the inner nodes as ports, with or without its wiring capacitors."""
    ports, body = subcircuit(text, CELL)
    nets = {token.lower() for line in body for token in line.split()[1:]}
    for node in INNER:
        if node.lower() not in nets:
            raise BenchError(f"{CELL} has no node {node}")
    if not wiring:
        body = [line for line in body if not line.upper().startswith("C")]
    return "\n".join([f".subckt {OPEN_CELL} {' '.join(ports + list(INNER))}", *body, f".ends {OPEN_CELL}"]) + "\n"


def capacitors(text: str) -> list[tuple[str, str, float]]:
    """Each capacitor of the cell as its two nets and its value in fF."""
    _, body = subcircuit(text, CELL)
    found = []
    for line in body:
        if not line.upper().startswith("C"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise BenchError(f"cannot read the capacitor line '{line}'")
        found.append((fields[1], fields[2], femtofarads(fields[3])))
    return found


def wiring_sum(text: str, net: str) -> float:
    """Sum in fF of the netlist's capacitors that touch net."""
    touching = [value for first, second, value in capacitors(text) if net.lower() in (first.lower(), second.lower())]
    if not touching:
        raise BenchError(f"no capacitor touches {net}")
    return sum(touching)


def between(text: str, net: str, node: str) -> float:
    """Sum in fF of the netlist's capacitors from net to node."""
    pair = {net.lower(), node.lower()}
    return sum(value for first, second, value in capacitors(text) if {first.lower(), second.lower()} == pair)


def couplings(text: str, nets=SWITCHING) -> list[tuple[str, float, float]]:
    """Each net's capacitance in fF to the left and the right latch node, from the netlist's capacitors.

    A net that touches neither node couples by zero, but each net must be in the netlist.
    """
    ports, body = subcircuit(text, CELL)
    known = {port.lower() for port in ports}
    known |= {token.lower() for line in body for token in line.split()[1:] if "=" not in token}
    for net in (*LATCH, *nets):
        if net.lower() not in known:
            raise BenchError(f"{CELL} has no net {net}")
    left, right = LATCH
    return [(net, between(text, net, left), between(text, net, right)) for net in nets]


def imbalance(found: list[tuple[str, float, float]]) -> float:
    """Sum of the couplings into the left latch node less the sum into the right, in fF."""
    return sum(left - right for _, left, right in found)


def ratio(extracted: float, devices: float) -> float:
    """A node's capacitance as extracted over its devices' alone."""
    if not devices > 0 or not extracted > 0:
        raise BenchError(f"capacitances {extracted:g} and {devices:g} fF are not both positive")
    return extracted / devices


def difference_pct(left: float, right: float) -> float:
    """The left node's capacitance less the right's, in percent of their mean."""
    if not left > 0 or not right > 0:
        raise BenchError(f"capacitances {left:g} and {right:g} fF are not both positive")
    return 200 * (left - right) / (left + right)


def within(value: float, limit: float) -> bool:
    """Whether value lies within limit in magnitude; a value that is not a number does not."""
    return math.isfinite(value) and abs(value) <= limit


def deck(kit: kits.Kit, corner: dict, name: str, text: str, bitline: float) -> simulation.Deck:
    """Each probed node in its own instance: the transfer state, precharge released, tails off,
    the transfer gate on VR, latch nodes and tail at VDD and the bitlines at their precharge level.
    Bitline tracks of other slices stay on the precharge-level source."""
    vdd = corner["vdd"]
    d = simulation.Deck(f"sense_amp node capacitance, {name}, {kit.name} {corner['name']}", kit, corner["process"],
                        corner["temp"])
    d.add(f".include {name}_cell.spice")
    d.add(f"Vvdd vdd 0 {vdd:g}")
    d.add(f"Vbitline bitline 0 {bitline:g}")
    d.add(f"Vreference reference 0 {kit.column['reference_voltage']:g}")
    ports, _ = subcircuit(text, OPEN_CELL)
    levels = {"LATCH_LEFT": vdd, "LATCH_RIGHT": vdd, "BLL": bitline, "BLR": bitline}
    for probe in PROBED:
        # DIN_B, RESET and SET are ports once the data path is a cell of its own
        nodes = {"BLL": "bitline", "BLR": "bitline", "PRE": "0", "EQ": "0", "SENSE_SMALL": "0", "SENSE_LARGE": "0",
                 "WE": "0", "DIN": "0", "DIN_B": "vdd", "VR": "reference", "VDD": "vdd", "VSS": "0",
                 "DOUT": f"dout_{probe.lower()}", "RESET": f"reset_{probe.lower()}", "SET": f"set_{probe.lower()}",
                 "LATCH_LEFT": "vdd", "LATCH_RIGHT": "vdd", "TAIL": "vdd"}
        nodes.update({track.upper(): "bitline" for track in tracks(ports)})
        unknown = [port for port in ports if port.upper() not in nodes]
        if unknown:
            raise BenchError(f"{name}: the deck has no level for the ports {' '.join(unknown)}")
        node = f"probe_{probe.lower()}"
        nodes[probe] = node
        d.add(f"V{node} {node} 0 DC {levels[probe]:g} AC 1")
        d.add(f"X{probe.lower()} {' '.join(nodes[port.upper()] for port in ports)} {OPEN_CELL}")
        d.report(f"{probe.lower()}_ff", capacitance(f"v{node}"), small_signal())
    return d


def measure(kit_name: str, corner_name: str, schematic: Path, extracted: Path, work: Path):
    kit = kits.load(kit_name)
    corner = spec_corner(kit_name, corner_name)
    bitline = precharged(kit_name, corner_name)
    work.mkdir(parents=True, exist_ok=True)
    simulation.write_spiceinit(kit, work)
    try:
        texts = {"schematic": schematic.read_text(), "extracted": extracted.read_text()}
    except OSError as error:
        raise BenchError(f"cannot read a netlist: {error}") from None
    coupled = couplings(texts["extracted"])
    cells = {"schematic": opened(texts["schematic"]), "extracted": opened(texts["extracted"]),
             "devices": opened(texts["extracted"], wiring=False)}
    for name, text in cells.items():
        (work / f"{name}_cell.spice").write_text(text)
    results = simulation.run_decks({name: deck(kit, corner, name, text, bitline) for name, text in cells.items()},
                                   work, 1)

    # node capacitances
    figures = []
    for probe in PROBED:
        key = f"{probe.lower()}_ff"
        for name in cells:
            figures.append((f"{probe.lower()}_{name}_ff", results[name][key]))
        figures.append((f"{probe.lower()}_wiring_ff", wiring_sum(texts["extracted"], probe)))

    # latch nodes against their devices and each other
    extracted_ff = {node: results["extracted"][f"{node.lower()}_ff"] for node in LATCH}
    for node in LATCH:
        figures.append((f"{node.lower()}_ratio", ratio(extracted_ff[node], results["devices"][f"{node.lower()}_ff"])))
    figures.append(("latch_difference_pct", difference_pct(*extracted_ff.values())))

    # couplings of the switching nets
    for net, left, right in coupled:
        figures += [(f"{net.lower()}_latch_left_ff", left), (f"{net.lower()}_latch_right_ff", right)]
    figures.append(("coupling_imbalance_ff", imbalance(coupled)))
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True, help="a corner of the specification")
    parser.add_argument("--schematic", required=True, type=Path)
    parser.add_argument("--extracted", required=True, type=Path)
    parser.add_argument("--work", required=True, type=Path)
    args = parser.parse_args(argv)
    print(f"sense_amp_caps: {args.kit} at {args.corner}")
    return print_figures("sense_amp_caps",
                         lambda: measure(args.kit, args.corner, args.schematic, args.extracted, args.work))


if __name__ == "__main__":
    sys.exit(main())
