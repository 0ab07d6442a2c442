from pathlib import Path

import pytest

from benches import standin_timing
from benches.standin_timing import standin
from motif_ram import kits
from motif_ram.simulation import BenchError

# two bitlines of 64 cells and a dummy, sense amplifier of ten
COLUMN_TRANSISTORS = 2 * 65 * 2 + 10
# 16 slices of 8 cells and a dummy a side, 18 word-line inverters
ARRAY_TRANSISTORS = 16 * (2 * 9 * 2 + 10) + 18 * 2


def devices(path: Path) -> list[str]:
    return [line for line in path.read_text().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("block, count", [("column", COLUMN_TRANSISTORS), ("array", ARRAY_TRANSISTORS)])
def test_transistor_count(tmp_path, kit, block, count):
    path, transistors = standin.write_deck(kit, block, 2, tmp_path)
    assert transistors == count
    assert len(devices(path)) == count
    lines = path.read_text().splitlines()
    assert ".options klu" in lines
    assert not any(line.lower().startswith(".lib") for line in lines)
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[0] == "tran 0.1n 80n"
    assert 'echo "figure end_ns = $&f_0"' in control


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_models_from_kit_table(tmp_path, kit):
    table = kits.load(kit)
    path, _ = standin.write_deck(kit, "array", 1, tmp_path)
    models = {line.split()[5] for line in devices(path)}
    assert models == {table.model(role) for role in kits.DEVICE_ROLES}


@pytest.mark.parametrize("kit, plate", [("sky130", "vdd"), ("sg13g2", "vpp")])
def test_capacitor_plates_on_the_plate_supply(tmp_path, kit, plate):
    path, _ = standin.write_deck(kit, "column", 1, tmp_path)
    capacitors = [line.split() for line in devices(path) if line.startswith("Xc_")]
    assert len(capacitors) == 2 * 65
    assert {card[2] for card in capacitors} == {plate}
    assert f"Vpp vpp 0 {kits.load(kit).supplies['vpp']:g}" in path.read_text().splitlines()


def test_start_deck(tmp_path):
    path, transistors = standin.write_deck("sg13g2", "start", 1, tmp_path)
    assert transistors == 1
    lines = path.read_text().splitlines()
    assert lines[lines.index(".control") + 1] == "op"


def test_unknown_kit(tmp_path):
    with pytest.raises(kits.KitError):
        standin.write_deck("nokit", "column", 1, tmp_path)
    assert not list(tmp_path.iterdir())
    assert standin.main(["--kit", "nokit", "--block", "column", "--out", str(tmp_path)]) == 2


@pytest.mark.parametrize("end_ns", [80.0, 79.9, 80.1])
def test_transient_that_reached_its_end_passes(end_ns):
    standin_timing.check_end("column-2", end_ns, 2)


@pytest.mark.parametrize("end_ns", [79.89, 80.11, 40.0])
def test_transient_that_stopped_elsewhere_fails(end_ns):
    with pytest.raises(BenchError, match="stopped at"):
        standin_timing.check_end("column-2", end_ns, 2)
