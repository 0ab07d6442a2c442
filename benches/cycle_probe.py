#!/usr/bin/env python3
"""Read bench of the column with another PRE width or sense delay, at one kit and corner."""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import column_stimulus  # noqa: E402
from benches.extracted_sense_amp import swap  # noqa: E402
from benches.sense_amp_caps import precharged  # noqa: E402
from motif_ram import kits, simulation  # noqa: E402
from motif_ram.simulation import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# edges after PRE, and after the sense delay, that move along with it
LATER = ("word_line_fall", "equalize_start", "dummy_fall", "period")
# figures of one read bench and how often each is printed
FIGURES = {"signal_zero_mv": 1, "signal_one_mv": 1, "signal_idle_zero_read_mv": 1, "signal_idle_one_read_mv": 1,
           "access_ns": 4, "restored_zero_mv": 2, "restore_window_mv": 8}
# the cell of the first read of a 0 while its word line is still high, every half nanosecond after the large tail is on
RESTORE_WINDOW = """* restore window of the read of a 0 (zero)
foreach after 0.5 1 1.5 2 2.5 3 3.5 4
  let at = v(time_zero_sense)[0] + {on}e-9 + $after * 1e-9
  meas tran restore find v(xdut.xleft[4].sn1) at=$&at
  let restore_window_mv = restore * 1000
  print restore_window_mv
end
"""
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


def moved(table: dict, extra: float) -> dict:
    return dict(table, **{key: table[key] + extra for key in LATER})


def stretched(table: dict, width: float) -> dict:
    """The cycle with every PRE at width, its bounds included, and every later edge moved by the same amount."""
    if width <= 0:
        raise column_stimulus.StimulusError(f"PRE width {width} ns is not positive")
    cycle = moved(table, width - table["precharge_width"])
    return dict(cycle, precharge_width=width, precharge_width_min=width, precharge_width_max=width)


def delayed(table: dict, kit: str, delay: float) -> dict:
    """The cycle with the kit's sense delay at delay, and the word line fall and later edges moved by the change."""
    if delay <= 0:
        raise column_stimulus.StimulusError(f"sense delay {delay} ns is not positive")
    delays = table["sense_delay"]
    if kit not in delays:
        raise column_stimulus.StimulusError(f"the cycle has no sense delay for kit {kit!r}")
    cycle = moved(table, delay - delays[kit])
    return dict(cycle, sense_delay={kit: delay})


def cycle_text(table: dict) -> str:
    scalars = [f"{key} = {value}" for key, value in table.items() if not isinstance(value, dict)]
    tables = [f"\n[{key}]\n" + "".join(f"{name} = {value}\n" for name, value in value.items())
              for key, value in table.items() if isinstance(value, dict)]
    return "\n".join(scalars) + "\n" + "".join(tables)


def corner(kit: kits.Kit, name: str) -> dict:
    limits = tomllib.loads((ROOT / "signoff" / f"ram_{kit.name}.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise column_stimulus.StimulusError(f"no corner {name} in the specification of {kit.name}")


def figures(log: str, source: Path) -> dict[str, list[float]]:
    found = {}
    for name, count in FIGURES.items():
        values = re.findall(rf"^{name} = (\S+)", log, re.M)
        if len(values) != count or not all(re.fullmatch(NUMBER, value) for value in values):
            raise column_stimulus.StimulusError(f"{name} printed {values}, not {count} numbers; see {source}")
        found[name] = [float(value) for value in values]
    return found


def probe(kit: kits.Kit, corner_name: str, work: Path, width: float | None = None, delay: float | None = None,
          extracted: Path | None = None) -> dict[str, list[float]]:
    work.mkdir(parents=True, exist_ok=True)
    table = tomllib.loads(column_stimulus.CYCLE_FILE.read_text())
    if width is not None:
        table = stretched(table, width)
    if delay is not None:
        table = delayed(table, kit.name, delay)
    (work / "cycle.toml").write_text(cycle_text(table))
    stimulus = column_stimulus.stimulus(kit, column_stimulus.load_cycle(kit.name, work / "cycle.toml"),
                                        column_stimulus.SEQUENCES["read"])
    (work / "read_stimulus.spice").write_text(stimulus)

    # the built read bench, with the models and the corner written in as the sign-off tool does
    deck = ROOT / "build" / kit.name / "spice" / "read.spice"
    if not deck.is_file():
        raise column_stimulus.StimulusError(f"{deck} is missing; run make spice KIT={kit.name} first")
    entry = corner(kit, corner_name)
    body = "\n".join(line for line in deck.read_text().splitlines()[1:] if line.strip().lower() != ".end")
    if extracted is not None:
        if not extracted.is_file():
            raise column_stimulus.StimulusError(f"{extracted} is missing; run make sense-amp-caps KIT={kit.name} first")
        body = swap(body, extracted.read_text(), precharged(kit.name, corner_name))
    # the window must close before the word line starts to fall
    on = table["large_tail_delay"] + table["edge"]
    half = table["precharge_width"] + table["word_line_gap"] + table["word_line_edge"] / 2
    if half + table["sense_delay"][kit.name] + on + 4 > table["word_line_fall"]:
        raise column_stimulus.StimulusError("the word line falls within 4 ns of the large tail; the restore window "
                                            "needs a longer restore")
    if body.count("\n.endc") < 1:
        raise column_stimulus.StimulusError(f"{deck} has no control section")
    body = body.replace("\n.endc", "\n" + RESTORE_WINDOW.format(on=on) + ".endc", 1)
    supplies = " ".join(f"{name}={value}" for name, value in (("vdd", entry["vdd"]), *entry["params"].items()))
    title = f"* read bench, PRE {width or table['precharge_width']:g} ns, sense delay {table['sense_delay'][kit.name]:g} ns"
    text = "\n".join([title, *simulation.model_lines(kit, entry["process"]), f".temp {entry['temp']}", ".options klu",
                      body, f".param {supplies}", ".end"]) + "\n"
    (work / "probe.spice").write_text(text)
    simulation.write_spiceinit(kit, work)
    result = subprocess.run(["ngspice", "-b", "probe.spice"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "probe.out").write_text(log)
    errors = [line for line in log.splitlines() if any(pattern.search(line) for pattern in simulation.ERROR_PATTERNS)]
    if result.returncode or errors:
        raise column_stimulus.StimulusError(f"ngspice failed: {errors[:1] or result.returncode}; see {work / 'probe.out'}")
    return figures(log, work / "probe.out")


def row(label: str, found: dict[str, list[float]]) -> str:
    """One table row: the signals of the four reads, the weakest of them, the worst access and the restored 0."""
    reads = {"a 0": found["signal_zero_mv"][0], "a 1": found["signal_one_mv"][0],
             "first 0 after idle": found["signal_idle_zero_read_mv"][0],
             "first 1 after idle": found["signal_idle_one_read_mv"][0]}
    weakest = min(reads, key=reads.get)
    return (f"| {label} | {reads['a 0']:.0f} / {reads['a 1']:.0f} mV | {reads['first 0 after idle']:.0f} / "
            f"{reads['first 1 after idle']:.0f} mV | {reads[weakest]:.0f} mV ({weakest}) | "
            f"{max(found['access_ns']):.2f} ns | {max(found['restored_zero_mv']):.0f} mV |")


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--width", type=float, nargs="+", help="PRE widths, ns, one run each")
    parser.add_argument("--sense-delay", type=float, nargs="+",
                        help="small tail after the word line's half point, ns, one run each")
    parser.add_argument("--extracted", type=Path, help="extracted sense_amp netlist to use in place of its schematic")
    parser.add_argument("--work", required=True, type=Path)
    args = parser.parse_args(argv)
    if args.width and args.sense_delay and len(args.width) > 1 and len(args.sense_delay) > 1:
        parser.error("sweep either the PRE width or the sense delay")
    points = [(width, delay) for width in args.width or [None] for delay in args.sense_delay or [None]]
    rows = []
    try:
        kit = kits.load(args.kit)
        for width, delay in points:
            name = "_".join(f"{key}_{value:g}" for key, value in (("width", width), ("delay", delay)) if value is not None)
            found = probe(kit, args.corner, args.work / (name or "cycle"), width, delay, args.extracted)
            for figure, values in found.items():
                print(f"{name or 'cycle'} {figure} = {' '.join(f'{value:.4g}' for value in values)}")
            label = " ".join(f"{value:g} ns" for value in (width, delay) if value is not None) or "cycle file"
            rows.append(row(label, found))
    except (kits.KitError, column_stimulus.StimulusError, BenchError) as error:
        print(f"cycle_probe.py: {error}", file=sys.stderr)
        return 1
    print(f"\n{args.kit} {args.corner}\n")
    print("| point | signal of a 0 / a 1 | first 0 / 1 after idle | weakest | access, worst | restored 0 |")
    print("| --- | --- | --- | --- | --- | --- |")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
