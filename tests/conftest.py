import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

PENDING = ROOT / "signoff" / "pending"


def miss_rows() -> dict[str, str]:
    """Own failing test cases listed under miss: in signoff/pending, by test name."""
    rows = {}
    for line in PENDING.read_text().splitlines():
        if line.startswith("miss:") and not line.startswith("miss:*"):
            key, _, reason = line.partition(" ")
            rows[key[len("miss:"):]] = reason.strip()
    return rows


def pytest_collection_modifyitems(config, items):
    # a listed miss still runs, and must still fail: once it passes, strict xfail fails the run
    # so that its row is dropped
    rows = miss_rows()
    names = {item.name for item in items}
    for item in items:
        if item.name in rows:
            item.add_marker(pytest.mark.xfail(reason="miss: " + rows[item.name], strict=True))
    # the default run leaves out the checks that follow the sign-off, which may still hold a miss row
    whole_run = not config.getoption("keyword") and config.getoption("markexpr") in ("", "not after_signoff") \
        and all(Path(arg).resolve() in (ROOT / "tests", ROOT) for arg in config.args)
    defined = {name for path in (ROOT / "tests").glob("test_*.py")
               for name in re.findall(r"^def (test_\w+)", path.read_text(), re.M)}
    stale = sorted(row for row in set(rows) - names if row.split("[")[0] not in defined)
    if whole_run and stale:
        raise pytest.UsageError(f"signoff/pending names miss: rows with no test: {', '.join(stale)}")


@pytest.fixture(scope="session", params=["sky130", "sg13g2"])
def extracted(request, tmp_path_factory):
    """storage_cell of one kit extracted by signoff: (kit, netlist, log folder)."""
    import subprocess

    from motif_ram import kits
    kit = kits.load(request.param)
    work = tmp_path_factory.mktemp(f"extract_{kit.name}")
    gds = ROOT / "build" / kit.name / "gds" / "storage_cell.gds"
    assert gds.is_file(), f"{gds} is missing; run make cells KIT={kit.name} first"
    subprocess.run(["signoff", "extract", f"signoff/ram_{kit.name}.toml", "storage_cell",
                    "--out", str(work / "log"), "--to", str(work / "net"), "-j", "1"],
                   cwd=ROOT, check=True, capture_output=True)
    return kit, work / "net" / "storage_cell.spice", work / "log"
