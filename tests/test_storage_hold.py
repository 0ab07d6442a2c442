import subprocess
import sys
from pathlib import Path

import pytest

from motif_ram import kits

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import storage_cap  # noqa: E402

HOLD_US = 10.0


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def figures(request, tmp_path_factory):
    kit = kits.load(request.param)
    work = tmp_path_factory.mktemp(f"hold_{kit.name}")
    gds = ROOT / "build" / kit.name / "gds" / "storage_cell.gds"
    assert gds.is_file(), f"{gds} is missing; run make cells KIT={kit.name} first"
    subprocess.run(["signoff", "extract", f"signoff/ram_{kit.name}.toml", "storage_cell",
                    "--out", str(work / "log"), "--to", str(work / "net"), "-j", "1"],
                   cwd=ROOT, check=True, capture_output=True)
    measured = storage_cap.measure(kit, work / "net" / "storage_cell.spice", work / "sim",
                                   storage_cap.KIT_DECK[kit.name]["stored_one"], jobs=2)
    return kit, dict(measured)


def test_storage_node_holds_at_ff_hot(figures):
    """A stored 0 and a stored 1 each keep 150 mV of their level for 10 us at ff_hot."""
    kit, values = figures
    for state in ("zero", "one"):
        droop = values[f"hot_droop_{state}_us"]
        assert droop >= HOLD_US, f"{kit.name}: a stored {state} moves 150 mV in {droop:.3g} us"


def test_capacitance_agrees_with_the_oxide(figures):
    """Plate-to-node capacitance at a stored 0 within 25 % of Cox W L."""
    kit, values = figures
    ratio = values["cs_plate_zero_over_hand"]
    assert 0.75 <= ratio <= 1.25, f"{kit.name}: plate capacitance is {ratio:.2f} of the oxide value"
