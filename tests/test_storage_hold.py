import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import storage_cap  # noqa: E402

HOLD_US = 10.0


@pytest.fixture(scope="module")
def figures(extracted, tmp_path_factory):
    kit, netlist, _ = extracted
    work = tmp_path_factory.mktemp(f"hold_{kit.name}")
    measured = storage_cap.measure(kit, netlist, work, storage_cap.KIT_DECK[kit.name]["stored_one"], jobs=2)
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
