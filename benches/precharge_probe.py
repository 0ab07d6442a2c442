#!/usr/bin/env python3
"""Read bench of the column with another PRE width, at one kit and corner, for the column note's PRE table."""

from __future__ import annotations

import argparse
import subprocess
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import column_stimulus  # noqa: E402
from motif_ram import kits, simulation  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# edges after PRE that move along with its end
LATER = ("word_line_fall", "equalize_start", "dummy_fall", "period")
FIGURES = ("signal_zero_mv", "signal_one_mv", "signal_idle_zero_read_mv", "signal_idle_one_read_mv")


def stretched(table: dict, width: float) -> dict:
    """The cycle with every PRE at width, its bounds included, and every later edge moved by the same amount."""
    if width <= 0:
        raise column_stimulus.StimulusError(f"PRE width {width} ns is not positive")
    extra = width - table["precharge_width"]
    cycle = dict(table, precharge_width=width, precharge_width_min=width, precharge_width_max=width)
    for key in LATER:
        cycle[key] = table[key] + extra
    return cycle


def corner(kit: kits.Kit, name: str) -> dict:
    limits = tomllib.loads((ROOT / "signoff" / f"ram_{kit.name}.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise column_stimulus.StimulusError(f"no corner {name} in the specification of {kit.name}")


def probe(kit: kits.Kit, corner_name: str, width: float, work: Path) -> dict[str, float]:
    work.mkdir(parents=True, exist_ok=True)
    table = tomllib.loads(column_stimulus.CYCLE_FILE.read_text())
    cycle = stretched(table, width)
    (work / "cycle.toml").write_text("".join(f"{key} = {value}\n" for key, value in cycle.items()))
    stimulus = column_stimulus.stimulus(kit, column_stimulus.load_cycle(work / "cycle.toml"),
                                        column_stimulus.SEQUENCES["read"])
    (work / "read_stimulus.spice").write_text(stimulus)

    # the built read bench, with the models and the corner written in as the sign-off tool does
    deck = ROOT / "build" / kit.name / "spice" / "read.spice"
    if not deck.is_file():
        raise column_stimulus.StimulusError(f"{deck} is missing; run make spice KIT={kit.name} first")
    entry = corner(kit, corner_name)
    body = [line for line in deck.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    supplies = " ".join(f"{name}={value}" for name, value in (("vdd", entry["vdd"]), *entry["params"].items()))
    text = "\n".join([f"* read bench with PRE at {width:g} ns", *simulation.model_lines(kit, entry["process"]),
                      f".temp {entry['temp']}", ".options klu", *body, f".param {supplies}", ".end"]) + "\n"
    (work / "probe.spice").write_text(text)
    simulation.write_spiceinit(kit, work)
    result = subprocess.run(["ngspice", "-b", "probe.spice"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "probe.out").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode or errors:
        raise column_stimulus.StimulusError(f"ngspice failed: {errors[:1] or result.returncode}; see {work / 'probe.out'}")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)", log, re.M)
        if len(values) != 1:
            raise column_stimulus.StimulusError(f"{name} printed {len(values)} times; see {work / 'probe.out'}")
        found[name] = float(values[0])
    return found


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--width", required=True, type=float, help="PRE width, ns")
    parser.add_argument("--work", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        figures = probe(kits.load(args.kit), args.corner, args.width, args.work)
    except (kits.KitError, column_stimulus.StimulusError) as error:
        print(f"precharge_probe.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
