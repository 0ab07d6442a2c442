"""Kit-neutral sense_amp and column schematics and their netlists."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTER = ROOT / "xschem" / "netlist.py"
SENSE_AMP_PORTS = ["BLL", "BLR", "PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "DIN", "VR", "VDD", "VSS", "DOUT"]
# supplies first: ngspice takes a late port named like a parameter for that parameter on a long line
COLUMN_PORTS = (["VDD", "VSS", "VWLL", "PLATE", "BLL", "BLR"] + [f"WLL[{row}]" for row in range(63, -1, -1)]
                + [f"WLR[{row}]" for row in range(63, -1, -1)]
                + ["DWL", "DWR", "PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "DIN", "VR", "DOUT"])


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    found = {}
    for kit in ("sky130", "sg13g2"):
        folder = tmp_path_factory.mktemp(kit)
        env = dict(os.environ, HOME=str(folder / "home"))
        (folder / "home").mkdir()
        for cell in ("sense_amp", "column"):
            out = folder / f"{cell}.spice"
            result = subprocess.run([sys.executable, str(NETLISTER), kit, str(ROOT / "xschem" / "cells" / f"{cell}.sch"),
                                     str(out)], cwd=ROOT, env=env, capture_output=True, text=True)
            assert result.returncode == 0, result.stderr
            found[kit, cell] = out.read_text()
    return found


def subcircuit(text, cell):
    """Ports and body lines of one .subckt, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif not line.startswith("*"):
            lines.append(line)
    start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt {cell}\s", line))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:end]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_sense_amp_ports_and_devices(netlists, kit):
    ports, body = subcircuit(netlists[kit, "sense_amp"], "sense_amp")
    assert ports == SENSE_AMP_PORTS
    devices = [line.split()[0] for line in body if line.startswith("X")]
    assert len(devices) == 38, devices
    # the transfer devices take their gates from the driver on EQ, never from VR directly
    transfer = [line.split() for line in body if line.startswith(("Xtransfer_left", "Xtransfer_right"))]
    assert [fields[2] for fields in transfer] == ["TRANSFER_GATE", "TRANSFER_GATE"]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_column_ports_and_instances(netlists, kit):
    ports, body = subcircuit(netlists[kit, "column"], "column")
    assert ports == COLUMN_PORTS
    cells = [line.split()[-1] for line in body if line.startswith("x")]
    assert cells.count("storage_cell") == 66
    assert cells.count("sense_amp") == 1
    assert len(cells) == 67


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_word_line_reaches_one_cell(netlists, kit):
    _, body = subcircuit(netlists[kit, "column"], "column")
    gates = [net for line in body if line.startswith("x") and line.split()[-1] == "storage_cell"
             for net in line.split()[2:4]]
    for side in ("WLL", "WLR"):
        assert sorted(net for net in gates if net.startswith(side + "[")) == sorted(f"{side}[{row}]" for row in range(64))
    # each dummy pair: the dummy cell on its own word line, the other cell held off
    assert gates.count("DWL") == gates.count("DWR") == 1
    assert gates.count("VWLL") == 2


@pytest.mark.parametrize("cell", ["sense_amp", "column"])
def test_schematic_names_no_kit_device_or_size(cell):
    text = (ROOT / "xschem" / "cells" / f"{cell}.sch").read_text()
    for line in text.splitlines():
        if line.startswith(("C {nmos_role.sym}", "C {pmos_role.sym}")):
            attributes = re.search(r"\{([^}]*)\}\s*$", line).group(1).split()
            values = [attribute.split("=", 1)[1] for attribute in attributes if not attribute.startswith("name=")]
            assert not any(re.search(r"\d", value) for value in values), line
    assert "sky130" not in text and "sg13" not in text
