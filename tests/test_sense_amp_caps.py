import math
import re
import tomllib
from pathlib import Path

import pytest

from benches import sense_amp_caps
from motif_ram import kits
from motif_ram.simulation import BenchError, subcircuit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sense_amp_caps"
KITS = ("sky130", "sg13g2")
PORTS = "BLL BLR PRE EQ SENSE_SMALL SENSE_LARGE WE DIN VR VDD VSS DOUT"
DEVICES = [
    "X0 tail latch_right latch_left VSS nfet w=1.4 l=0.4",
    "X1 latch_right latch_left tail VSS nfet w=1.4 l=0.4",
    "X2 latch_left transfer_gate BLL VSS nfet w=0.5 l=0.3",
    "X3 latch_right transfer_gate BLR VSS nfet w=0.5 l=0.3",
]
# unequal values, so that each capacitor counted or left out shows in the sum
CAPACITORS = [
    "Cw0 BLL latch_left 1e-15",
    "Cw1 LATCH_LEFT VDD 2e-15",
    "Cw2 BLR VSS 4e-15",
    "Cw3 latch_right tail 8e-15",
]
# how far the wiring share of the AC figure may sit from the hand sum
HAND_SUM_TOLERANCE = 0.05


def cell(capacitors=CAPACITORS, ports=PORTS, name="sense_amp") -> str:
    return "\n".join(["* sense_amp, extracted by Magic", f".subckt {name} {ports}", *DEVICES, *capacitors,
                      f".ends {name}"]) + "\n"


def agrees_within(value: float, reference: float, fraction: float) -> bool:
    return reference > 0 and abs(value - reference) <= fraction * reference


# wiring sum
def test_wiring_sum_counts_either_terminal():
    text = cell()
    assert sense_amp_caps.wiring_sum(text, "LATCH_LEFT") == pytest.approx(3.0)
    assert sense_amp_caps.wiring_sum(text, "tail") == pytest.approx(8.0)
    assert sense_amp_caps.wiring_sum(text, "VSS") == pytest.approx(4.0)


def test_wiring_sum_ignores_case():
    text = cell()
    assert sense_amp_caps.wiring_sum(text, "latch_left") == pytest.approx(3.0)
    assert sense_amp_caps.wiring_sum(text, "Latch_Left") == pytest.approx(3.0)
    assert sense_amp_caps.wiring_sum(text, "bll") == pytest.approx(1.0)


@pytest.mark.parametrize("value", ["1.5e-15", "1.5E-15", "1.5f", "1.5fF", "1.5FF", "0.0015p", "0.0015e0p"])
def test_wiring_sum_reads_each_value_form(value):
    text = cell([f"Cw0 BLL latch_left {value}"])
    assert sense_amp_caps.wiring_sum(text, "latch_left") == pytest.approx(1.5)


def test_wiring_sum_fails_on_an_untouched_net():
    with pytest.raises(BenchError, match="no capacitor touches transfer_gate"):
        sense_amp_caps.wiring_sum(cell(), "transfer_gate")


@pytest.mark.parametrize("value", ["1.5x", "abc", "1.5meg", "-1.5f"])
def test_wiring_sum_fails_on_a_garbled_value(value):
    with pytest.raises(BenchError, match="cannot read the value"):
        sense_amp_caps.wiring_sum(cell([*CAPACITORS, f"Cw4 BLL latch_left {value}"]), "BLL")


@pytest.mark.parametrize("value", ["1.5.1f", "."])
def test_wiring_sum_fails_on_a_value_of_dots(value):
    with pytest.raises(BenchError, match="cannot read the value"):
        sense_amp_caps.wiring_sum(cell([*CAPACITORS, f"Cw4 BLL latch_left {value}"]), "BLL")


def test_wiring_sum_fails_on_a_short_capacitor_line():
    # the short line touches another net, and still fails
    with pytest.raises(BenchError, match="cannot read the capacitor line"):
        sense_amp_caps.wiring_sum(cell([*CAPACITORS, "Cw4 VDD 1e-15"]), "BLL")


@pytest.mark.parametrize("name", ["sense_amp_open", "other_cell"])
def test_wiring_sum_fails_without_the_cell(name):
    with pytest.raises(BenchError, match="no subcircuit sense_amp"):
        sense_amp_caps.wiring_sum(cell(name=name), "BLL")


# inner nodes as ports
def test_opened_adds_the_inner_nodes_after_the_ports():
    lines = sense_amp_caps.opened(cell()).splitlines()
    assert lines[0] == f".subckt sense_amp_open {PORTS} LATCH_LEFT LATCH_RIGHT TAIL"
    assert lines[-1] == ".ends sense_amp_open"
    assert lines[1:-1] == DEVICES + CAPACITORS


def test_opened_without_wiring_keeps_every_device():
    lines = sense_amp_caps.opened(cell(), wiring=False).splitlines()
    assert lines[0] == f".subckt sense_amp_open {PORTS} LATCH_LEFT LATCH_RIGHT TAIL"
    assert not [line for line in lines if line.upper().startswith("C")]
    assert lines[1:-1] == DEVICES


@pytest.mark.parametrize("node", sense_amp_caps.INNER)
def test_opened_fails_without_an_inner_node(node):
    text = re.sub(rf"\b{node}\b", "net7", cell(), flags=re.IGNORECASE)
    with pytest.raises(BenchError, match=f"no node {node}"):
        sense_amp_caps.opened(text)


def test_opened_joins_continued_port_lines():
    ports = PORTS.split()
    continued = f"{' '.join(ports[:4])}\n+ {' '.join(ports[4:8])}\n+ {' '.join(ports[8:])}"
    lines = sense_amp_caps.opened(cell(ports=continued)).splitlines()
    assert lines[0] == f".subckt sense_amp_open {PORTS} LATCH_LEFT LATCH_RIGHT TAIL"
    assert not [line for line in lines if line.startswith("+")]
    assert lines[1:-1] == DEVICES + CAPACITORS


# the hand check's own comparison
@pytest.mark.parametrize("value, agrees", [(10.49, True), (9.51, True), (10.51, False), (9.49, False)])
def test_hand_sum_tolerance_on_both_sides(value, agrees):
    assert agrees_within(value, 10.0, HAND_SUM_TOLERANCE) == agrees


def test_hand_sum_tolerance_needs_a_sum():
    assert not agrees_within(0.0, 0.0, HAND_SUM_TOLERANCE)


# corners of the specification
def test_spec_corner_reads_a_corner():
    corner = sense_amp_caps.spec_corner("sky130", "ss_cold", CASES / "corners.toml")
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ss", 1.25, -35)


@pytest.mark.parametrize("kit", KITS)
def test_every_corner_of_the_specification_has_a_precharge_level(kit):
    names = [corner["name"] for corner in tomllib.loads(sense_amp_caps.limits_path(kit).read_text())["corner"]]
    assert names
    for name in names:
        assert sense_amp_caps.spec_corner(kit, name)["name"] == name
        assert 0 < sense_amp_caps.precharged(kit, name) < sense_amp_caps.spec_corner(kit, name)["vdd"]


@pytest.mark.parametrize("case, name, count", [("corners.toml", "ff_hot", 0), ("corner_twice.toml", "tt", 2)])
def test_spec_corner_fails_unless_the_file_has_one(case, name, count):
    with pytest.raises(BenchError, match=f"{count} corners {name}, not one"):
        sense_amp_caps.spec_corner("sky130", name, CASES / case)


@pytest.mark.parametrize("case, message", [
    ("missing_vdd.toml", "no number vdd"),
    ("text_vdd.toml", "no number vdd"),
    ("boolean_temp.toml", "no number temp"),
    ("missing_process.toml", "no process"),
    ("garbled.toml", "garbled.toml"),
    ("no_such_file.toml", "cannot read no_such_file.toml"),
])
def test_spec_corner_fails_on_a_garbled_corner(case, message):
    with pytest.raises(BenchError, match=message):
        sense_amp_caps.spec_corner("sky130", "tt", CASES / case)


@pytest.mark.parametrize("kit, corner", [("nokit", "tt"), ("sky130", "nocorner")])
def test_precharged_fails_on_an_unknown_kit_or_corner(kit, corner):
    with pytest.raises(BenchError, match=f"{kit}: no bitline level for corner {corner}"):
        sense_amp_caps.precharged(kit, corner)


# bitline tracks of other slices
def test_tracks_picks_the_bitline_tracks():
    ports = ["BLL", "BLR", "BLL_3", "blr_12", "BLL3", "BLL_X", "XBLL_3", "BLL_3_B", "BL_3", "VDD"]
    assert sense_amp_caps.tracks(ports) == ["BLL_3", "blr_12"]


def test_opened_keeps_the_tracks_as_ports():
    lines = sense_amp_caps.opened(cell(ports=f"BLL_3 {PORTS} BLR_3")).splitlines()
    assert lines[0] == f".subckt sense_amp_open BLL_3 {PORTS} BLR_3 LATCH_LEFT LATCH_RIGHT TAIL"


def instances(deck) -> list[list[str]]:
    return [line.split() for line in deck.circuit if line.startswith("X")]


def test_deck_holds_each_track_at_the_bitline_level():
    kit = kits.load("sky130")
    corner = sense_amp_caps.spec_corner("sky130", "tt")
    text = sense_amp_caps.opened(cell(ports=f"BLL_3 {PORTS} blr_3"))
    ports, _ = subcircuit(text, "sense_amp_open")
    deck = sense_amp_caps.deck(kit, corner, "extracted", text, 0.5)
    assert "Vbitline bitline 0 0.5" in deck.circuit
    found = instances(deck)
    assert [line[0] for line in found] == ["Xlatch_left", "Xlatch_right", "Xbll", "Xblr"]
    for line in found:
        nodes = dict(zip(ports, line[1:-1]))
        assert nodes["BLL_3"] == nodes["blr_3"] == "bitline"
    assert dict(zip(ports, found[2][1:-1]))["BLL"] == "probe_bll"


def test_deck_takes_the_ports_of_a_cell_without_the_data_path():
    kit = kits.load("sky130")
    corner = sense_amp_caps.spec_corner("sky130", "tt")
    text = sense_amp_caps.opened(cell(ports=PORTS.replace("DIN", "DIN DIN_B").replace("DOUT", "RESET SET")))
    ports, _ = subcircuit(text, "sense_amp_open")
    for line in instances(sense_amp_caps.deck(kit, corner, "extracted", text, 0.5)):
        nodes = dict(zip(ports, line[1:-1]))
        probe = line[0][1:]
        assert (nodes["DIN_B"], nodes["RESET"], nodes["SET"]) == ("vdd", f"reset_{probe}", f"set_{probe}")


def test_deck_fails_on_a_port_without_a_level():
    kit = kits.load("sky130")
    corner = sense_amp_caps.spec_corner("sky130", "tt")
    text = sense_amp_caps.opened(cell(ports=f"{PORTS} VPP BLL_X"))
    with pytest.raises(BenchError, match="no level for the ports VPP BLL_X"):
        sense_amp_caps.deck(kit, corner, "extracted", text, 0.5)


# couplings of the switching nets
SWITCHING_DEVICES = [
    "X0 tail latch_right latch_left VSS nfet w=1.4 l=0.4",
    "X1 latch_right latch_left tail VSS nfet w=1.4 l=0.4",
    "X2 pre_b PRE VSS VSS nfet w=0.42 l=0.15",
    "X3 tail SENSE_SMALL VSS VSS nfet w=0.42 l=0.5",
]


def switching_cell(capacitors, devices=SWITCHING_DEVICES) -> str:
    return "\n".join([f".subckt sense_amp {PORTS}", *devices, *capacitors, ".ends sense_amp"]) + "\n"


def coupling_of(text: str) -> dict[str, list[float]]:
    return {net: pytest.approx([left, right]) for net, left, right in sense_amp_caps.couplings(text)}


def test_couplings_of_each_net_to_each_node():
    text = switching_cell(["Ca latch_left tail 1f", "Cb TAIL LATCH_RIGHT 2f", "Cc latch_left PRE_B 4f",
                           "Cd we latch_left 8f", "Ce Latch_Right eq 16f", "Cf latch_left VDD 32f"])
    assert coupling_of(text) == {"TAIL": [1, 2], "SENSE_SMALL": [0, 0], "SENSE_LARGE": [0, 0], "PRE_B": [4, 0],
                                 "EQ": [0, 16], "WE": [8, 0]}
    assert sense_amp_caps.imbalance(sense_amp_caps.couplings(text)) == pytest.approx(1 - 2 + 4 - 16 + 8)


def test_couplings_sum_the_capacitors_of_one_pair():
    text = switching_cell(["Ca latch_left tail 1f", "Cb tail latch_left 0.5f", "Cc TAIL latch_left 0.25e-15"])
    assert coupling_of(text)["TAIL"] == [1.75, 0]


@pytest.mark.parametrize("capacitors, sign", [
    (["Ca latch_left tail 3f", "Cb latch_right tail 1f"], 1),
    (["Ca latch_left tail 1f", "Cb latch_right tail 3f"], -1),
], ids=["left_larger", "right_larger"])
def test_imbalance_keeps_its_sign(capacitors, sign):
    assert sense_amp_caps.imbalance(sense_amp_caps.couplings(switching_cell(capacitors))) == pytest.approx(2 * sign)


@pytest.mark.parametrize("left, right, met", [
    (0.126, 0.100, False), (0.124, 0.100, True), (0.100, 0.126, False), (0.100, 0.124, True),
])
def test_imbalance_limit_on_both_sides(left, right, met):
    # split over two nets, so that only the sum meets or misses
    text = switching_cell([f"Ca latch_left tail {left / 2}f", f"Cb latch_left we {left / 2}f",
                           f"Cc latch_right tail {right / 2}f", f"Cd latch_right eq {right / 2}f"])
    found = sense_amp_caps.imbalance(sense_amp_caps.couplings(text))
    assert sense_amp_caps.within(found, sense_amp_caps.IMBALANCE_LIMIT_FF) == met


@pytest.mark.parametrize("net", ["TAIL", "PRE_B"])
def test_couplings_fail_on_a_missing_net(net):
    devices = [re.sub(net, "net9", line, flags=re.IGNORECASE) for line in SWITCHING_DEVICES]
    with pytest.raises(BenchError, match=f"no net {net}"):
        sense_amp_caps.couplings(switching_cell(["Ca latch_left VDD 1f"], devices))


def test_couplings_fail_on_a_missing_port_net():
    text = switching_cell(["Ca latch_left tail 1f"]).replace(" WE ", " WRITE ")
    with pytest.raises(BenchError, match="no net WE"):
        sense_amp_caps.couplings(text)


def test_couplings_fail_without_a_latch_node():
    devices = [line.replace("latch_right", "net9") for line in SWITCHING_DEVICES]
    with pytest.raises(BenchError, match="no net LATCH_RIGHT"):
        sense_amp_caps.couplings(switching_cell(["Ca latch_left tail 1f"], devices))


def test_couplings_do_not_take_a_parameter_for_a_net():
    devices = [*[line for line in SWITCHING_DEVICES if "pre_b" not in line], "X2 VSS PRE VSS VSS nfet pre_b=1"]
    with pytest.raises(BenchError, match="no net PRE_B"):
        sense_amp_caps.couplings(switching_cell([], devices))


@pytest.mark.parametrize("line, message", [
    ("Cx VDD 1f", "cannot read the capacitor line"),
    ("Cx latch_left tail 1x", "cannot read the value"),
    ("Cx VDD VSS abc", "cannot read the value"),
])
def test_couplings_fail_on_a_garbled_capacitor(line, message):
    # the garbled line need not touch a latch node
    with pytest.raises(BenchError, match=message):
        sense_amp_caps.couplings(switching_cell(["Ca latch_left tail 1f", line]))


# latch nodes against their devices and each other
@pytest.mark.parametrize("extracted, met", [(14.1, False), (13.9, True)])
def test_ratio_limit(extracted, met):
    assert sense_amp_caps.within(sense_amp_caps.ratio(extracted, 10.0), sense_amp_caps.RATIO_LIMIT) == met


@pytest.mark.parametrize("extracted, devices", [(10.0, 0.0), (10.0, -1.0), (0.0, 10.0), (math.nan, 10.0)])
def test_ratio_fails_without_positive_capacitances(extracted, devices):
    with pytest.raises(BenchError, match="not both positive"):
        sense_amp_caps.ratio(extracted, devices)


@pytest.mark.parametrize("left, right, met", [
    (10.203, 10.0, False), (10.201, 10.0, True), (10.0, 10.203, False), (10.0, 10.201, True),
])
def test_difference_limit_on_both_sides(left, right, met):
    found = sense_amp_caps.difference_pct(left, right)
    assert math.copysign(1, found) == math.copysign(1, left - right)
    assert sense_amp_caps.within(found, sense_amp_caps.DIFFERENCE_LIMIT_PCT) == met


@pytest.mark.parametrize("left, right", [(0.0, 10.0), (10.0, -1.0), (math.nan, 10.0)])
def test_difference_fails_without_positive_capacitances(left, right):
    with pytest.raises(BenchError, match="not both positive"):
        sense_amp_caps.difference_pct(left, right)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_within_refuses_what_is_not_a_number(value):
    assert not sense_amp_caps.within(value, 1e9)


# a faked track on the cell's schematic, simulated
@pytest.mark.parametrize("kit", KITS)
def test_a_held_track_adds_its_coupling_to_the_latch_node(kit, tmp_path):
    schematic = ROOT / "build" / kit / "spice" / "sense_amp.spice"
    if not schematic.is_file():
        pytest.fail(f"{schematic} is missing; run make cells KIT={kit} first")
    text = schematic.read_text()
    ports, _ = subcircuit(text, "sense_amp")
    header = re.search(r"^\.subckt sense_amp .*$", text, re.MULTILINE | re.IGNORECASE).group(0)
    faked = text.replace(header, f".subckt sense_amp BLL_3 {' '.join(ports)}\n+ BLR_3")
    faked = re.sub(r"^\.ends\b", "Cw0 BLL_3 LATCH_LEFT 1f\nCw1 LATCH_RIGHT BLR_3 0.5f\n"
                   "Cw2 BLL VSS 1f\nCw3 BLR VSS 1f\n.ends", faked, count=1, flags=re.MULTILINE)
    (tmp_path / "faked.spice").write_text(faked)
    figures = dict(sense_amp_caps.measure(kit, "tt", schematic, tmp_path / "faked.spice", tmp_path / "work"))
    for node, added in (("latch_left", 1.0), ("latch_right", 0.5)):
        assert figures[f"{node}_extracted_ff"] - figures[f"{node}_devices_ff"] == pytest.approx(added, abs=0.01)
        assert figures[f"{node}_devices_ff"] == pytest.approx(figures[f"{node}_schematic_ff"], rel=1e-6)
    assert figures["coupling_imbalance_ff"] == 0


# wiring share against the hand sum, after signoff has extracted the cell
@pytest.mark.after_signoff
@pytest.mark.parametrize("kit", KITS)
def test_wiring_share_matches_the_hand_sum(kit, tmp_path):
    schematic = ROOT / "build" / kit / "spice" / "sense_amp.spice"
    extracted = ROOT / "build" / "signoff" / f"ram_{kit}" / "netlists" / "sense_amp.spice"
    for path in (schematic, extracted):
        if not path.is_file():
            pytest.fail(f"{path} is missing; `make` writes the schematic and `signoff run` the extracted netlist")
    figures = dict(sense_amp_caps.measure(kit, "tt", schematic, extracted, tmp_path / "work"))
    for name, value in figures.items():
        print(f"{kit} {name} = {value:.4g}")

    # every capacitor on the node goes to a held node, so it counts fully
    for node in ("latch_left", "bll"):
        share = figures[f"{node}_extracted_ff"] - figures[f"{node}_devices_ff"]
        wiring = figures[f"{node}_wiring_ff"]
        assert agrees_within(share, wiring, HAND_SUM_TOLERANCE), \
            f"{kit} {node}: extracted less devices is {share:.4g} fF, the capacitors sum to {wiring:.4g} fF"
