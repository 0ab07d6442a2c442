"""Schematics of the sense amplifier's layout primitives and their netlists."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from motif_ram import kits

ROOT = Path(__file__).resolve().parent.parent
NETLISTER = ROOT / "xschem" / "netlist.py"
CELLS = ROOT / "xschem" / "cells"
PORTS = {
    "latch_pair": ["LEFT", "RIGHT", "TAIL", "VSS"],
    "transfer_pair": ["BLL", "BLR", "LEFT", "RIGHT", "GATE", "VSS"],
    "guard_ring": ["VSS"],
}
# device: drain, gate, source, bulk and the kit table's size
DEVICES = {
    "latch_pair": {
        "latch_left": (["LEFT", "RIGHT", "TAIL", "VSS"], "latch"),
        "latch_right": (["RIGHT", "LEFT", "TAIL", "VSS"], "latch"),
        "dummy_left": (["LEFT", "VSS", "VSS", "VSS"], "latch"),
        "dummy_right": (["RIGHT", "VSS", "VSS", "VSS"], "latch"),
    },
    "transfer_pair": {
        "transfer_left": (["LEFT", "GATE", "BLL", "VSS"], "transfer"),
        "transfer_right": (["RIGHT", "GATE", "BLR", "VSS"], "transfer"),
    },
    "guard_ring": {},
}


def run_netlister(kit, schematic, out, home):
    home.mkdir(exist_ok=True)
    return subprocess.run([sys.executable, str(NETLISTER), kit, str(schematic), str(out)],
                          cwd=ROOT, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True)


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def netlists(request, tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp(request.param)
    found = {}
    for cell in PORTS:
        out = folder / f"{cell}.spice"
        result = run_netlister(request.param, CELLS / f"{cell}.sch", out, folder / "home")
        assert result.returncode == 0, result.stderr
        found[cell] = out.read_text()
    return kits.load(request.param), found


def subcircuit(text, cell):
    """Ports and body lines of one .subckt, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt {cell}(\s|$)", line))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:end]


def size(fields, key):
    """One W or L from a device line, in um, as either kit writes it."""
    values = [field.split("=", 1)[1] for field in fields if field.lower().startswith(key + "=")]
    assert len(values) == 1, fields
    return float(values[0].removesuffix("u"))


@pytest.mark.parametrize("cell", list(PORTS))
def test_ports_in_order(netlists, cell):
    _, found = netlists
    ports, _ = subcircuit(found[cell], cell)
    assert ports == PORTS[cell]


@pytest.mark.parametrize("cell", ["latch_pair", "transfer_pair"])
def test_devices_nets_and_sizes(netlists, cell):
    kit, found = netlists
    _, body = subcircuit(found[cell], cell)
    devices = {line.split()[0]: line.split()[1:] for line in body}
    assert sorted(devices) == sorted(f"X{name}" for name in DEVICES[cell])
    for name, (nets, key) in DEVICES[cell].items():
        fields = devices[f"X{name}"]
        assert fields[:4] == nets, name
        assert fields[4] == kit.model("core_nmos"), name
        assert size(fields, "w") == pytest.approx(kit.sense_amp[f"{key}_width"]), name
        assert size(fields, "l") == pytest.approx(kit.sense_amp[f"{key}_length"]), name


def test_guard_ring_has_no_devices(netlists):
    _, found = netlists
    _, body = subcircuit(found["guard_ring"], "guard_ring")
    assert body == []


@pytest.mark.parametrize("cell", list(PORTS))
def test_schematic_names_no_kit_device_or_size(cell):
    text = (CELLS / f"{cell}.sch").read_text()
    for line in text.splitlines():
        if line.startswith("C {nmos_role.sym}"):
            attributes = re.search(r"\{([^}]*)\}\s*$", line).group(1).split()
            values = [attribute.split("=", 1)[1] for attribute in attributes if not attribute.startswith("name=")]
            assert not any(re.search(r"\d", value) for value in values), line
    assert "sky130" not in text and "sg13" not in text


def test_missing_schematic_fails(tmp_path):
    out = tmp_path / "missing.spice"
    result = run_netlister("sky130", CELLS / "missing_primitive.sch", out, tmp_path / "home")
    assert result.returncode == 1
    assert "netlist.py: no schematic" in result.stderr
    assert not out.exists()
