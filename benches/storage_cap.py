"""Storage capacitance and storage-node leakage of the extracted storage_cell."""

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
from motif_ram.simulation import BenchError, capacitance, millivolts, print_figures, small_signal  # noqa: E402

# stored 1 of each kit, which is VR - VT at tt
KIT_DECK = {
    "sky130": {"stored_one": 1.1},
    "sg13g2": {"stored_one": 0.7},
}

# where the model files give the oxide of each capacitor device, found by the kit table's model name
OXIDE = {
    # one value for every bin
    "sky130_fd_pr__nfet_01v8": {
        "file": "sky130A/libs.tech/combined/continuous/models_fet.spice",
        "block": r"\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?\.ends",
        "pattern": r"\btoxe\s*=\s*([0-9.eE+-]+)",
    },
    # PSP oxides at tt, where the corner factor is 1
    "sg13_lv_nmos": {
        "file": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
        "block": r".*",
        "pattern": r"\btoxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'",
    },
    "sg13_hv_nmos": {
        "file": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib",
        "block": r".*",
        "pattern": r"\btoxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_nmos_toxo'",
    },
}

VACUUM_PERMITTIVITY = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9
SWEEP_STEPS = 10
DROOP = 0.15
# bitline with the pass device on less off, storage node, plate to storage node
METHODS = ("bitline", "node", "plate")
CELL = "storage_cell"
OPEN_CELL = "storage_cell_open"
STORAGE_NODES = ("sn0", "sn1")

def oxide_thickness(text: str, block: str, pattern: str) -> float:
    """The one oxide thickness in metres that a model file gives for the device."""
    found = re.search(block, text, re.DOTALL)
    if not found:
        raise BenchError("model file: device block not found")
    values = {float(value) for value in re.findall(pattern, found.group(0))}
    if not values:
        raise BenchError("model file: no oxide thickness found")
    if len(values) > 1:
        raise BenchError(f"model file: several oxide thicknesses {sorted(values)}")
    return values.pop()


def oxide_capacitance(thickness: float) -> float:
    """Gate oxide capacitance in fF/um2 for a thickness in metres."""
    return OXIDE_PERMITTIVITY * VACUUM_PERMITTIVITY / thickness * 1e3


def open_subcircuit(netlist: str) -> str:
    """The extracted cell again under another name, with the storage nodes as ports."""
    header = re.search(rf"^\.subckt\s+{CELL}\b([^\n]*)$(.*?)^\.ends\b[^\n]*$", netlist,
                       re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not header:
        raise BenchError(f"netlist has no subcircuit {CELL}")
    ports, body = header.group(1).split(), header.group(2)
    nets = {token.lower() for line in body.splitlines() for token in line.split()[1:]}
    for node in STORAGE_NODES:
        if node not in nets:
            raise BenchError(f"netlist: storage node {node} not found in {CELL}")
        if node in (port.lower() for port in ports):
            raise BenchError(f"netlist: storage node {node} is already a port of {CELL}")
    return f".subckt {OPEN_CELL} {' '.join(ports + list(STORAGE_NODES))}{body}.ends {OPEN_CELL}\n"


def sweep_levels(stored_one: float, steps: int = SWEEP_STEPS) -> list[float]:
    """Bias points from a stored 0 to a stored 1, with the half level among them."""
    if steps < 2 or steps % 2:
        raise BenchError("the sweep needs an even number of steps to hold the half level")
    return [round(stored_one * step / steps, 6) for step in range(steps + 1)]


def average_capacitance(levels: list[float], values: list[float]) -> float:
    """Charge from a stored 0 to a stored 1 over the swing, by the trapezoid rule."""
    if len(levels) != len(values) or len(levels) < 2:
        raise BenchError("average capacitance needs matching levels and values, two or more")
    charge = sum((high - low) * (first + second) / 2
                 for low, high, first, second in zip(levels, levels[1:], values, values[1:]))
    swing = levels[-1] - levels[0]
    if swing <= 0:
        raise BenchError("average capacitance needs rising levels")
    return charge / swing


def droop_time(capacitance_ff: float, current_pa: float, direction: int) -> float:
    """Time in us for the node to move DROOP volts, or inf when the current holds the level.

    direction is -1 for a stored 1, which fails by falling, and +1 for a stored 0.
    """
    if capacitance_ff <= 0:
        raise BenchError(f"storage capacitance {capacitance_ff} fF is not positive")
    harmful = current_pa * direction
    if harmful <= 0:
        return math.inf
    return capacitance_ff * 1e-15 * DROOP / (harmful * 1e-12) * 1e6


def spec_corner(kit: kits.Kit, name: str) -> dict:
    path = ROOT / "signoff" / f"ram_{kit.name}.limits.toml"
    table = tomllib.loads(path.read_text())
    for corner in table.get("corner", []):
        if corner.get("name") == name:
            return corner
    raise BenchError(f"{path.name}: no corner {name}")


def supplies(corner: dict) -> dict[str, float]:
    """Level of each supply at a corner."""
    return {"vdd": corner["vdd"], "vpp": corner["params"]["vpp"], "vwll": corner["params"]["vwll"]}


def cell_deck(title: str, kit: kits.Kit, corner: dict) -> simulation.Deck:
    """A deck at a corner with the extracted cell, its open copy and the supplies."""
    deck = simulation.Deck(f"{title}, {kit.name} {corner['name']}", kit, corner["process"], corner["temp"])
    deck.add(f".include {CELL}.spice")
    deck.add(f".include {OPEN_CELL}.spice")
    for name, level in supplies(corner).items():
        deck.add(f"V{name} {name} 0 {level:g}")
    return deck


def capacitance_deck(kit: kits.Kit, corner: dict, stored_one: float) -> simulation.Deck:
    plate = kit.storage_cell["plate_supply"]
    deck = cell_deck("storage_cell capacitance", kit, corner)
    levels = sweep_levels(stored_one)
    for level in levels:
        mv = millivolts(level)
        # through the bitline, pass device on and off
        deck.add(f"Vbl_on{mv} bl_on{mv} 0 DC {level:g} AC 1")
        deck.add(f"Xon{mv} bl_on{mv} vdd vwll {plate} 0 {CELL}")
        deck.add(f"Vbl_off{mv} bl_off{mv} 0 DC {level:g} AC 1")
        deck.add(f"Xoff{mv} bl_off{mv} vwll vwll {plate} 0 {CELL}")
        # on the storage node itself, pass device off
        deck.add(f"Vsn{mv} sn{mv} 0 DC {level:g} AC 1")
        deck.add(f"Vbl_node{mv} bl_node{mv} 0 {level:g}")
        deck.add(f"Xnode{mv} bl_node{mv} vwll vwll {plate} 0 sn{mv} 0 {OPEN_CELL}")
        # plate to storage node alone, the part that the gate oxide sets
        deck.add(f"Vplate{mv} plate{mv} 0 DC {supplies(corner)[plate]:g} AC 1")
        deck.add(f"Vsn_plate{mv} sn_plate{mv} 0 {level:g}")
        deck.add(f"Vbl_plate{mv} bl_plate{mv} 0 {level:g}")
        deck.add(f"Xplate{mv} bl_plate{mv} vwll vwll plate{mv} 0 sn_plate{mv} 0 {OPEN_CELL}")
    for level in levels:
        mv = millivolts(level)
        deck.report(f"cs_bitline_{mv}mv_ff", f"{capacitance(f'vbl_on{mv}')} - {capacitance(f'vbl_off{mv}')}",
                    small_signal())
        deck.report(f"cs_node_{mv}mv_ff", capacitance(f"vsn{mv}"), small_signal())
        deck.report(f"cs_plate_{mv}mv_ff", f"-({capacitance(f'vsn_plate{mv}')})", small_signal())
    return deck


def leakage_cases(plate: float, vwll: float, stored_one: float) -> list[dict]:
    """Storage node, bitline, word line and plate of each leakage case, with the plate supply at plate."""
    cases = []
    for state, node, bitline in (("one", stored_one, 0.0), ("zero", 0.0, stored_one)):
        cases.append({"name": state, "node": node, "bitline": bitline, "word_line": vwll, "plate": plate})
        # plate at the node level, which removes the capacitor's gate current
        cases.append({"name": f"{state}_plate_at_node", "node": node, "bitline": bitline,
                      "word_line": vwll, "plate": node})
        if vwll != 0.0:
            cases.append({"name": f"{state}_word_line_ground", "node": node, "bitline": bitline,
                          "word_line": 0.0, "plate": plate})
    return cases


def leakage_deck(kit: kits.Kit, corner: dict, stored_one: float) -> simulation.Deck:
    levels = supplies(corner)
    deck = cell_deck("storage_cell leakage", kit, corner)
    cases = leakage_cases(levels[kit.storage_cell["plate_supply"]], levels["vwll"], stored_one)
    for case in cases:
        name = case["name"]
        deck.add(f"Vsn_{name} sn_{name} 0 DC {case['node']:g} AC 1")
        deck.add(f"Vbl_{name} bl_{name} 0 {case['bitline']:g}")
        deck.add(f"Vwl_{name} wl_{name} 0 {case['word_line']:g}")
        deck.add(f"Vplate_{name} plate_{name} 0 {case['plate']:g}")
        # SN1 held at 0, which has no path to SN0
        deck.add(f"X{name} bl_{name} wl_{name} vwll plate_{name} 0 sn_{name} 0 {OPEN_CELL}")
    # current that flows into the storage node from the cell, in pA
    for case in cases:
        deck.report(f"leak_{case['name']}_pa", f"i(vsn_{case['name']})*1e12", "op")
    for state in ("one", "zero"):
        deck.report(f"cs_{state}_ff", capacitance(f"vsn_{state}"), small_signal())
    return deck


def measure(kit: kits.Kit, netlist: Path, work: Path, stored_one: float, jobs: int) -> list[tuple[str, float]]:
    model = kit.model("storage_capacitor")
    if model not in OXIDE:
        raise BenchError(f"no oxide source for the capacitor device {model}")
    oxide = OXIDE[model]
    text = netlist.read_text()
    if model.lower() not in text.lower():
        raise BenchError(f"{netlist} does not use {model}; is it from kit {kit.name}?")
    root = kits.pdk_path(kit).parent
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{CELL}.spice").write_text(text)
    (work / f"{OPEN_CELL}.spice").write_text(open_subcircuit(text))
    simulation.write_spiceinit(kit, work)

    typical, hot = spec_corner(kit, "tt"), spec_corner(kit, "ff_hot")
    decks = {"capacitance": capacitance_deck(kit, typical, stored_one),
             "leakage": leakage_deck(kit, hot, stored_one)}
    results = simulation.run_decks(decks, work, jobs)
    cap, leak = results["capacitance"], results["leakage"]

    # hand value from the drawn gate
    thickness = oxide_thickness((root / oxide["file"]).read_text(), oxide["block"], oxide["pattern"])
    cell = kit.storage_cell
    gate_area = cell["capacitor_width"] * cell["capacitor_length"]
    hand = oxide_capacitance(thickness) * gate_area

    # capacitance at tt by method, at the named levels and averaged over the swing
    levels = sweep_levels(stored_one)
    named = {"zero": levels[0], "half": levels[len(levels) // 2], "one": levels[-1]}
    figures = [("stored_one_v", stored_one), ("half_level_v", named["half"])]
    for method in METHODS:
        figures += [(f"cs_{method}_{label}_ff", cap[f"cs_{method}_{millivolts(level)}mv_ff"])
                    for label, level in named.items()]
        values = [cap[f"cs_{method}_{millivolts(level)}mv_ff"] for level in levels]
        figures.append((f"cs_{method}_average_ff", average_capacitance(levels, values)))
    figures += [("oxide_thickness_nm", thickness * 1e9),
                ("oxide_capacitance_ff_per_um2", oxide_capacitance(thickness)),
                ("gate_area_um2", gate_area), ("cs_hand_ff", hand)]
    figures += [(f"cs_{method}_zero_over_hand", cap[f"cs_{method}_0mv_ff"] / hand) for method in METHODS]
    for level in levels:
        mv = millivolts(level)
        figures += [(f"sweep_{mv}mv_cs_{method}_ff", cap[f"cs_{method}_{mv}mv_ff"]) for method in METHODS]

    # leakage at ff_hot, positive into the storage node
    figures += [("hot_cs_one_ff", leak["cs_one_ff"]), ("hot_cs_zero_ff", leak["cs_zero_ff"])]
    for state, direction in (("one", -1), ("zero", 1)):
        total = leak[f"leak_{state}_pa"]
        figures += [(f"hot_leak_{state}_pa", total),
                    (f"hot_leak_{state}_plate_at_node_pa", leak[f"leak_{state}_plate_at_node_pa"]),
                    (f"hot_gate_{state}_pa", total - leak[f"leak_{state}_plate_at_node_pa"]),
                    (f"hot_droop_{state}_us", droop_time(leak[f"cs_{state}_ff"], total, direction))]
        name = f"leak_{state}_word_line_ground_pa"
        if name in leak:
            figures += [(f"hot_{name}", leak[name]),
                        (f"hot_droop_{state}_word_line_ground_us",
                         droop_time(leak[f"cs_{state}_ff"], leak[name], direction))]
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True, choices=sorted(KIT_DECK))
    parser.add_argument("--netlist", type=Path, required=True, help="extracted storage_cell.spice of this kit")
    parser.add_argument("--work", type=Path, required=True, help="folder for the decks and ngspice logs")
    parser.add_argument("--stored-one", type=float, help="stored 1 level in V (default per kit)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    kit = kits.load(args.kit)
    stored_one = args.stored_one if args.stored_one is not None else KIT_DECK[kit.name]["stored_one"]
    return print_figures("storage_cap", lambda: measure(kit, args.netlist, args.work, stored_one, args.jobs))


if __name__ == "__main__":
    sys.exit(main())
