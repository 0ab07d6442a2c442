"""Kit-neutral sense_amp, data_io and column schematics and their netlists."""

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
SENSE_AMP_PORTS = ["BLL", "BLR", "PRE", "EQ", "SENSE_SMALL", "SENSE_LARGE", "WE", "DIN", "DIN_B", "VR", "VDD", "VSS",
                   "RESET", "SET"]
SENSE_AMP_DEVICES = ["transfer_left", "transfer_right", "gate_pass", "gate_clear", "latch_left", "latch_right",
                     "dummy_left", "dummy_right", "latch_pmos_left", "latch_pmos_right", "precharge_left",
                     "precharge_right", "precharge_tail", "precharge_inverter_n", "precharge_inverter_p", "small_tail",
                     "large_tail", "equalize", "write_enable_left", "write_data_left", "write_enable_right",
                     "write_data_right", "reset_buffer_n", "reset_buffer_p", "set_buffer_n", "set_buffer_p"]
DATA_IO_PORTS = ["DIN", "RESET", "SET", "SENSE_LARGE", "VDD", "VSS", "DIN_B", "DOUT"]
# device: drain, gate, source, bulk, role and the kit table's width and length
DATA_IO_DEVICES = {
    "data_inverter_n": (["DIN_B", "DIN", "VSS", "VSS"], "core_nmos", "logic_nmos_width", "logic_length"),
    "data_inverter_p": (["DIN_B", "DIN", "VDD", "VDD"], "core_pmos", "logic_pmos_width", "logic_length"),
    "q_n_reset": (["Q", "RESET", "RESET_STACK", "VSS"], "core_nmos", "logic_nmos_width", "logic_length"),
    "q_n_reset_enable": (["RESET_STACK", "SENSE_LARGE", "VSS", "VSS"], "core_nmos", "logic_nmos_width", "logic_length"),
    "q_p_reset_enable": (["Q_STACK", "SENSE_LARGE", "VDD", "VDD"], "core_pmos", "logic_pmos_width", "logic_length"),
    "q_n_hold": (["Q", "Q_B", "VSS", "VSS"], "core_nmos", "logic_nmos_width", "logic_length"),
    "q_p_reset": (["Q_STACK", "RESET", "VDD", "VDD"], "core_pmos", "logic_pmos_width", "logic_length"),
    "q_p_hold": (["Q", "Q_B", "Q_STACK", "VDD"], "core_pmos", "logic_pmos_width", "logic_length"),
    "q_b_n_set": (["Q_B", "SET", "SET_STACK", "VSS"], "core_nmos", "logic_nmos_width", "logic_length"),
    "q_b_n_set_enable": (["SET_STACK", "SENSE_LARGE", "VSS", "VSS"], "core_nmos", "logic_nmos_width", "logic_length"),
    "q_b_p_set_enable": (["Q_B_STACK", "SENSE_LARGE", "VDD", "VDD"], "core_pmos", "logic_pmos_width", "logic_length"),
    "q_b_n_hold": (["Q_B", "Q", "VSS", "VSS"], "core_nmos", "logic_nmos_width", "logic_length"),
    "q_b_p_set": (["Q_B_STACK", "SET", "VDD", "VDD"], "core_pmos", "logic_pmos_width", "logic_length"),
    "q_b_p_hold": (["Q_B", "Q", "Q_B_STACK", "VDD"], "core_pmos", "logic_pmos_width", "logic_length"),
    "output_n": (["DOUT", "Q_B", "VSS", "VSS"], "core_nmos", "output_nmos_width", "logic_length"),
    "output_p": (["DOUT", "Q_B", "VDD", "VDD"], "core_pmos", "output_pmos_width", "logic_length"),
}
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
        for cell in ("sense_amp", "data_io", "column"):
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


def size(fields, key):
    """One W or L from a device line, in um, as either kit writes it."""
    values = [field.split("=", 1)[1] for field in fields if field.lower().startswith(key + "=")]
    assert len(values) == 1, fields
    return float(values[0].removesuffix("u"))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_sense_amp_ports_and_devices(netlists, kit):
    ports, body = subcircuit(netlists[kit, "sense_amp"], "sense_amp")
    assert ports == SENSE_AMP_PORTS
    devices = [line.split()[0] for line in body if line.startswith("X")]
    assert devices == [f"X{name}" for name in SENSE_AMP_DEVICES]
    # the transfer devices take their gates from the driver on EQ, never from VR directly
    transfer = [line.split() for line in body if line.startswith(("Xtransfer_left", "Xtransfer_right"))]
    assert [fields[2] for fields in transfer] == ["TRANSFER_GATE", "TRANSFER_GATE"]
    # the buffers drive RESET and SET out from the latch nodes, and the write devices take DIN_B in
    nets = {line.split()[0]: line.split()[1:5] for line in body}
    assert nets["Xreset_buffer_n"][:2] == ["RESET", "LATCH_LEFT"]
    assert nets["Xset_buffer_n"][:2] == ["SET", "LATCH_RIGHT"]
    assert nets["Xwrite_data_left"][1] == "DIN_B"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_data_io_ports_devices_and_sizes(netlists, kit):
    table = kits.load(kit)
    ports, body = subcircuit(netlists[kit, "data_io"], "data_io")
    assert ports == DATA_IO_PORTS
    devices = {line.split()[0]: line.split()[1:] for line in body}
    assert sorted(devices) == sorted(f"X{name}" for name in DATA_IO_DEVICES)
    for name, (nets, role, width, length) in DATA_IO_DEVICES.items():
        fields = devices[f"X{name}"]
        assert fields[:4] == nets, name
        assert fields[4] == table.model(role), name
        assert size(fields, "w") == pytest.approx(table.sense_amp[width]), name
        assert size(fields, "l") == pytest.approx(table.sense_amp[length]), name


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_column_ports_and_instances(netlists, kit):
    ports, body = subcircuit(netlists[kit, "column"], "column")
    assert ports == COLUMN_PORTS
    cells = [line.split()[-1] for line in body if line.startswith("x")]
    assert cells.count("storage_cell") == 66
    assert cells.count("sense_amp") == 1
    assert cells.count("data_io") == 1
    assert len(cells) == 68
    # the amplifier's RESET, SET and DIN_B meet data_io, which drives DOUT
    instances = {line.split()[0]: line.split()[1:-1] for line in body if line.startswith("x")}
    assert dict(zip(SENSE_AMP_PORTS, instances["xsense"])) == {port: port for port in SENSE_AMP_PORTS}
    assert dict(zip(DATA_IO_PORTS, instances["xdata_io"])) == {port: port for port in DATA_IO_PORTS}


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


@pytest.mark.parametrize("cell", ["sense_amp", "data_io", "column"])
def test_schematic_names_no_kit_device_or_size(cell):
    text = (ROOT / "xschem" / "cells" / f"{cell}.sch").read_text()
    for line in text.splitlines():
        if line.startswith(("C {nmos_role.sym}", "C {pmos_role.sym}")):
            attributes = re.search(r"\{([^}]*)\}\s*$", line).group(1).split()
            values = [attribute.split("=", 1)[1] for attribute in attributes if not attribute.startswith("name=")]
            assert not any(re.search(r"\d", value) for value in values), line
    assert "sky130" not in text and "sg13" not in text
