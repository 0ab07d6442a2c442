#!/usr/bin/env python3
"""Netlist one cell schematic for one kit: netlist.py KIT SCHEMATIC OUT.spice"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

XSCHEM_DIR = Path(__file__).resolve().parent
sys.path.insert(0, str(XSCHEM_DIR.parent))

from motif_ram import kits  # noqa: E402


class NetlistError(RuntimeError):
    pass


def kit_table(kit: kits.Kit) -> dict[str, str]:
    """Model names and cell sizes under the keys the schematics name."""
    table = {f"model.{role}": kit.model(role) for role in kit.devices}
    for section in ("storage_cell", "sense_amp", "column"):
        for key, value in getattr(kit, section).items():
            if isinstance(value, float):
                table[f"{section}.{key}"] = f"{value:g}"
    table["storage_cell.plate_supply"] = kit.storage_cell["plate_supply"]
    return table


def tcl_array(name: str, table: dict[str, str]) -> str:
    items = " ".join(f"{{{key}}} {{{value}}}" for key, value in table.items())
    return f"array set {name} {{{items}}}"


def run_xschem(kit: kits.Kit, schematic: Path, out_dir: Path, bench: bool = False) -> Path:
    # xschem runs that start together can exit 1 without a netlist when HOME has no
    # .xschem folder, so we make it first and keep undo in memory
    Path(os.environ.get("HOME") or Path.home(), ".xschem").mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{schematic.stem}.spice"
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(XSCHEM_DIR / "xschemrc"),
        "--preinit", f"set motif_kit {kit.name}; {tcl_array('motif_table', kit_table(kit))}",
        "--tcl", f"set undo_type memory; set top_is_subckt {0 if bench else 1}",
        "-o", str(out_dir), "-N", netlist.name,
        str(schematic),
    ]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise NetlistError("xschem not found on PATH") from None
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with {result.returncode}\n{result.stdout}{result.stderr}")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise NetlistError(f"xschem wrote no netlist for {schematic}\n{result.stdout}{result.stderr}")
    return netlist


def clean(text: str, cell: str, kit: kits.Kit, bench: bool = False) -> str:
    """Check the subcircuit, or the testbench deck, and drop the comments that name machine paths."""
    lines = [line for line in text.splitlines() if not re.match(r"\*\* (sch|sym)_path:", line)]
    if bench:
        if not any(re.match(r"\.end\s*$", line, re.I) for line in lines):
            raise NetlistError(f"testbench {cell} has no .end")
        if not any(re.match(r"x\S*\s", line, re.I) for line in lines):
            raise NetlistError(f"testbench {cell} instantiates no cell")
    else:
        if not any(re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I) for line in lines):
            raise NetlistError(f"netlist has no .subckt {cell}")
        if not any(re.match(r"\.ends\b", line, re.I) for line in lines):
            raise NetlistError(f"netlist has no .ends for {cell}")
    # A failed tcleval in a symbol format leaves a bare '?' or the raw '?1 net' pin list
    for line in lines:
        if line.strip() == "?" or re.search(r"(^|\s)\?\d", line):
            raise NetlistError(f"a device line did not evaluate (role, width or length missing "
                               f"from the instance or from kit {kit.name}): {line!r}")
    title = f"* {cell} bench of the column for kit {kit.name}" if bench else f"* {cell} for kit {kit.name}"
    return "\n".join([title, *lines]) + "\n"


def netlist(kit_name: str, schematic: Path, out: Path) -> None:
    # A failed run leaves no netlist behind, not a stale one
    out.unlink(missing_ok=True)
    kit = kits.load(kit_name)
    schematic = schematic.resolve()
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    # testbenches live in their own folder and netlist as a whole deck
    bench = schematic.parent.name == "tb"
    with tempfile.TemporaryDirectory(prefix="netlist_") as scratch:
        raw = run_xschem(kit, schematic, Path(scratch), bench)
        text = clean(raw.read_text(), schematic.stem, kit, bench)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(f"usage: {argv[0]} KIT SCHEMATIC OUT.spice", file=sys.stderr)
        return 2
    try:
        netlist(argv[1], Path(argv[2]), Path(argv[3]))
    except (kits.KitError, NetlistError) as error:
        print(f"netlist.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
