"""Post script of the retention bench: retention time of a stored 0 and 1 from run.log."""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

CASES = ("zero", "one")
HOLD = "hold_us"
REQUIRED = "required_signal_mv"
NAMES = (HOLD, REQUIRED) + tuple(
    f"{quantity}_{case}_mv"
    for case in CASES
    for quantity in ("difference_start", "difference_end", "signal"))
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
# ngspice lines after which no figure of the run can be trusted
SIMULATION_ERRORS = (
    re.compile(r"^\s*error:", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
)


class RetentionError(RuntimeError):
    pass


def check_simulation(text: str) -> None:
    """Fail on the first ngspice error line of the log."""
    for number, line in enumerate(text.splitlines(), 1):
        if any(pattern.search(line) for pattern in SIMULATION_ERRORS):
            raise RetentionError(f"run.log line {number}: ngspice error: {line.strip()}")


def read_figures(text: str) -> dict[str, float]:
    """The bench's figures, each printed exactly once as a finite number."""
    figures: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = FIGURE.match(line)
        if not found or found.group(1) not in NAMES:
            continue
        name, value = found.groups()
        if name in figures:
            raise RetentionError(f"run.log line {number}: {name} is given twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise RetentionError(f"run.log line {number}: {name} has no number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise RetentionError(f"run.log line {number}: {name} is not finite: {value!r}")
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise RetentionError(f"run.log lacks {', '.join(missing)}")
    if figures[HOLD] <= 0:
        raise RetentionError(f"{HOLD} is {figures[HOLD]:g}, not a positive hold time")
    if figures[REQUIRED] < 0:
        raise RetentionError(f"{REQUIRED} is negative ({figures[REQUIRED]:g})")
    return figures


def retention_time(hold_us: float, required_mv: float, start_mv: float, end_mv: float,
                   signal_mv: float) -> tuple[float, str | None]:
    """Retention in us of one case, with a note when the circuit gives no retention at all.

    The difference falls linearly from start to end over the hold, and the read signal is taken
    as proportional to the difference.
    """
    rate = (start_mv - end_mv) / hold_us
    if rate <= 0:
        raise RetentionError(f"the difference did not shrink over the hold ({start_mv:g} mV to {end_mv:g} mV)")
    if signal_mv <= 0:
        return 0.0, f"the read after {hold_us:g} us failed (signal {signal_mv:g} mV)"
    if end_mv <= 0:
        raise RetentionError(f"the difference at the end is {end_mv:g} mV while the read signal is "
                             f"{signal_mv:g} mV")
    # smallest difference that still gives the required signal
    smallest = end_mv * required_mv / signal_mv
    retention = hold_us + (end_mv - smallest) / rate
    # The extrapolation goes below zero when even a fresh cell lacks the required signal, and we
    # report 0 then because no hold time is too short to fail.
    if retention <= 0:
        return 0.0, f"the difference of {start_mv:g} mV at the start already lacks the required signal"
    return retention, None


def retentions(figures: dict[str, float]) -> tuple[list[tuple[str, float]], list[str]]:
    """Figures of each case and the worse, and the notes of cases without retention."""
    results, notes = [], []
    for case in CASES:
        try:
            value, note = retention_time(figures[HOLD], figures[REQUIRED],
                                         figures[f"difference_start_{case}_mv"],
                                         figures[f"difference_end_{case}_mv"],
                                         figures[f"signal_{case}_mv"])
        except RetentionError as error:
            raise RetentionError(f"stored {case}: {error}") from None
        results.append((f"retention_{case}_us", value))
        if note:
            notes.append(f"stored {case}: {note}, retention 0")
    results.append(("retention_us", min(value for _, value in results)))
    return results, notes


def evaluate(text: str) -> tuple[list[tuple[str, float]], list[str]]:
    check_simulation(text)
    return retentions(read_figures(text))


def read_log() -> str:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RetentionError("SIGNOFF_DIR is not set")
    path = Path(folder) / "run.log"
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise RetentionError(f"cannot read {path}: {error.strerror or error}") from None


def main() -> int:
    try:
        figures, notes = evaluate(read_log())
    except RetentionError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"retention: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
