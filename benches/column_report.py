#!/usr/bin/env python3
"""Results table of the column benches from one sign-off run folder: column_report.py build/signoff/ram_KIT"""

from __future__ import annotations

import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+\w+=.*)?\s*$")


class ReportError(RuntimeError):
    pass


def figures(log: Path) -> dict[str, list[float]]:
    """Every 'name = number' line that a control script printed, in order."""
    try:
        text = log.read_text()
    except OSError as error:
        raise ReportError(f"{log}: {error.strerror}") from None
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"{log}: cannot read '{line.strip()}'") from None
            if not math.isfinite(value):
                raise ReportError(f"{log}: '{line.strip()}' is not finite")
            found.setdefault(match.group(1), []).append(value)
    return found


def one(found: dict, name: str, log: Path) -> list[float]:
    if name not in found:
        raise ReportError(f"{log}: no figure {name}")
    return found[name]


def report(folder: Path) -> str:
    spec = Path(folder) / "spec"
    rows = ["| corner | access time, worst | bitline ratio | read energy, worst | signal of a 0 / a 1 | first 0 / 1 after idle | dummy after a read of 0 / 1 | precharged bitline | stored 1 | retention at 85 C (0 / 1) |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        log = spec / "read" / corner / "run.log"
        read = figures(log)
        access = max(one(read, "access_ns", log))
        ratio = one(read, "bitline_ratio", log)[0]
        energy = max(one(read, "energy_fj", log))
        zero, first = one(read, "signal_zero_mv", log)[0], one(read, "signal_one_mv", log)[0]
        idle_zero, idle_one = one(read, "signal_idle_zero_read_mv", log)[0], one(read, "signal_idle_one_read_mv", log)[0]
        dummy_zero, dummy_one = one(read, "dummy_zero_mv", log)[0], one(read, "dummy_one_mv", log)[0]
        precharged = one(read, "precharged_zero_mv", log)[0]
        stored = one(read, "one_cell", log)[0] * 1000
        log = spec / "retention" / f"{corner}_temp_85" / "post.log"
        post = figures(log)
        retention = f"{one(post, 'retention_zero_us', log)[0]:.0f} / {one(post, 'retention_one_us', log)[0]:.0f} us"
        rows.append(f"| {corner} | {access:.2f} ns | {ratio:.2f} | {energy:.0f} fJ | {zero:.0f} / {first:.0f} mV | "
                    f"{idle_zero:.0f} / {idle_one:.0f} mV | {dummy_zero:.0f} / {dummy_one:.0f} mV | {precharged:.0f} mV | "
                    f"{stored:.0f} mV | {retention} |")

    samples = sorted((spec / "margin").glob("tt_sample_*"))
    if len(samples) < 2:
        raise ReportError(f"{spec / 'margin'}: fewer than two margin samples")
    margin = {name: [] for name in ("margin_mv", "offset_mv", "signal_zero_mv", "signal_one_mv", "dummy_mv")}
    for sample in samples:
        found = figures(sample / "run.log")
        for name in margin:
            values = one(found, name, sample / "run.log")
            if len(values) != 1:
                raise ReportError(f"{sample / 'run.log'}: {name} printed {len(values)} times")
            margin[name].append(values[0])
    lines = ["", f"| margin run at tt, {len(samples)} samples | mean | sigma |", "| --- | --- | --- |"]
    for name, values in margin.items():
        lines.append(f"| {name} | {statistics.fmean(values):.1f} | {statistics.stdev(values):.1f} |")
    mean, sigma = statistics.fmean(margin["margin_mv"]), statistics.stdev(margin["margin_mv"])
    lines.append(f"| margin, mean less 3 sigma (the row's figure) | {mean - 3 * sigma:.1f} | |")
    return "\n".join(rows + lines) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(f"usage: {argv[0]} build/signoff/ram_KIT", file=sys.stderr)
        return 2
    try:
        print(report(Path(argv[1])), end="")
    except ReportError as error:
        print(f"column_report.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
