import importlib.util
from pathlib import Path

import pytest

from motif_ram import kits

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("standin", ROOT / "benches" / "standin.py")
standin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standin)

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
    text = path.read_text()
    assert ".options klu" in text
    assert ".tran 0.1n 80n" in text


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_models_from_kit_table(tmp_path, kit):
    table = kits.load(kit)
    path, _ = standin.write_deck(kit, "array", 1, tmp_path)
    models = {line.split()[5] for line in devices(path)}
    assert models == {table.model(role) for role in kits.DEVICE_ROLES}


def test_start_deck(tmp_path):
    path, transistors = standin.write_deck("sg13g2", "start", 1, tmp_path)
    assert transistors == 1
    assert ".op" in path.read_text()


def test_unknown_kit(tmp_path):
    with pytest.raises(kits.KitError):
        standin.write_deck("nokit", "column", 1, tmp_path)
    assert not list(tmp_path.iterdir())
    assert standin.main(["--kit", "nokit", "--block", "column", "--out", str(tmp_path)]) == 2
