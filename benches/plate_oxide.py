"""Plate oxide and plate voltage of the SG13G2 storage capacitor, on bare devices."""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from storage_cap import oxide_capacitance, spec_corner  # noqa: E402

from motif_ram import kits, simulation  # noqa: E402
from motif_ram.simulation import BenchError, capacitance, millivolts, print_figures, small_signal  # noqa: E402

KIT = "sg13g2"
PARAMETER_FILES = {
    "sg13g2_lv_nmos_psp": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "sg13g2_lv_pmos_psp": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "sg13g2_hv_nmos_psp": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib",
}
DROOP = 0.15
RETENTION_US = 10.0
STORED_ONE = 0.7
# extracted storage_cell at tt, junction and wiring included
TARGET_CS_FF = 2.8
SWING_STEPS = 20
DROOP_STEPS = 10
LOWER_PLATES = (0.6, 0.7, 0.8, 0.9, 1.0)
# width and length of the thin capacitor that the first storage_cell drew, which the probe
# compares against
THIN_CELL = (0.3, 0.6)
# wide enough that overlap and edge terms stay small per um2
AREA_SIDE = 4.0
THICK_CELL_LENGTHS = (0.45, 1.0, 2.0, 3.0)
# The wrappers replace as=0 by a drawn junction, so we pass a token junction instead.
TOKEN_JUNCTION = "as=1e-18 ad=1e-18 ps=1e-9 pd=1e-9"


def model_block(text: str, model: str) -> str:
    found = re.search(rf"^\.model\s+{model}\s.*?(?=^\.model|\Z)", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError(f"model {model} not found")
    return found.group(0)


def model_number(block: str, name: str) -> float:
    """Leading number of a model parameter, before any corner factor."""
    found = re.search(rf"\b{name}\s*=\s*'?\s*([0-9.eE+-]+)", block)
    if not found:
        raise BenchError(f"model parameter {name} not found")
    return float(found.group(1))


def levels(top: float, steps: int, bottom: float = 0.0) -> list[float]:
    return [round(bottom + (top - bottom) * step / steps, 6) for step in range(steps + 1)]


def trapezoid(xs: list[float], ys: list[float]) -> float:
    return sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]))


def capacitor(deck: simulation.Deck, tag: str, model: str, width: float, length: float,
              node: float, plate: float, node_ac: bool, plate_ac: bool):
    """Gate on the plate, both diffusions on the node, body on ground."""
    deck.add(f"Vn_{tag} n_{tag} 0 DC {node:g}" + (" AC 1" if node_ac else ""))
    deck.add(f"Vp_{tag} p_{tag} 0 DC {plate:g}" + (" AC 1" if plate_ac else ""))
    deck.add(f"X{tag} n_{tag} p_{tag} n_{tag} 0 {model} w={width:g}u l={length:g}u ng=1 m=1 {TOKEN_JUNCTION}")


def devices(model_thin: str, model_thick: str) -> dict[str, tuple[str, float, float]]:
    """Model, width and length of each probe device."""
    cell = kits.load(KIT).storage_cell
    table = {
        "thin_area": (model_thin, AREA_SIDE, AREA_SIDE),
        "thin_cell": (model_thin, *THIN_CELL),
        "thick_area": (model_thick, AREA_SIDE, AREA_SIDE),
    }
    for length in THICK_CELL_LENGTHS:
        table[f"thick_cell_{millivolts(length)}"] = (model_thick, cell["capacitor_width"], length)
    return table


def swing_deck(kit: kits.Kit, probes: dict, plates: dict[str, list[float]], sweeps: dict[str, list[float]],
               corner: dict) -> simulation.Deck:
    """Storage-node capacitance over the stored range, and gate C-V, at tt."""
    deck = simulation.Deck(f"plate oxide capacitance, {corner['name']}", kit, corner["process"], corner["temp"])
    for name, (model, width, length) in probes.items():
        for plate in plates[name]:
            for node in levels(STORED_ONE, SWING_STEPS):
                tag = f"{name}_p{millivolts(plate)}_n{millivolts(node)}"
                capacitor(deck, tag, model, width, length, node, plate, node_ac=True, plate_ac=False)
                deck.report(f"cs_{tag}", capacitance(f"vn_{tag}"), small_signal())
    for name, gate_levels in sweeps.items():
        model, width, length = probes[name]
        for gate in gate_levels:
            tag = f"cv_{name}_g{millivolts(gate)}".replace("-", "m")
            capacitor(deck, tag, model, width, length, 0.0, gate, node_ac=False, plate_ac=True)
            deck.report(f"cgg_{tag}", capacitance(f"vp_{tag}"), small_signal())
    return deck


def leakage_deck(kit: kits.Kit, probes: dict, plates: dict[str, list[float]], corner: dict, gate_bias: list[float],
                 pmos: str) -> simulation.Deck:
    """Current into the storage node and its capacitance near a stored 0 and at a stored 1, at ff_hot."""
    deck = simulation.Deck(f"plate oxide leakage, {corner['name']}", kit, corner["process"], corner["temp"])
    nodes = levels(DROOP, DROOP_STEPS) + [STORED_ONE]
    for name, (model, width, length) in probes.items():
        for plate in plates[name]:
            for node in nodes:
                tag = f"{name}_p{millivolts(plate)}_n{millivolts(node)}"
                capacitor(deck, tag, model, width, length, node, plate, node_ac=True, plate_ac=False)
                deck.report(f"in_{tag}", f"i(vn_{tag})*1e12", "op")
                deck.report(f"cs_{tag}", capacitance(f"vn_{tag}"), small_signal())
    # thin NMOS and PMOS in inversion, diffusions and body on ground
    model_thin, _, _ = probes["thin_area"]
    for label, model, sign in (("nmos", model_thin, 1), ("pmos", pmos, -1)):
        for bias in gate_bias:
            tag = f"gate_{label}_{millivolts(bias)}"
            capacitor(deck, tag, model, AREA_SIDE, AREA_SIDE, 0.0, sign * bias, node_ac=False, plate_ac=False)
            deck.report(f"ig_{tag}", f"abs(i(vp_{tag}))*1e12", "op")
    return deck


def droop_us(nodes: list[float], capacitance_ff: list[float], current_pa: list[float]) -> float:
    """Time for a stored 0 to rise DROOP volts, integrating C(V)/I(V); inf when nothing charges it."""
    if any(value <= 0 for value in capacitance_ff):
        raise BenchError("storage capacitance is not positive")
    if any(value <= 0 for value in current_pa):
        return math.inf
    return trapezoid(nodes, [c / i for c, i in zip(capacitance_ff, current_pa)]) * 1e-3 * 1e6


def falling_edge(nodes: list[float], values: list[float], fraction: float = 0.5) -> float:
    """Node level where the capacitance first falls below a fraction of its value at 0 V, or inf."""
    limit = values[0] * fraction
    for (x0, y0), (x1, y1) in zip(zip(nodes, values), zip(nodes[1:], values[1:])):
        if y1 < limit <= y0:
            return x0 + (x1 - x0) * (y0 - limit) / (y0 - y1)
    return math.inf


def interpolate(xs: list[float], ys: list[float], target: float) -> float:
    """x where the rising ys reach target, linear between points and beyond the last two."""
    pairs = list(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if y0 <= target <= y1:
            return x0 + (x1 - x0) * (target - y0) / (y1 - y0)
    (x0, y0), (x1, y1) = pairs[-2], pairs[-1]
    if y1 <= y0:
        raise BenchError("capacitance does not grow with length")
    return x1 + (x1 - x0) * (target - y1) / (y1 - y0)


def measure(work: Path, jobs: int) -> list[tuple[str, float]]:
    kit = kits.load(KIT)
    root = kits.pdk_path(kit).parent
    typical, hot = spec_corner(kit, "tt"), spec_corner(kit, "ff_hot")
    vdd_typical, vdd_hot = typical["vdd"], hot["vdd"]
    vpp_typical, vpp_hot = typical["params"]["vpp"], hot["params"]["vpp"]
    thin, thick = kit.model("core_nmos"), kit.model("thick_nmos")
    pmos = kit.model("core_pmos")
    probes = devices(thin, thick)
    thin_names = ("thin_area", "thin_cell")
    thick_cells = [name for name in probes if name.startswith("thick_cell_")]

    plates_typical = {name: [vdd_typical, *LOWER_PLATES] for name in thin_names}
    plates_typical |= {name: [vpp_typical] for name in ["thick_area", *thick_cells]}
    plates_hot = {name: [vdd_hot, *LOWER_PLATES] for name in thin_names}
    plates_hot |= {"thick_area": [vpp_hot]}
    sweeps = {"thin_area": levels(1.4, 26, -1.2), "thick_area": levels(3.0, 22, -2.5)}
    gate_bias = [vdd_typical, vdd_hot]

    work.mkdir(parents=True, exist_ok=True)
    simulation.write_spiceinit(kit, work)
    decks = {"swing": swing_deck(kit, probes, plates_typical, sweeps, typical),
             "leakage": leakage_deck(kit, {name: probes[name] for name in plates_hot}, plates_hot, hot, gate_bias,
                                     pmos)}
    results = simulation.run_decks(decks, work, jobs)
    swing, leak = results["swing"], results["leakage"]

    # model oxide and gate-current switches
    figures: list[tuple[str, float]] = []
    oxide = {}
    for model, path in PARAMETER_FILES.items():
        block = model_block((root / path).read_text(), model)
        short = model.removeprefix("sg13g2_").removesuffix("_psp")
        oxide[short] = model_number(block, "toxo")
        figures += [(f"{short}_tox_nm", oxide[short] * 1e9),
                    (f"{short}_cox_ff_per_um2", oxide_capacitance(oxide[short])),
                    (f"{short}_iginvlw", model_number(block, "iginvlw")),
                    (f"{short}_igovw", model_number(block, "igovw"))]

    # gate C-V plateaus per um2 at tt
    area = AREA_SIDE * AREA_SIDE
    for name, short, plate in (("thin_area", "lv_nmos", vdd_typical), ("thick_area", "hv_nmos", vpp_typical)):
        values = {gate: swing[f"cgg_cv_{name}_g{millivolts(gate)}".replace("-", "m")] / area for gate in sweeps[name]}
        top = max(values)
        figures += [(f"{short}_cv_inversion_ff_per_um2", values[top]),
                    (f"{short}_cv_at_plate_ff_per_um2", values[min(values, key=lambda gate: abs(gate - plate))]),
                    (f"{short}_cv_accumulation_ff_per_um2", values[min(values)]),
                    (f"{short}_cv_over_tox", values[top] / oxide_capacitance(oxide[short]))]

    # storage-node capacitance over the stored range at tt
    swing_nodes = levels(STORED_ONE, SWING_STEPS)
    average, signal = {}, {}
    for name, plate_list in plates_typical.items():
        _, width, length = probes[name]
        for plate in plate_list:
            key = f"{name}_p{millivolts(plate)}"
            values = [swing[f"cs_{key}_n{millivolts(node)}"] for node in swing_nodes]
            average[key] = trapezoid(swing_nodes, values) / STORED_ONE
            # signal charge of each side of the half level, which the dummy cell sets
            half = len(values) // 2
            signal[key] = (trapezoid(swing_nodes[:half + 1], values[:half + 1]),
                           trapezoid(swing_nodes[half:], values[half:]))
            figures += [(f"tt_{key}_cs_zero_ff", values[0]),
                        (f"tt_{key}_cs_half_ff", values[len(values) // 2]),
                        (f"tt_{key}_cs_one_ff", values[-1]),
                        (f"tt_{key}_cs_average_ff", average[key]),
                        (f"tt_{key}_cs_one_over_zero", values[-1] / values[0]),
                        (f"tt_{key}_half_cs_node_v", falling_edge(swing_nodes, values))]
            if name.endswith("_area"):
                figures.append((f"tt_{key}_cs_average_ff_per_um2", average[key] / (width * length)))
    for name in thin_names:
        today = f"{name}_p{millivolts(vdd_typical)}"
        for plate in LOWER_PLATES:
            key = f"{name}_p{millivolts(plate)}"
            figures += [(f"tt_{key}_average_over_today", average[key] / average[today]),
                        (f"tt_{key}_zero_signal_over_today", signal[key][0] / signal[today][0]),
                        (f"tt_{key}_one_signal_over_today", signal[key][1] / signal[today][1])]

    # thick-oxide gate for the target capacitance
    thick_key = f"p{millivolts(vpp_typical)}"
    per_um2 = average[f"thick_area_{thick_key}"] / area
    cell_width = kit.storage_cell["capacitor_width"]
    lengths = [probes[name][2] for name in thick_cells]
    thick_averages = [average[f"{name}_{thick_key}"] for name in thick_cells]
    # today's gate alone, like for like, and the extracted cell with its junction
    targets = {"today": average[f"thin_cell_p{millivolts(vdd_typical)}"], "extracted": TARGET_CS_FF}
    for label, target in targets.items():
        length = interpolate(lengths, thick_averages, target)
        figures += [(f"thick_{label}_cs_ff", target),
                    (f"thick_{label}_area_um2", target / per_um2),
                    (f"thick_{label}_length_at_cell_width_um", length),
                    (f"thick_{label}_gate_at_cell_width_um2", length * cell_width)]

    # current into the node at ff_hot and the droop of a stored 0
    droop_nodes = levels(DROOP, DROOP_STEPS)
    for name, plate_list in plates_hot.items():
        _, width, length = probes[name]
        for plate in plate_list:
            key = f"{name}_p{millivolts(plate)}"
            current = [leak[f"in_{key}_n{millivolts(node)}"] for node in droop_nodes]
            values = [leak[f"cs_{key}_n{millivolts(node)}"] for node in droop_nodes]
            one_current = leak[f"in_{key}_n{millivolts(STORED_ONE)}"]
            one_cs = leak[f"cs_{key}_n{millivolts(STORED_ONE)}"]
            figures += [(f"hot_{key}_in_zero_pa", current[0]),
                        (f"hot_{key}_in_one_pa", one_current),
                        (f"hot_{key}_cs_zero_ff", values[0]),
                        (f"hot_{key}_droop_zero_us", droop_us(droop_nodes, values, current)),
                        (f"hot_{key}_droop_zero_flat_us",
                         math.inf if current[0] <= 0 else values[0] * DROOP / current[0] * 1e3),
                        (f"hot_{key}_droop_one_us",
                         math.inf if one_current >= 0 else one_cs * DROOP / -one_current * 1e3)]
            if name.endswith("_area"):
                figures += [(f"hot_{key}_in_zero_pa_per_um2", current[0] / (width * length)),
                            (f"hot_{key}_in_one_pa_per_um2", one_current / (width * length)),
                            (f"hot_{key}_allowed_pa_per_um2",
                             values[0] / (width * length) * DROOP / RETENTION_US * 1e3)]

    # thin NMOS against thin PMOS in inversion
    for bias in gate_bias:
        nmos, pmos_current = (leak[f"ig_gate_{label}_{millivolts(bias)}"] / area for label in ("nmos", "pmos"))
        figures += [(f"hot_nmos_gate_{millivolts(bias)}mv_pa_per_um2", nmos),
                    (f"hot_pmos_gate_{millivolts(bias)}mv_pa_per_um2", pmos_current),
                    (f"hot_pmos_over_nmos_{millivolts(bias)}mv", pmos_current / nmos)]
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, required=True, help="folder for the decks and ngspice logs")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    return print_figures("plate_oxide", lambda: measure(args.work, args.jobs))


if __name__ == "__main__":
    sys.exit(main())
