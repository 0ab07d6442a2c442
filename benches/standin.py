"""Stand-in netlists of the column and of the 16x16 array, for simulation timing."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from motif_ram import kits, simulation  # noqa: E402

# Device cards and model loading per kit. The SKY130 models set scale=1u, so its
# sizes are written in um and its areas in um2, while SG13G2 takes metres.
KIT_DECK = {
    "sky130": {
        "length_unit": "",
        "area_unit": "",
        "card": "X{name} {drain} {gate} {source} {body} {model} w={width} l={length}"
                " ad={area} as={area} pd={perimeter} ps={perimeter} nf=1 mult=1",
    },
    "sg13g2": {
        "length_unit": "u",
        "area_unit": "p",
        "card": "X{name} {drain} {gate} {source} {body} {model} w={width} l={length}"
                " ad={area} as={area} pd={perimeter} ps={perimeter} ng=1 m=1",
    },
}

BLOCKS = {
    # cells a side, columns, word lines driven by thick-oxide inverters
    "column": {"cells": 64, "columns": 1, "drivers": False},
    "array": {"cells": 8, "columns": 16, "drivers": True},
}

CYCLE = 40.0
EDGE = 0.2
TIME_STEP = 0.1

# Phase edges in ns within one cycle
PRECHARGE_END = 8.0
WORD_LINE_RISE = 8.0
SENSE_START = 18.0
WORD_LINE_FALL = 28.0
EQUALIZE_START = 29.0
DUMMY_FALL = 37.6
EQUALIZE_END = 38.2

BITLINE_CAPACITANCE_PER_CELL = 30e-15 / 64
BITLINE_RESISTANCE_PER_CELL = 1.0
CELLS_PER_PIECE = 16

AMPLIFIER_WIDTH = 1.0
TAIL_WIDTH = 2.0
DRIVER_WIDTH = 1.0
REFERENCE_BELOW_VDD = 0.2
TEMPERATURE = 27.0


def device(deck: simulation.Deck, name, role, drain, gate, source, body, width, length):
    kit = deck.kit
    syntax = KIT_DECK[kit.name]
    extension = kit.rule("source_drain_extension")
    area = round(width * extension, 6)
    perimeter = round(2 * (width + extension), 6)
    deck.add(syntax["card"].format(
        name=name, drain=drain, gate=gate, source=source, body=body, model=kit.model(role),
        width=f"{width:g}{syntax['length_unit']}", length=f"{length:g}{syntax['length_unit']}",
        area=f"{area:g}{syntax['area_unit']}", perimeter=f"{perimeter:g}{syntax['length_unit']}"))


def transistors(deck: simulation.Deck) -> int:
    return sum(line.startswith("X") for line in deck.circuit)


def add_cell(deck: simulation.Deck, name: str, bitline: str, word_line: str):
    cell = deck.kit.storage_cell
    storage = f"s_{name}"
    device(deck, f"p_{name}", "pass", bitline, word_line, storage, "0", cell["pass_width"], cell["pass_length"])
    device(deck, f"c_{name}", "storage_capacitor", storage, cell["plate_supply"], storage, "0",
           cell["capacitor_width"], cell["capacitor_length"])


def add_bitline(deck: simulation.Deck, prefix: str, side: str, cells: int, word_lines: list[str], dummy_line: str):
    pieces = max(1, cells // CELLS_PER_PIECE)
    capacitance = BITLINE_CAPACITANCE_PER_CELL * cells / pieces
    resistance = BITLINE_RESISTANCE_PER_CELL * cells / pieces
    nodes = [f"{prefix}bl{side}{piece}" for piece in range(pieces)]

    # metal load
    for piece, node in enumerate(nodes):
        deck.add(f"C{prefix}bl{side}{piece} {node} 0 {capacitance:.4g}")
        if piece:
            deck.add(f"R{prefix}bl{side}{piece} {nodes[piece - 1]} {node} {resistance:g}")

    # dummy beside the amplifier, then the cells outward
    add_cell(deck, f"{prefix}d{side}", nodes[0], dummy_line)
    for row in range(cells):
        add_cell(deck, f"{prefix}{side}{row}", nodes[row * pieces // cells], word_lines[row])
    return nodes[0]


def add_amplifier(deck: simulation.Deck, prefix: str, left: str, right: str):
    length = deck.kit.rule("poly_width")
    first, second, tail = f"{prefix}n1", f"{prefix}n2", f"{prefix}tail"

    # charge transfer
    device(deck, f"t1_{prefix}", "core_nmos", first, "vr", left, "0", AMPLIFIER_WIDTH, length)
    device(deck, f"t2_{prefix}", "core_nmos", second, "vr", right, "0", AMPLIFIER_WIDTH, length)

    # latch
    device(deck, f"ln1_{prefix}", "core_nmos", first, second, tail, "0", AMPLIFIER_WIDTH, length)
    device(deck, f"ln2_{prefix}", "core_nmos", second, first, tail, "0", AMPLIFIER_WIDTH, length)
    device(deck, f"lp1_{prefix}", "core_pmos", first, second, "vdd", "vdd", AMPLIFIER_WIDTH, length)
    device(deck, f"lp2_{prefix}", "core_pmos", second, first, "vdd", "vdd", AMPLIFIER_WIDTH, length)

    # precharge, tail and equalize
    device(deck, f"pc1_{prefix}", "core_pmos", first, "pre_b", "vdd", "vdd", AMPLIFIER_WIDTH, length)
    device(deck, f"pc2_{prefix}", "core_pmos", second, "pre_b", "vdd", "vdd", AMPLIFIER_WIDTH, length)
    device(deck, f"tail_{prefix}", "core_nmos", tail, "se", "0", "0", TAIL_WIDTH, length)
    device(deck, f"eq_{prefix}", "core_nmos", left, "eq", right, "0", AMPLIFIER_WIDTH, length)


def pulse(low: float, high: float, start: float, end: float) -> str:
    return (f"PULSE({low:g} {high:g} {start:g}n {EDGE:g}n {EDGE:g}n "
            f"{end - start - EDGE:g}n {CYCLE:g}n)")


def start_deck(kit: kits.Kit) -> simulation.Deck:
    deck = simulation.Deck(f"motif-ram start stand-in, {kit.name}", kit, "tt", TEMPERATURE)
    deck.add(f"Vdd vdd 0 {kit.supplies['vdd']:g}")
    cell = kit.storage_cell
    device(deck, "p0", "pass", "vdd", "vdd", "0", "0", cell["pass_width"], cell["pass_length"])
    deck.report("supply_current_ua", "-i(vdd)*1e6", "op")
    return deck


def block_deck(kit: kits.Kit, block: str, cycles: int) -> simulation.Deck:
    shape = BLOCKS[block]
    cells = shape["cells"]
    vdd, vpp, vwll = (kit.supplies[name] for name in ("vdd", "vpp", "vwll"))
    deck = simulation.Deck(f"motif-ram {block} stand-in, {kit.name}, {cycles} cycles of {CYCLE:g} ns",
                           kit, "tt", TEMPERATURE)

    # supplies and phases
    deck.add(f"Vdd vdd 0 {vdd:g}")
    deck.add(f"Vpp vpp 0 {vpp:g}")
    deck.add(f"Vwll vwll 0 {vwll:g}")
    deck.add(f"Vr vr 0 {vdd - REFERENCE_BELOW_VDD:g}")
    deck.add(f"Vpre pre_b 0 {pulse(vdd, 0, 0, PRECHARGE_END)}")
    deck.add(f"Vse se 0 {pulse(0, vdd, SENSE_START, WORD_LINE_FALL)}")
    deck.add(f"Veq eq 0 {pulse(0, vdd, EQUALIZE_START, EQUALIZE_END)}")

    # word lines, the first left row and the right dummy selected
    rows = cells * 2
    if shape["drivers"]:
        thick = kit.rule("thick_poly_width")
        for line in [f"wl{row}" for row in range(rows)] + ["dwl", "dwr"]:
            driver_input = f"in_{line}"
            if line == "wl0":
                deck.add(f"V{driver_input} {driver_input} 0 {pulse(vpp, vwll, WORD_LINE_RISE, WORD_LINE_FALL)}")
            elif line == "dwr":
                deck.add(f"V{driver_input} {driver_input} 0 {pulse(vpp, vwll, WORD_LINE_RISE, DUMMY_FALL)}")
            else:
                driver_input = "vpp"
            # The driver pulls up to VDD, because the word line must not pass VDD on core pass devices.
            device(deck, f"dp_{line}", "thick_pmos", line, driver_input, "vdd", "vdd", DRIVER_WIDTH, thick)
            device(deck, f"dn_{line}", "thick_nmos", line, driver_input, "vwll", "0", DRIVER_WIDTH, thick)
        word_lines = [f"wl{row}" for row in range(rows)]
        dummy_lines = ("dwl", "dwr")
    else:
        deck.add(f"Vwl0 wl0 0 {pulse(vwll, vdd, WORD_LINE_RISE, WORD_LINE_FALL)}")
        deck.add(f"Vdwr dwr 0 {pulse(vwll, vdd, WORD_LINE_RISE, DUMMY_FALL)}")
        word_lines = ["wl0"] + ["vwll"] * (rows - 1)
        dummy_lines = ("vwll", "dwr")

    # column slices
    for column in range(shape["columns"]):
        prefix = f"c{column}"
        left = add_bitline(deck, prefix, "l", cells, word_lines[:cells], dummy_lines[0])
        right = add_bitline(deck, prefix, "r", cells, word_lines[cells:], dummy_lines[1])
        add_amplifier(deck, prefix, left, right)

    deck.add(".save v(c0n1) v(c0n2) v(c0bll0) v(c0blr0) v(wl0)")
    # time reached, which shows that the transient ran to its end
    deck.report("end_ns", "time[length(time)-1]*1e9", f"tran {TIME_STEP:g}n {CYCLE * cycles:g}n")
    return deck


def make_deck(kit_name: str, block: str, cycles: int = 1) -> simulation.Deck:
    kit = kits.load(kit_name)
    if kit.name not in KIT_DECK:
        raise kits.KitError(f"kit {kit.name}: no stand-in device cards")
    if block == "start":
        return start_deck(kit)
    if block not in BLOCKS:
        raise ValueError(f"unknown block '{block}'; known blocks: start, {', '.join(BLOCKS)}")
    return block_deck(kit, block, cycles)


def write_deck(kit_name: str, block: str, cycles: int, out: Path) -> tuple[Path, int]:
    deck = make_deck(kit_name, block, cycles)
    out.mkdir(parents=True, exist_ok=True)
    path = out / ("start.spice" if block == "start" else f"{block}-{cycles}.spice")
    path.write_text(deck.text())
    return path, transistors(deck)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--block", required=True, choices=["start", *BLOCKS])
    parser.add_argument("--cycles", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        path, count = write_deck(args.kit, args.block, args.cycles, args.out)
        simulation.write_spiceinit(kits.load(args.kit), args.out)
    except kits.KitError as error:
        print(f"standin: {error}", file=sys.stderr)
        return 2
    print(f"{path} transistors={count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
