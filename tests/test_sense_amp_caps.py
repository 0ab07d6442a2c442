import re
from pathlib import Path

import pytest

from benches import sense_amp_caps
from motif_ram.simulation import BenchError

ROOT = Path(__file__).resolve().parent.parent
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


# wiring share against the hand sum, after signoff has extracted the cell
@pytest.mark.after_signoff
@pytest.mark.parametrize("kit", KITS)
def test_wiring_share_matches_the_hand_sum(kit, tmp_path):
    schematic = ROOT / "build" / kit / "spice" / "sense_amp.spice"
    extracted = ROOT / "build" / "signoff" / f"ram_{kit}" / "netlists" / "sense_amp.spice"
    for path in (schematic, extracted):
        if not path.is_file():
            pytest.fail(f"{path} is missing; `make` writes the schematic and `signoff run` the extracted netlist")
    figures = dict(sense_amp_caps.measure(kit, schematic, extracted, tmp_path / "work"))
    for name, value in figures.items():
        print(f"{kit} {name} = {value:.4g}")

    # every capacitor on the node goes to a held node, so it counts fully
    for node in ("latch_left", "bll"):
        share = figures[f"{node}_extracted_ff"] - figures[f"{node}_devices_ff"]
        wiring = figures[f"{node}_wiring_ff"]
        assert agrees_within(share, wiring, HAND_SUM_TOLERANCE), \
            f"{kit} {node}: extracted less devices is {share:.4g} fF, the capacitors sum to {wiring:.4g} fF"
