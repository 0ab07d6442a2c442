import math
import re

import pytest

from benches import storage_cap
from motif_ram import kits
from motif_ram.simulation import BenchError

CELL = """* storage_cell, extracted by Magic
.subckt storage_cell BL WL0 WL1 PLATE VSS
X0 sn1 PLATE sn1 VSS nmos_core w=0.42 l=1
X1 sn1 WL1 BL VSS nmos_core w=0.42 l=0.15
X2 sn0 PLATE sn0 VSS nmos_core w=0.42 l=1
X3 BL WL0 sn0 VSS nmos_core w=0.42 l=0.15
Cw0 BL PLATE 3.6e-17
.ends storage_cell
"""
OXIDE = {kit: storage_cap.OXIDE[kits.load(kit).model("storage_capacitor")] for kit in ("sky130", "sg13g2")}
KIT_BLOCK = {kit: oxide["block"] for kit, oxide in OXIDE.items()}
KIT_PATTERN = {kit: oxide["pattern"] for kit, oxide in OXIDE.items()}


# oxide thickness from a model file
def test_oxide_thickness_reads_the_one_value():
    text = ".subckt dev d g s b\n+ toxe = 4.148E-9\n+ toxe = 4.148E-9\n.ends\n+ toxe = 9e-9\n"
    assert storage_cap.oxide_thickness(text, r"\.subckt dev.*?\.ends", r"\btoxe\s*=\s*(\S+)") == 4.148e-9


def test_oxide_thickness_fails_on_two_values():
    text = ".subckt dev d g s b\n+ toxe = 4.1e-9\n+ toxe = 4.2e-9\n.ends\n"
    with pytest.raises(BenchError, match="several"):
        storage_cap.oxide_thickness(text, r"\.subckt dev.*?\.ends", r"\btoxe\s*=\s*(\S+)")


@pytest.mark.parametrize("text, message", [
    (".subckt dev d g s b\n+ vth0 = 0.4\n.ends\n", "no oxide"),
    (".subckt other d g s b\n+ toxe = 4e-9\n.ends\n", "block not found"),
])
def test_oxide_thickness_fails_when_absent(text, message):
    with pytest.raises(BenchError, match=message):
        storage_cap.oxide_thickness(text, r"\.subckt dev.*?\.ends", r"\btoxe\s*=\s*(\S+)")


@pytest.mark.parametrize("kit, text, value", [
    ("sky130", ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n+ epsrox = 3.9 toxe = 4.148E-9\n.ends\n"
               ".subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b\n+ toxe = 4.2e-9\n.ends\n", 4.148e-9),
    ("sg13g2", "+ toxo = '7.4256e-09*sg13g2_hv_nmos_toxo'\n+ toxo = '6.945e-09*sg13g2_hv_pmos_toxo'\n"
               "+ toxo = '2.2404e-09*sg13g2_lv_nmos_toxo'\n", 7.4256e-9),
])
def test_oxide_thickness_reads_the_kit_model_form(kit, text, value):
    assert storage_cap.oxide_thickness(text, KIT_BLOCK[kit], KIT_PATTERN[kit]) == value


def test_oxide_capacitance_per_area():
    # 3.9 eps0 over 4.148 nm
    assert storage_cap.oxide_capacitance(4.148e-9) == pytest.approx(8.325, rel=1e-3)
    assert storage_cap.oxide_capacitance(2.2404e-9) == pytest.approx(15.41, rel=1e-3)


# storage nodes as ports
def test_open_subcircuit_adds_storage_nodes():
    text = storage_cap.open_subcircuit(CELL)
    lines = text.splitlines()
    assert lines[0] == ".subckt storage_cell_open BL WL0 WL1 PLATE VSS sn0 sn1"
    assert lines[-1] == ".ends storage_cell_open"
    assert "X3 BL WL0 sn0 VSS nmos_core w=0.42 l=0.15" in lines
    assert len(lines) == CELL.count("\n") - 1


def test_open_subcircuit_fails_without_storage_node():
    with pytest.raises(BenchError, match="sn0"):
        storage_cap.open_subcircuit(CELL.replace("sn0", "net7"))


def test_open_subcircuit_fails_when_node_is_a_port():
    with pytest.raises(BenchError, match="already a port"):
        storage_cap.open_subcircuit(CELL.replace("PLATE VSS\n", "PLATE VSS sn1\n", 1))


def test_open_subcircuit_fails_without_cell():
    with pytest.raises(BenchError, match="no subcircuit"):
        storage_cap.open_subcircuit(CELL.replace("storage_cell", "other_cell"))


# sweep and averages
def test_sweep_holds_zero_half_and_one():
    levels = storage_cap.sweep_levels(1.1)
    assert levels[0] == 0.0 and levels[-1] == 1.1
    assert levels[len(levels) // 2] == pytest.approx(0.55)
    assert [storage_cap.millivolts(level) for level in levels][:3] == [0, 110, 220]


def test_sweep_needs_even_steps():
    with pytest.raises(BenchError):
        storage_cap.sweep_levels(0.7, steps=5)


def test_average_capacitance():
    assert storage_cap.average_capacitance([0.0, 0.5, 1.0], [3.0, 3.0, 3.0]) == pytest.approx(3.0)
    # a linear fall from 4 to 2 fF stores the charge of 3 fF
    assert storage_cap.average_capacitance([0.0, 0.25, 1.0], [4.0, 3.5, 2.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("levels, values", [([0.0, 1.0], [3.0]), ([0.0], [3.0]), ([1.0, 0.0], [3.0, 3.0])])
def test_average_capacitance_fails_on_bad_input(levels, values):
    with pytest.raises(BenchError):
        storage_cap.average_capacitance(levels, values)


# droop time
def test_droop_of_a_stored_one():
    # 3 fF, 10 pA out of the node, 150 mV
    assert storage_cap.droop_time(3.0, -10.0, -1) == pytest.approx(45.0)


def test_droop_of_a_stored_zero():
    assert storage_cap.droop_time(3.0, 1000.0, 1) == pytest.approx(0.45)


def test_droop_is_infinite_when_the_current_holds_the_level():
    assert storage_cap.droop_time(3.0, 10.0, -1) == math.inf
    assert storage_cap.droop_time(3.0, -10.0, 1) == math.inf
    assert storage_cap.droop_time(3.0, 0.0, 1) == math.inf


def test_droop_fails_without_capacitance():
    with pytest.raises(BenchError):
        storage_cap.droop_time(0.0, -10.0, -1)


# leakage cases
def test_leakage_cases_add_a_grounded_word_line_only_below_ground():
    names = [case["name"] for case in storage_cap.leakage_cases(1.98, 0.0, 1.1)]
    assert names == ["one", "one_plate_at_node", "zero", "zero_plate_at_node"]
    cases = {case["name"]: case for case in storage_cap.leakage_cases(1.32, -0.18, 0.7)}
    assert set(cases) == {"one", "one_plate_at_node", "one_word_line_ground",
                          "zero", "zero_plate_at_node", "zero_word_line_ground"}
    assert cases["one"] == {"name": "one", "node": 0.7, "bitline": 0.0, "word_line": -0.18, "plate": 1.32}
    assert cases["zero_plate_at_node"]["plate"] == 0.0
    assert cases["zero_word_line_ground"]["word_line"] == 0.0


# decks
TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vpp": 2.5, "vwll": -0.2}}
HOT = {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 85, "params": {"vpp": 2.75, "vwll": -0.18}}


def plates(deck) -> dict[str, str]:
    """The node on the plate port of each cell instance."""
    return {line.split()[0]: line.split()[4] for line in deck.circuit if line.startswith("X")}


def test_every_reported_figure_is_echoed():
    kit = kits.load("sg13g2")
    deck = storage_cap.capacitance_deck(kit, TYPICAL, 0.7)
    text = deck.text()
    assert not re.search(r"^\s*\.lib\b", text, re.IGNORECASE | re.MULTILINE) and "sg13g2_hv_nmos_ctl" in text
    assert len(deck.expected) == 3 * 11
    for name in deck.expected:
        assert f'echo "figure {name} = $&' in text
    deck = storage_cap.leakage_deck(kit, HOT, 0.7)
    assert ".temp 85" in deck.text()
    assert "leak_zero_word_line_ground_pa" in deck.expected


@pytest.mark.parametrize("kit, plate", [("sg13g2", "vpp"), ("sky130", "vdd")])
def test_capacitance_deck_puts_the_plate_on_the_plate_supply(kit, plate):
    corner = dict(TYPICAL, vdd=1.8, params={"vpp": 3.3, "vwll": 0.0}) if kit == "sky130" else TYPICAL
    deck = storage_cap.capacitance_deck(kits.load(kit), corner, 0.7)
    found = plates(deck)
    assert {found[f"X{method}0"] for method in ("on", "off", "node")} == {plate}
    assert f"V{plate} {plate} 0 {storage_cap.supplies(corner)[plate]:g}" in deck.circuit
    assert f"Vplate0 plate0 0 DC {storage_cap.supplies(corner)[plate]:g} AC 1" in deck.circuit


def test_leakage_deck_puts_the_plate_on_vpp_on_sg13g2():
    deck = storage_cap.leakage_deck(kits.load("sg13g2"), HOT, 0.7)
    assert "Vplate_one plate_one 0 2.75" in deck.circuit
    assert "Vplate_zero_word_line_ground plate_zero_word_line_ground 0 2.75" in deck.circuit
    assert "Vplate_one_plate_at_node plate_one_plate_at_node 0 0.7" in deck.circuit


def test_supplies_of_a_corner():
    assert storage_cap.supplies(HOT) == {"vdd": 1.32, "vpp": 2.75, "vwll": -0.18}


def test_netlist_of_another_kit_fails(tmp_path):
    netlist = tmp_path / "storage_cell.spice"
    netlist.write_text(CELL)
    assert storage_cap.main(["--kit", "sky130", "--netlist", str(netlist), "--work", str(tmp_path / "work")]) == 1
    assert not (tmp_path / "work").exists()


def test_capacitor_without_an_oxide_source_fails(tmp_path):
    kit = kits.load("sg13g2")
    other = kits.Kit(**{**kit.__dict__, "devices": dict(kit.devices, storage_capacitor="sg13_hv_pmos")})
    netlist = tmp_path / "storage_cell.spice"
    netlist.write_text(CELL)
    with pytest.raises(BenchError, match="no oxide source"):
        storage_cap.measure(other, netlist, tmp_path / "work", 0.7, jobs=1)
