"""Kit-neutral storage_cell schematic and its netlister."""

from __future__ import annotations

import math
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
SCHEMATIC = ROOT / "xschem" / "cells" / "storage_cell.sch"
PORTS = ["BL", "WL0", "WL1", "PLATE", "VSS"]
DEVICES = {
    "pass0": (["BL", "WL0", "SN0", "VSS"], "pass", "pass"),
    "capacitor0": (["SN0", "PLATE", "SN0", "VSS"], "storage_capacitor", "capacitor"),
    "pass1": (["BL", "WL1", "SN1", "VSS"], "pass", "pass"),
    "capacitor1": (["SN1", "PLATE", "SN1", "VSS"], "storage_capacitor", "capacitor"),
}


def run_netlister(kit: str, out: Path, home: Path) -> subprocess.CompletedProcess:
    # CI starts with an empty HOME, so each run gets a fresh one
    home.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    return subprocess.run([sys.executable, str(NETLISTER), kit, str(SCHEMATIC), str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.fixture(scope="module")
def xschem():
    # A missing xschem must fail the run, not skip the netlist checks
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def netlisted(request, xschem, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    out = folder / "storage_cell.spice"
    result = run_netlister(request.param, out, folder / "home")
    assert result.returncode == 0, result.stderr
    return kits.load(request.param), out.read_text()


def microns(value: str) -> float:
    # SKY130 cards give plain microns, SG13G2 cards carry the u suffix
    return float(value[:-1]) if value.lower().endswith("u") else float(value)


def devices(text: str) -> dict[str, tuple[list[str], str, dict[str, str]]]:
    found = {}
    for line in text.splitlines():
        if not line.upper().startswith("X"):
            continue
        fields = line.split()
        nets = [f for f in fields[1:] if "=" not in f]
        params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
        found[fields[0][1:]] = (nets[:-1], nets[-1], {k.lower(): v for k, v in params.items()})
    return found


def test_subckt_ports(netlisted):
    _, text = netlisted
    subckts = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert subckts == [[".subckt", "storage_cell", *PORTS]]
    assert sum(line.lower().startswith(".ends") for line in text.splitlines()) == 1


def test_only_the_subcircuit(netlisted):
    _, text = netlisted
    cards = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert cards[0].lower().startswith(".subckt") and cards[-1].lower().startswith(".ends")
    assert not any(re.match(r"\.(lib|include|end)\b", line, re.I) for line in cards)
    assert not any(line[0].upper() in "VI" for line in cards)


def test_devices_and_nets(netlisted):
    kit, text = netlisted
    found = devices(text)
    assert sorted(found) == sorted(DEVICES)
    for name, (nets, role, _) in DEVICES.items():
        assert found[name][0] == nets, name
        assert found[name][1] == kit.model(role), name


def test_sizes_from_kit_table(netlisted):
    kit, text = netlisted
    for name, (_, _, prefix) in DEVICES.items():
        params = devices(text)[name][2]
        assert math.isclose(microns(params["w"]), kit.storage_cell[f"{prefix}_width"]), name
        assert math.isclose(microns(params["l"]), kit.storage_cell[f"{prefix}_length"]), name


def test_unknown_kit_fails(tmp_path):
    out = tmp_path / "storage_cell.spice"
    result = run_netlister("nokit", out, tmp_path / "home")
    assert result.returncode != 0
    assert "known kits" in result.stderr
    assert not out.exists()


def test_schematic_names_no_kit_device_or_size():
    text = SCHEMATIC.read_text()
    for name in kits.known_kits():
        kit = kits.load(name)
        for role in kit.devices:
            assert kit.model(role) not in text
    for line in text.splitlines():
        if line.startswith("C {nmos_role.sym}"):
            attributes = re.search(r"\{([^}]*)\}\s*$", line).group(1).split()
            values = [a.split("=", 1)[1] for a in attributes if not a.startswith("name=")]
            assert not any(re.search(r"\d", value) for value in values), line
