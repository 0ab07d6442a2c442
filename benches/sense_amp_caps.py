"""Latch-node and bitline-terminal capacitance of the sense amplifier, schematic against extracted."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from motif_ram import kits, simulation  # noqa: E402
from motif_ram.simulation import BenchError, capacitance, print_figures, small_signal, subcircuit  # noqa: E402

CELL = "sense_amp"
OPEN_CELL = "sense_amp_open"
# inner nodes that become ports so that sources reach them
INNER = ("LATCH_LEFT", "LATCH_RIGHT", "TAIL")
PROBED = ("LATCH_LEFT", "LATCH_RIGHT", "BLL", "BLR")
# bitline level after precharge at tt, from the read bench (design note Column, section Results)
PRECHARGED = {"sky130": 0.669, "sg13g2": 0.636}
VALUE = re.compile(r"^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnu]?)F?$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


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


def wiring_sum(text: str, net: str) -> float:
    """Sum in fF of the netlist's capacitors that touch net."""
    _, body = subcircuit(text, CELL)
    total = 0.0
    found = False
    for line in body:
        if not line.upper().startswith("C"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise BenchError(f"cannot read the capacitor line '{line}'")
        if net.lower() not in (fields[1].lower(), fields[2].lower()):
            continue
        match = VALUE.match(fields[3])
        if not match:
            raise BenchError(f"cannot read the value of '{line}'")
        total += float(match.group(1)) * SCALE[match.group(2).lower()] * 1e15
        found = True
    if not found:
        raise BenchError(f"no capacitor touches {net}")
    return total


def deck(kit: kits.Kit, name: str, text: str) -> simulation.Deck:
    """Each probed node in its own instance: the transfer state, precharge released, tails off,
    the transfer gate on VR, latch nodes and tail at VDD and the bitlines at their precharge level."""
    vdd = kit.supplies["vdd"]
    d = simulation.Deck(f"sense_amp node capacitance, {name}, {kit.name} tt", kit, "tt", 27)
    d.add(f".include {name}_cell.spice")
    d.add(f"Vvdd vdd 0 {vdd:g}")
    d.add(f"Vbitline bitline 0 {PRECHARGED[kit.name]:g}")
    d.add(f"Vreference reference 0 {kit.column['reference_voltage']:g}")
    ports, _ = subcircuit(text, OPEN_CELL)
    levels = {"LATCH_LEFT": ("vdd", vdd), "LATCH_RIGHT": ("vdd", vdd), "BLL": ("bitline", PRECHARGED[kit.name]),
              "BLR": ("bitline", PRECHARGED[kit.name])}
    for probe in PROBED:
        nodes = {"BLL": "bitline", "BLR": "bitline", "PRE": "0", "EQ": "0", "SENSE_SMALL": "0", "SENSE_LARGE": "0",
                 "WE": "0", "DIN": "0", "VR": "reference", "VDD": "vdd", "VSS": "0",
                 "DOUT": f"dout_{probe.lower()}", "LATCH_LEFT": "vdd", "LATCH_RIGHT": "vdd", "TAIL": "vdd"}
        node = f"probe_{probe.lower()}"
        nodes[probe] = node
        d.add(f"V{node} {node} 0 DC {levels[probe][1]:g} AC 1")
        d.add(f"X{probe.lower()} {' '.join(nodes[port.upper()] for port in ports)} {OPEN_CELL}")
        d.report(f"{probe.lower()}_ff", capacitance(f"v{node}"), small_signal())
    return d


def measure(kit_name: str, schematic: Path, extracted: Path, work: Path):
    kit = kits.load(kit_name)
    work.mkdir(parents=True, exist_ok=True)
    simulation.write_spiceinit(kit, work)
    try:
        texts = {"schematic": schematic.read_text(), "extracted": extracted.read_text()}
    except OSError as error:
        raise BenchError(f"cannot read a netlist: {error}") from None
    cells = {"schematic": opened(texts["schematic"]), "extracted": opened(texts["extracted"]),
             "devices": opened(texts["extracted"], wiring=False)}
    for name, text in cells.items():
        (work / f"{name}_cell.spice").write_text(text)
    results = simulation.run_decks({name: deck(kit, name, text) for name, text in cells.items()}, work, 1)
    figures = []
    for probe in PROBED:
        key = f"{probe.lower()}_ff"
        for name in cells:
            figures.append((f"{probe.lower()}_{name}_ff", results[name][key]))
        figures.append((f"{probe.lower()}_wiring_ff", wiring_sum(texts["extracted"], probe)))
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--schematic", required=True, type=Path)
    parser.add_argument("--extracted", required=True, type=Path)
    parser.add_argument("--work", required=True, type=Path)
    args = parser.parse_args(argv)
    return print_figures("sense_amp_caps", lambda: measure(args.kit, args.schematic, args.extracted, args.work))


if __name__ == "__main__":
    sys.exit(main())
