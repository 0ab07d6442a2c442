"""Column figures that signoff does not simulate again, each held against a second simulation."""

from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

import pytest

from motif_ram import kits
from motif_ram.simulation import Deck, capacitance, run, small_signal, write_spiceinit

pytestmark = pytest.mark.after_signoff

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "sg13g2")
CORNERS = ("tt", "ss_cold", "ff_hot")

# how far the bench may sit from the second simulation
RATIO_TOLERANCE = 0.2
SIGNAL_BAND = (0.55, 1.5)
DROOP_FACTOR = 1.5
# the highest level a read may leave in a cell that held a 0
RESTORED_ZERO_MV = 50.0

FIGURE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S*)", re.MULTILINE)
SIMULATION_ERROR = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)
RUN_HEADER = re.compile(r"\* run at (\w+), (\S+) V, (\S+) C\b")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
WIRE = re.compile(r"^\.param bitline_wire\s*=\s*(\S+?)f\s*$", re.MULTILINE | re.IGNORECASE)
SENSE_DELAY = re.compile(r"^\.param sense_delay\s*=\s*(.*?)\s*$", re.MULTILINE | re.IGNORECASE)
WORD_LINE = re.compile(r"(WLL|WLR)\[\d+\]|DWL|DWR", re.IGNORECASE)
OPEN_CELL = "storage_cell_open"
OPEN_SENSE = "sense_amp_open"


# sign-off logs
def spec_folder(kit: str, bench: str, point: str) -> Path:
    return ROOT / "build" / "signoff" / f"ram_{kit}" / "spec" / bench / point


def read_text(path: Path) -> str:
    if not path.is_file():
        pytest.fail(f"{path} is missing; `signoff run` of the kit's sign-off file writes it")
    return path.read_text(errors="replace")


def log_figures(text: str, counts: dict[str, int], source: str) -> dict[str, list[float]]:
    """Each named figure of a log in the order printed, given as often as counted and each a finite number."""
    for number, line in enumerate(text.splitlines(), 1):
        if SIMULATION_ERROR.search(line):
            pytest.fail(f"{source} line {number}: ngspice error: {line.strip()}")
    found: dict[str, list[str]] = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name.lower(), []).append(value)
    figures = {}
    for name, count in counts.items():
        values = found.get(name, [])
        if len(values) != count:
            pytest.fail(f"{source}: {name} is given {len(values)} times, not {count}")
        numbers = []
        for value in values:
            try:
                number = float(value)
            except ValueError:
                pytest.fail(f"{source}: {name} has no number: {value!r}")
            if not math.isfinite(number):
                pytest.fail(f"{source}: {name} is not finite: {value!r}")
            numbers.append(number)
        figures[name] = numbers
    return figures


def check_point(deck: str, log: str, corner: dict, temperature: float, source: str):
    """Fail unless the run was made at the corner's process and supply, and at the temperature."""
    header = RUN_HEADER.match(deck)
    if not header:
        pytest.fail(f"{source}: run.sp does not start with the sign-off's '* run at' line")
    process, vdd = header.group(1), float(header.group(2))
    if process != corner["process"] or not math.isclose(vdd, corner["vdd"]):
        pytest.fail(f"{source}: run at {process} and {vdd:g} V, not {corner['process']} and {corner['vdd']:g} V")
    temperatures = {float(value) for value in TEMPERATURE.findall(log)}
    if not temperatures:
        pytest.fail(f"{source}: run.log names no analysis temperature")
    if any(not math.isclose(value, temperature) for value in temperatures):
        pytest.fail(f"{source}: ran at {sorted(temperatures)} C, not {temperature:g} C")


def bench_figures(kit: str, bench: str, point: str, corner: dict, temperature: float,
                  counts: dict[str, int]) -> dict[str, list[float]]:
    """Figures of one point of a sign-off bench, after checking its corner."""
    folder = spec_folder(kit, bench, point)
    source = f"{kit} {bench} {point}"
    log = read_text(folder / "run.log")
    check_point(read_text(folder / "run.sp"), log, corner, temperature, source)
    return log_figures(log, counts, f"{source} run.log")


def bench_wire(deck: str, kit: kits.Kit, source: str) -> float:
    """Wire capacitance in fF that the bench adds to each bitline, which must be the kit table's."""
    values = WIRE.findall(deck)
    if len(values) != 1:
        pytest.fail(f"{source}: run.sp sets bitline_wire {len(values)} times, not once")
    try:
        wire = float(values[0])
    except ValueError:
        pytest.fail(f"{source}: bitline_wire has no number: {values[0]!r}")
    table = kit.column["bitline_wire_capacitance"]
    if not math.isclose(wire, table):
        pytest.fail(f"{source}: the bench added {wire:g} fF of wire, the kit table now gives {table:g} fF; "
                    f"run the sign-off again")
    return wire


def bench_sense_delay(deck: str, source: str) -> float:
    """The sense delay in ns that the bench's stimulus gives."""
    values = SENSE_DELAY.findall(deck)
    if len(values) != 1:
        pytest.fail(f"{source}: run.sp sets sense_delay {len(values)} times, not once")
    try:
        delay = float(values[0].removesuffix("n"))
    except ValueError:
        pytest.fail(f"{source}: sense_delay has no number in ns: {values[0]!r}")
    if not delay > 0:
        pytest.fail(f"{source}: sense_delay is not positive: {delay:g} ns")
    return delay


# comparisons
def agrees_within(value: float, reference: float, fraction: float) -> bool:
    return reference > 0 and abs(value / reference - 1) <= fraction


def in_band(value: float, reference: float, low: float, high: float) -> bool:
    return reference > 0 and low <= value / reference <= high


def all_at_most(values: list[float], limit: float) -> bool:
    return bool(values) and max(values) <= limit


def all_after(values: list[float], time: float) -> bool:
    return bool(values) and min(values) > time


def within_factor(value: float, reference: float, factor: float) -> bool:
    """Same sign, and neither more than factor times the other."""
    return value * reference > 0 and 1 / factor <= value / reference <= factor


# specification
def limits(kit: str) -> dict:
    return tomllib.loads((ROOT / "signoff" / f"ram_{kit}.limits.toml").read_text())


def spec_corner(kit: str, name: str) -> dict:
    for corner in limits(kit).get("corner", []):
        if corner.get("name") == name:
            return corner
    pytest.fail(f"ram_{kit}.limits.toml has no corner {name}")


def row_temperature(kit: str, figure: str) -> float:
    for row in limits(kit).get("spec", []):
        if row.get("figure") == figure and "temp" in row.get("at", {}):
            return float(row["at"]["temp"])
    pytest.fail(f"ram_{kit}.limits.toml has no row of {figure} with a temperature")


def supplies(corner: dict) -> dict[str, float]:
    return {"vdd": corner["vdd"], "vpp": corner["params"]["vpp"], "vwll": corner["params"]["vwll"]}


# netlists
def subcircuit(text: str, cell: str) -> tuple[list[str], str]:
    """Ports and body of one subcircuit, with the continuation lines of its .subckt line."""
    found = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}(?=\s)([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b[^\n]*$",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        pytest.fail(f"netlist has no subcircuit {cell}")
    return found.group(1).replace("\n+", " ").split(), found.group(2)


def with_ports(text: str, cell: str, name: str, nodes: list[str]) -> str:
    """A copy of a subcircuit under another name, with inner nodes added to its ports."""
    ports, body = subcircuit(text, cell)
    nets = {token.lower() for line in body.splitlines() if not line.startswith("*") for token in line.split()[1:]}
    for node in nodes:
        if node.lower() in (port.lower() for port in ports):
            pytest.fail(f"{node} is already a port of {cell}")
        if node.lower() not in nets:
            pytest.fail(f"{cell} has no node {node}")
    return f".subckt {name} {' '.join(ports + nodes)}\n{body}.ends {name}\n"


def instance_line(netlist: str, cell: str, nodes: dict[str, str], word_line: str | None = None) -> str:
    """An instance of a subcircuit with each port on its node by name, and any word line on word_line."""
    ports, _ = subcircuit(netlist, cell)
    connections = []
    for port in ports:
        if word_line and WORD_LINE.fullmatch(port):
            connections.append(word_line)
        elif port.upper() in nodes:
            connections.append(nodes[port.upper()])
        else:
            pytest.fail(f"{cell} port {port} has no node in this deck")
    return f"X{cell} {' '.join(connections)} {cell}"


def new_deck(title: str, kit: kits.Kit, corner: dict, temperature: float, folder: Path,
             cells: dict[str, str]) -> Deck:
    """A deck at a corner in its own folder, with the given netlist files and the supplies."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(kit, folder)
    deck = Deck(f"{title}, {kit.name} {corner['name']}", kit, corner["process"], temperature)
    for name, text in cells.items():
        (folder / name).write_text(text)
        deck.add(f".include {name}")
    levels = supplies(corner)
    for name, level in levels.items():
        deck.add(f"V{name} {name} 0 {level:g}")
    deck.add(f"Vplate plate 0 {levels[kit.storage_cell['plate_supply']]:g}")
    return deck


def spice_text(kit: str, cell: str) -> str:
    return read_text(ROOT / "build" / kit / "spice" / f"{cell}.spice")


def open_cell(kit: str) -> str:
    # SN1 becomes a port only so that a source can reach it
    return with_ports(spice_text(kit, "storage_cell"), "storage_cell", OPEN_CELL, ["SN1"])


def add_cell(deck: Deck, name: str, node_level: float, bitline: str):
    """A storage cell whose SN1 sits on a source at node_level with AC 1, pass devices off, and its figures."""
    deck.add(f"Vsn_{name} sn_{name} 0 DC {node_level:g} AC 1")
    deck.add(f"X{name} {bitline} vwll vwll plate 0 sn_{name} {OPEN_CELL}")
    deck.report(f"cs_{name}_ff", capacitance(f"vsn_{name}"), small_signal())


# 1. bitline ratio
@pytest.mark.parametrize("kit_name", KITS)
def test_bitline_ratio(kit_name, tmp_path):
    kit = kits.load(kit_name)
    corner = spec_corner(kit_name, "tt")
    bench = bench_figures(kit_name, "read", "tt", corner, corner["temp"], {
        "bitline_ratio": 1, "zero_bitline_before": 1, "one_bitline_before": 1, "one_cell": 1})
    ratio = bench["bitline_ratio"][0]
    level = (bench["zero_bitline_before"][0] + bench["one_bitline_before"][0]) / 2
    stored_one = bench["one_cell"][0]

    # column with its transfer gates off, as in the bench's charge sharing
    column = spice_text(kit_name, "column")
    deck = new_deck("left bitline and storage capacitance", kit, corner, corner["temp"], tmp_path / "ratio",
                    {"column.spice": column, "storage_cell_open.spice": open_cell(kit_name)})
    controls = ("PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "DIN", "VR")
    nodes = {"VDD": "vdd", "VSS": "0", "VWLL": "vwll", "PLATE": "plate", "BLL": "bll", "BLR": "blr",
             "DOUT": "dout", **{name: name.lower() for name in controls}}
    deck.add(instance_line(column, "column", nodes, "vwll"))
    for name in controls:
        deck.add(f"V{name.lower()} {name.lower()} 0 0")
    deck.add(f"Vbll bll 0 DC {level:g} AC 1")
    # the right bitline held at the same level, which grounds it for AC
    deck.add(f"Vblr blr 0 {level:g}")
    deck.report("bitline_ff", capacitance("vbll"), small_signal())

    # one storage node over the stored swing
    deck.add(f"Vcell_bitline cell_bitline 0 {level:g}")
    levels = {"zero": 0.0, "bitline": level, "one": stored_one}
    for name, node_level in levels.items():
        add_cell(deck, name, node_level, "cell_bitline")
    figures = run(deck, tmp_path / "ratio", "ratio").figures

    wire = bench_wire(read_text(spec_folder(kit_name, "read", "tt") / "run.sp"), kit, f"{kit_name} read tt")
    bitline = figures["bitline_ff"] + wire
    storage = {name: figures[f"cs_{name}_ff"] for name in levels}
    mean = sum(storage.values()) / len(storage)
    hand = bitline / mean
    message = (f"{kit_name} tt bitline ratio: bench {ratio:.3f}, second simulation {hand:.3f} "
               f"(bench/second {ratio / hand:.3f}, allowed 1 +- {RATIO_TOLERANCE}); "
               f"bitline {figures['bitline_ff']:.2f} fF + wire {wire:g} fF = {bitline:.2f} fF at {level:.3f} V; "
               f"Cs {', '.join(f'{storage[name]:.3f} fF at {levels[name]:.3f} V' for name in levels)}, "
               f"mean {mean:.3f} fF")
    print(message)
    assert agrees_within(ratio, hand, RATIO_TOLERANCE), message


# 2. signal
@pytest.mark.parametrize("kit_name", KITS)
def test_signal(kit_name, tmp_path):
    kit = kits.load(kit_name)
    corner = spec_corner(kit_name, "tt")
    bench = bench_figures(kit_name, "read", "tt", corner, corner["temp"], {
        "signal_zero_mv": 1, "signal_one_mv": 1, "precharged_zero_mv": 1})
    precharged = bench["precharged_zero_mv"][0] / 1000
    vdd = corner["vdd"]
    sense = spice_text(kit_name, "sense_amp")
    # The latch nodes and the tail become ports only so that sources can reach them. The right
    # latch node and the tail are held at VDD, where the precharge leaves them before sense,
    # because left floating in the operating point they would drift to wherever leakage puts them.
    opened = with_ports(sense, "sense_amp", OPEN_SENSE, ["LATCH_LEFT", "LATCH_RIGHT", "TAIL"])
    deck = new_deck("latch node and storage capacitance", kit, corner, corner["temp"], tmp_path / "signal",
                    {"sense_amp_open.spice": opened, "storage_cell_open.spice": open_cell(kit_name)})
    # precharge released, tails off, transfer gate on VR, bitlines at V1
    # DIN_B at VDD as data_io holds it with DIN at 0; the buffers' outputs each on a node of their own
    nodes = {"BLL": "bitline", "BLR": "bitline", "PRE": "0", "EQ": "0", "SENSE_SMALL": "0", "SENSE_LARGE": "0",
             "WE": "0", "DIN": "0", "DIN_B": "vdd", "VR": "reference", "VDD": "vdd", "VSS": "0",
             "RESET": "reset", "SET": "set", "LATCH_LEFT": "latch_left", "LATCH_RIGHT": "latch_right",
             "TAIL": "tail"}
    deck.add(instance_line(opened, OPEN_SENSE, nodes))
    deck.add(f"Vbitline bitline 0 {precharged:g}")
    deck.add(f"Vreference reference 0 {kit.column['reference_voltage']:g}")
    deck.add(f"Vlatch_left latch_left 0 DC {vdd:g} AC 1")
    deck.add("Vlatch_right latch_right vdd 0")
    deck.add("Vtail tail vdd 0")
    deck.report("latch_ff", capacitance("vlatch_left"), small_signal())
    add_cell(deck, "half", precharged / 2, "bitline")
    figures = run(deck, tmp_path / "signal", "signal").figures

    latch, storage = figures["latch_ff"], figures["cs_half_ff"]
    hand = precharged * 1000 * storage / (2 * latch)
    low, high = SIGNAL_BAND
    ratios = {name: bench[f"signal_{name}_mv"][0] / hand for name in ("zero", "one")}
    message = (f"{kit_name} tt signal: hand V1 Cs / (2 C0) = {precharged * 1000:.1f} mV x {storage:.3f} fF "
               f"/ (2 x {latch:.3f} fF) = {hand:.1f} mV; bench zero {bench['signal_zero_mv'][0]:.1f} mV "
               f"(ratio {ratios['zero']:.3f}), one {bench['signal_one_mv'][0]:.1f} mV (ratio {ratios['one']:.3f}); "
               f"allowed {low} to {high}")
    print(message)
    assert all(in_band(bench[f"signal_{name}_mv"][0], hand, low, high) for name in ratios), message


# 3. retention droop
@pytest.mark.parametrize("kit_name", KITS)
def test_retention_droop(kit_name, tmp_path):
    kit = kits.load(kit_name)
    corner = spec_corner(kit_name, "ff_hot")
    temperature = row_temperature(kit_name, "retention.retention_us")
    point = f"ff_hot_temp_{temperature:g}"
    # the first pair is the stored 0 of row 9, the second the stored 1 of row 5
    bench = bench_figures(kit_name, "retention", point, corner, temperature,
                          {"hold_us": 1, "cell_start": 2, "cell_end": 2})
    post = log_figures(read_text(spec_folder(kit_name, "retention", point) / "post.log"),
                       {"retention_us": 1}, f"{kit_name} retention {point} post.log")
    hold = bench["hold_us"][0]
    # each node at the mean of its levels at the start and the end of the hold
    states = {}
    for index, name in enumerate(("zero", "one")):
        start, end = bench["cell_start"][index], bench["cell_end"][index]
        states[name] = {"start": start, "end": end, "level": (start + end) / 2,
                        "bench_mv_per_us": (end - start) * 1000 / hold}

    # The high bitline of the stored 0 is where the sense amplifier holds it in the hold, VR less the
    # transfer device's threshold, found here as the operating point of the column in that state.
    # The stored 1 sits on a bitline at 0 V.
    levels = supplies(corner)
    column = spice_text(kit_name, "column")
    deck = new_deck("storage node leakage", kit, corner, temperature, tmp_path / "retention",
                    {"column.spice": column, "storage_cell_open.spice": open_cell(kit_name)})
    controls = {"PRE": 0.0, "EQ": 0.0, "SENSE_SMALL": levels["vdd"], "SENSE_LARGE": levels["vdd"],
                "WE": levels["vdd"], "DIN": levels["vdd"], "VR": kit.column["reference_voltage"]}
    nodes = {"VDD": "vdd", "VSS": "0", "VWLL": "vwll", "PLATE": "plate", "BLL": "bll", "BLR": "blr",
             "DOUT": "dout", **{name: name.lower() for name in controls}}
    deck.add(instance_line(column, "column", nodes, "vwll"))
    for name, level in controls.items():
        deck.add(f"V{name.lower()} {name.lower()} 0 {level:g}")
    deck.add("Vlow_bitline low_bitline 0 0")
    for name, bitline in (("zero", "bll"), ("one", "low_bitline")):
        add_cell(deck, name, states[name]["level"], bitline)
        # current from the cell into its storage node, in pA
        deck.report(f"leak_{name}_pa", f"i(vsn_{name})*1e12", "op")
    deck.report("high_bitline_v", "v(bll)", "op")
    figures = run(deck, tmp_path / "retention", "retention").figures

    lines, agreed = [], True
    for name, state in states.items():
        # pA over fF is mV/us
        hand = figures[f"leak_{name}_pa"] / figures[f"cs_{name}_ff"]
        state["hand_mv_per_us"] = hand
        agreed &= within_factor(state["bench_mv_per_us"], hand, DROOP_FACTOR)
        lines.append(f"stored {name}: bench {state['start'] * 1000:.2f} to {state['end'] * 1000:.2f} mV in "
                     f"{hold:g} us, {state['bench_mv_per_us']:.3f} mV/us; hand {figures[f'leak_{name}_pa']:.3f} pA / "
                     f"{figures[f'cs_{name}_ff']:.3f} fF = {hand:.3f} mV/us at {state['level'] * 1000:.1f} mV "
                     f"(bench/hand {state['bench_mv_per_us'] / hand:.3f})")
    message = (f"{kit_name} {point} retention droop, allowed within a factor {DROOP_FACTOR} and of the same sign; "
               f"high bitline {figures['high_bitline_v']:.3f} V; retention_us {post['retention_us'][0]:g}; "
               + "; ".join(lines))
    print(message)
    assert agreed, message


# 4. restore of a 0
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("corner_name", CORNERS)
def test_restored_zero(kit_name, corner_name):
    corner = spec_corner(kit_name, corner_name)
    values = bench_figures(kit_name, "read", corner_name, corner, corner["temp"],
                           {"restored_zero_mv": 2})["restored_zero_mv"]
    message = (f"{kit_name} {corner_name}: a read of 0 leaves {', '.join(f'{value:.1f}' for value in values)} mV "
               f"in the cell, allowed at most {RESTORED_ZERO_MV:g} mV")
    print(message)
    assert all_at_most(values, RESTORED_ZERO_MV), message


# 5. output only after sense
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("corner_name", CORNERS)
def test_output_moves_after_sense(kit_name, corner_name):
    corner = spec_corner(kit_name, corner_name)
    source = f"{kit_name} read {corner_name}"
    access = bench_figures(kit_name, "read", corner_name, corner, corner["temp"], {"access_ns": 4})["access_ns"]
    delay = bench_sense_delay(read_text(spec_folder(kit_name, "read", corner_name) / "run.sp"), source)
    message = (f"{source}: DOUT crosses half VDD {', '.join(f'{value:.2f}' for value in access)} ns after the "
               f"word line, the small tail fires at {delay:g} ns")
    print(message)
    assert all_after(access, delay), message


# the comparisons and readers themselves
def test_ratio_agreement_edges():
    assert agrees_within(1.199, 1.0, RATIO_TOLERANCE) and agrees_within(0.801, 1.0, RATIO_TOLERANCE)
    assert not agrees_within(1.201, 1.0, RATIO_TOLERANCE)
    assert not agrees_within(0.799, 1.0, RATIO_TOLERANCE)
    # twice or half the hand value
    assert not agrees_within(2.0, 1.0, RATIO_TOLERANCE) and not agrees_within(1.0, 2.0, RATIO_TOLERANCE)
    assert not agrees_within(1.0, 0.0, RATIO_TOLERANCE)


def test_signal_band_edges():
    low, high = SIGNAL_BAND
    assert in_band(0.551, 1.0, low, high) and in_band(1.499, 1.0, low, high)
    assert not in_band(0.549, 1.0, low, high)
    assert not in_band(1.501, 1.0, low, high)
    # half the hand value, or the sense swapped
    assert not in_band(50.0, 100.0, low, high)
    assert not in_band(-100.0, 100.0, low, high)


def test_restored_zero_limit_edges_in_both_orders():
    assert all_at_most([50.0, -40.0], RESTORED_ZERO_MV) and all_at_most([-40.0, 50.0], RESTORED_ZERO_MV)
    assert not all_at_most([50.1, -40.0], RESTORED_ZERO_MV)
    assert not all_at_most([-40.0, 50.1], RESTORED_ZERO_MV)
    assert not all_at_most([], RESTORED_ZERO_MV)


def test_output_after_sense_edges_in_both_orders():
    assert all_after([9.01, 10.5], 9.0) and all_after([10.5, 9.01], 9.0)
    assert not all_after([8.99, 10.5], 9.0)
    assert not all_after([10.5, 8.99], 9.0)
    assert not all_after([], 9.0)


@pytest.mark.parametrize("deck, message", [
    (".param sense_delay = 9n\n", None),
    (".param sense_delay = {vdd < 1.7 ? 6n : 4n}\n", "no number"),
    (".param sense_delay = 0n\n", "not positive"),
    (".param vdd = 1.8\n", "0 times"),
    (".param sense_delay = 9n\n.param sense_delay = 9n\n", "2 times"),
])
def test_bench_sense_delay(deck, message):
    if message is None:
        assert bench_sense_delay(deck, "read tt") == 9.0
    else:
        with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
            bench_sense_delay(deck, "read tt")


def test_droop_factor_edges_in_both_orders():
    assert within_factor(1.49, 1.0, DROOP_FACTOR) and within_factor(1.0, 1.49, DROOP_FACTOR)
    assert not within_factor(1.51, 1.0, DROOP_FACTOR)
    assert not within_factor(1.0, 1.51, DROOP_FACTOR)
    assert within_factor(-1.2, -1.0, DROOP_FACTOR) and within_factor(-1.0, -1.2, DROOP_FACTOR)
    # opposite signs, either way round
    assert not within_factor(-1.0, 1.0, DROOP_FACTOR)
    assert not within_factor(1.0, -1.0, DROOP_FACTOR)
    assert not within_factor(0.0, 1.0, DROOP_FACTOR)


LOG = """Circuit: * read bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
time_ratio_zero_before               2.016e-05
signal_zero_mv = 1.0588890000e+02
cell_start          =  -5.932551e-02
cell_start          =  7.038752e-01
bitline_ratio = 1.1588046461e+01
Note: Simulation executed from .control section
"""


def test_log_figures_reads_meas_and_print_lines():
    figures = log_figures(LOG, {"signal_zero_mv": 1, "cell_start": 2, "bitline_ratio": 1}, "log")
    assert figures == {"signal_zero_mv": [105.8889], "cell_start": [-0.05932551, 0.7038752],
                       "bitline_ratio": [11.588046461]}


@pytest.mark.parametrize("text, counts, message", [
    (LOG, {"precharged_zero_mv": 1}, "precharged_zero_mv is given 0 times"),
    (LOG, {"cell_start": 1}, "cell_start is given 2 times"),
    (LOG.replace("1.1588046461e+01", "failed"), {"bitline_ratio": 1}, "no number"),
    (LOG.replace("1.1588046461e+01", "nan"), {"bitline_ratio": 1}, "not finite"),
    (LOG + "Error: measure  cell_end  (FIND) : out of interval\n", {"bitline_ratio": 1}, "ngspice error"),
    (LOG + "doAnalyses: TRAN:  Timestep too small\n", {"bitline_ratio": 1}, "ngspice error"),
])
def test_log_figures_fails_on_missing_or_garbled(text, counts, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        log_figures(text, counts, "log")


def test_read_text_fails_on_missing_log(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        read_text(tmp_path / "run.log")


TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"vpp": 3.3, "vwll": 0.0}}


@pytest.mark.parametrize("deck, log, message", [
    ("* run at ss, 1.8 V, 27 C\n", LOG, "not tt"),
    ("* run at tt, 1.62 V, 27 C\n", LOG, "not tt and 1.8 V"),
    ("* run at tt, 1.8 V, 27 C\n", LOG.replace("TEMP = 27.000000", "TEMP = 85.000000"), "not 27 C"),
    ("* run at tt, 1.8 V, 27 C\n", LOG.replace("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", ""),
     "no analysis temperature"),
    ("* read bench\n", LOG, "does not start"),
])
def test_check_point_fails_on_another_corner(deck, log, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        check_point(deck, log, TT, 27, "read tt")


@pytest.mark.parametrize("deck, message", [
    (".param bitline_wire = {table:g}f\n", None),
    (".param bitline_wire = {half:g}f\n", "kit table now gives {table:g} fF"),
    (".param bitline_wire = {double:g}f\n", "kit table now gives {table:g} fF"),
    (".param bitline_wire = {{wire}}f\n", "no number"),
    (".param reference_level = 1.4\n", "0 times"),
    (".param bitline_wire = {table:g}f\n.param bitline_wire = {table:g}f\n", "2 times"),
])
def test_bench_wire(deck, message):
    kit = kits.load("sky130")
    table = kit.column["bitline_wire_capacitance"]
    values = {"table": table, "half": table / 2, "double": table * 2}
    deck = deck.format(**values)
    if message is None:
        assert bench_wire(deck, kit, "read tt") == table
    else:
        with pytest.raises(pytest.fail.Exception, match=re.escape(message.format(**values))):
            bench_wire(deck, kit, "read tt")


def test_check_point_takes_its_corner():
    check_point("* run at tt, 1.8 V, 27 C\n", LOG, TT, 27, "read tt")


SENSE = """* sense_amp
.subckt sense_amp BLL BLR
+ VDD VSS
Xtransfer LATCH_LEFT GATE BLL VSS nmos w=1 l=0.3
.ends
"""


def test_with_ports_reads_continued_ports():
    text = with_ports(SENSE, "sense_amp", "sense_open", ["LATCH_LEFT"])
    assert text.splitlines()[0] == ".subckt sense_open BLL BLR VDD VSS LATCH_LEFT"
    assert "Xtransfer LATCH_LEFT GATE BLL VSS nmos w=1 l=0.3" in text
    assert text.splitlines()[-1] == ".ends sense_open"


@pytest.mark.parametrize("cell, nodes, message", [
    ("sense_amp", ["TAIL"], "no node TAIL"),
    ("sense_amp", ["VDD"], "already a port"),
    ("column", ["BLL"], "no subcircuit column"),
])
def test_with_ports_fails(cell, nodes, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        with_ports(SENSE, cell, "copy", nodes)


def test_instance_line_connects_by_name():
    netlist = ".subckt column VDD VSS BLL WLL[0] DWL SPARE\n.ends\n"
    nodes = {"VDD": "vdd", "VSS": "0", "BLL": "bll", "SPARE": "x"}
    assert instance_line(netlist, "column", nodes, "vwll") == "Xcolumn vdd 0 bll vwll vwll x column"


def test_instance_line_fails_on_an_unknown_port():
    netlist = ".subckt column VDD VSS BLL WLL[0] DWL SPARE\n.ends\n"
    with pytest.raises(pytest.fail.Exception, match="SPARE"):
        instance_line(netlist, "column", {"VDD": "vdd", "VSS": "0", "BLL": "bll"}, "vwll")
    with pytest.raises(pytest.fail.Exception, match="WLL"):
        instance_line(netlist, "column", {"VDD": "vdd", "VSS": "0", "BLL": "bll", "SPARE": "x"})
