#!/usr/bin/env python3
"""Stimulus of the column benches: sources and event times for a sequence of column cycles."""

from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from motif_ram import kits  # noqa: E402

CYCLE_FILE = Path(__file__).with_name("column_cycle.toml")
ROWS = 64
SIDES = {"left": "L", "right": "R"}
CONTROLS = ("PRE", "EQ", "WE", "DIN", "SENSE_SMALL", "SENSE_LARGE")
# hold time of the retention bench, ns
RETENTION_HOLD = 10000.0

# Offset steps of the margin bench, times in ns from the start of a step. VR is raised at the start of a
# step, so that the transfer devices pass the levels the bench forces on the bitlines to the latch nodes.
# CLEAR first has the bench force the left bitline to VSS, which takes the left latch node low and leaves
# the output latch of data_io at DOUT low before every decision. The state of that latch moves the offset
# by 0.3 to 0.4 mV on SG13G2, and the operating point of the old latch-only steps left it wherever the
# solver found it. The output latch follows RESET only while SENSE_LARGE is high, so the tails of the last
# decision stay on until CLEAR ends. PRE then resets the latch nodes and the tail.
OFFSET_CLEAR_END = 0.4
OFFSET_PRECHARGE = 0.4
OFFSET_PRECHARGE_END = 0.8
# VR falls and EQ rises together, which takes the transfer gates to VSS as in an idle column.
OFFSET_RELEASE = 1.4
# VR has a point of its own just before each release. The simulator then crosses the release in the same
# small steps every time: without it the charge the release left on the nodes of SG13G2 changed by up to
# 1 mV in their difference and 20 mV in their common level from step to step with the same forced levels.
OFFSET_RELEASE_LEAD = 0.02
# the latch nodes hold the step's input once the transfer gates are off
OFFSET_SET = 1.8
# the tails fire 0.2 and 0.7 ns after the input is set, as in the old latch-only steps
OFFSET_SMALL_TAIL = 2.0
OFFSET_LARGE_TAIL = 2.5
# An input 10 uV from the offset takes 1.3 ns after the small tail to reach 0.4 V on SKY130, so a step
# must last at least that long.
OFFSET_STEP_MIN = OFFSET_SMALL_TAIL + 1.3
OFFSET_STEP = 3.5
OFFSET_STEPS_MAX = 16
OFFSET_EDGE_MAX = 0.2
# the search ends a little after the last decision, so that a transient runs past it
OFFSET_END = 1.0


class StimulusError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    period: float
    edge: float
    word_line_edge: float
    precharge_width: float
    precharge_width_min: float
    precharge_width_max: float
    word_line_gap: float
    large_tail_delay: float
    restore_time: float
    word_line_fall: float
    equalize_start: float
    dummy_fall: float
    # the kit's, from the table sense_delay
    sense_delay: float

    @property
    def word_line_rise(self) -> float:
        return self.precharge_width + self.word_line_gap

    @property
    def word_line_half(self) -> float:
        """Time at which the word line crosses half its swing."""
        return self.word_line_rise + self.word_line_edge / 2


def positive(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def load_cycle(kit: str, path: Path = CYCLE_FILE) -> Cycle:
    """The column cycle with the sense delay of one kit."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StimulusError(f"cycle file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StimulusError(f"cycle file {path}: {error}") from None
    names = [field.name for field in fields(Cycle)]
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names]
    if missing or unknown:
        raise StimulusError(f"cycle file {path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
    delays = table.pop("sense_delay")
    if not isinstance(delays, dict) or not delays:
        raise StimulusError(f"cycle file {path}: sense_delay is not a table of one delay per kit")
    for name, value in {**table, **{f"sense_delay.{key}": value for key, value in delays.items()}}.items():
        if not positive(value):
            raise StimulusError(f"cycle file {path}: {name} is not a positive number: {value!r}")
    if kit not in delays:
        raise StimulusError(f"cycle file {path}: no sense delay for kit {kit!r}")
    cycle = Cycle(**{name: float(value) for name, value in table.items()}, sense_delay=float(delays[kit]))
    if not cycle.precharge_width_min <= cycle.precharge_width <= cycle.precharge_width_max:
        raise StimulusError("cycle file: precharge_width lies outside its minimum and maximum")
    order = [cycle.precharge_width_max, cycle.precharge_width_max + cycle.word_line_gap, cycle.word_line_fall,
             cycle.equalize_start,
             cycle.dummy_fall, cycle.period]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise StimulusError(f"cycle file: the phase edges are out of order: {order}")
    # every kit's large tail, after the longest PRE, must leave the restore time before the word line falls
    latest = cycle.precharge_width_max + cycle.word_line_gap + cycle.word_line_edge / 2
    for name, delay in delays.items():
        restored = latest + delay + cycle.large_tail_delay + cycle.edge + cycle.restore_time
        if restored > cycle.word_line_fall + 1e-9:
            raise StimulusError(f"cycle file: the sense delay of {delay:g} ns of kit {name} leaves less than the "
                                f"restore time before the word line falls at {cycle.word_line_fall:g} ns")
    return cycle


@dataclass(frozen=True)
class Operation:
    """One column cycle: a read or write of a row, a ratio probe, or an idle time."""

    kind: str
    side: str = "left"
    row: int | None = None
    data: int | None = None
    label: str = ""
    duration: float = 0.0
    # PRE width of the cycle: the cycle file's nominal, minimum or maximum
    precharge: str = "nominal"
    # decision steps of an offset search
    steps: int = 0


def read(side, row, label, precharge="nominal"):
    return Operation("read", side, row, None, label, precharge=precharge)


def write(side, row, data, label):
    return Operation("write", side, row, data, label)


def window(side, row, label):
    """A read with both tails held off, which shows the latch signal as the charge transfer develops it."""
    return Operation("window", side, row, None, label)


def ratio(side, row, label):
    return Operation("ratio", side, row, None, label)


def idle(duration, label=""):
    return Operation("idle", duration=duration, label=label)


def hold(side_high, duration, label):
    """The latch set with the bitline of side_high at VR - VT and the other at 0, for the duration, with every word line low."""
    return Operation("hold", side_high, None, None, label, duration)


def offset(steps, label, step=OFFSET_STEP):
    """A first step that sets the forcing, then one decision of the latch per step, with every word line low.

    Each step takes the left latch node low, precharges the latch and sets its nodes through the transfer devices
    from the bitlines, which the bench forces to levels it chooses between steps, then fires the tails as the old
    latch-only steps did."""
    return Operation("offset", label=label, duration=step, steps=steps)


class Signal:
    """A piecewise-linear source built from pulses, with times in ns."""

    def __init__(self, low: str, high: str):
        self.low, self.high = low, high
        self.pulses: list[tuple[float, float, float]] = []

    def pulse(self, start: float, stop: float, edge: float):
        self.pulses.append((start, stop, edge))

    def points(self) -> list[tuple[str, str]]:
        self.pulses.sort()
        times = [0.0]
        for start, stop, edge in self.pulses:
            rise = [] if self.from_start(start) else [start, start + edge]
            times += [*rise, stop, stop + edge]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise StimulusError(f"pulses overlap: {self.pulses}")
        found = [("0", self.low)]
        for start, stop, edge in self.pulses:
            if self.from_start(start):
                found = [("0", self.high)]
            else:
                found += [(f"{start:.12g}n", self.low), (f"{start + edge:.12g}n", self.high)]
            found += [(f"{stop:.12g}n", self.high), (f"{stop + edge:.12g}n", self.low)]
        return found

    @staticmethod
    def from_start(start: float) -> bool:
        """A pulse that starts with the sequence is already high at the operating point."""
        return start == 0


def card(name: str, node: str, points: list[tuple[str, str]]) -> str:
    text = " ".join(f"{time} {level}" for time, level in points)
    return f"{name} {node} 0 PWL({text})"


def stimulus(kit: kits.Kit, cycle: Cycle, operations: list[Operation]) -> str:
    """The sources and event-time parameters of one sequence, as SPICE lines."""
    logic = {name: Signal("0", "{vdd}") for name in CONTROLS}
    word = {}
    for side in SIDES.values():
        for row in range(ROWS):
            word[f"WL{side}[{row}]"] = Signal("{vwll}", "{vdd}")
        word[f"DW{side}"] = Signal("{vwll}", "{vdd}")
    reference_dips = []
    events = []

    # the first cycle precharges from the operating point
    first = next((operation.kind for operation in operations), None)
    if first not in ("read", "write", "hold", "window"):
        raise StimulusError(f"a sequence starts with a read, write, window or hold, not {first!r}")

    start = 0.0
    equalize_from = None
    raises = []
    force, clear = Signal("0", "1"), Signal("0", "1")
    labels = set()
    for operation in operations:
        if operation.label:
            if operation.label in labels or not operation.label.isidentifier():
                raise StimulusError(f"operation label {operation.label!r} is not a new name")
            labels.add(operation.label)
            events.append((f"t_{operation.label}_start", start))
        if operation.kind == "idle":
            if operation.duration <= 0:
                raise StimulusError("an idle time must be positive")
            start += operation.duration
            continue
        if operation.kind == "offset":
            if equalize_from is not None:
                logic["EQ"].pulse(equalize_from, start, cycle.edge)
            start = offset_steps(operation, start, cycle.edge, logic, raises, force, clear, events)
            equalize_from = None
            continue
        if operation.kind not in ("read", "write", "ratio", "hold", "window"):
            raise StimulusError(f"unknown operation {operation.kind!r}")
        if operation.side not in SIDES:
            raise StimulusError(f"unknown side {operation.side!r}")
        if operation.row is not None and not 0 <= operation.row < ROWS:
            raise StimulusError(f"row {operation.row} is outside 0 to {ROWS - 1}")
        side = SIDES[operation.side]
        other = SIDES["right" if operation.side == "left" else "left"]
        widths = {"nominal": cycle.precharge_width, "min": cycle.precharge_width_min, "max": cycle.precharge_width_max}
        if operation.precharge not in widths:
            raise StimulusError(f"PRE width {operation.precharge!r} is not one of {', '.join(widths)}")
        width = widths[operation.precharge]
        rise, fall = start + width + cycle.word_line_gap, start + cycle.word_line_fall
        half = rise + cycle.word_line_edge / 2
        # the bitlines stay shorted, and the transfer gates off, until this cycle starts
        if equalize_from is not None:
            logic["EQ"].pulse(equalize_from, start, cycle.edge)
            equalize_from = None

        if operation.kind == "hold":
            # precharge, then the write devices set the latch and the tails hold it for the duration
            if operation.duration <= cycle.word_line_rise + cycle.large_tail_delay + 2 * cycle.edge:
                raise StimulusError("a hold must outlast the precharge and the start of both tails")
            logic["PRE"].pulse(start, start + cycle.precharge_width, cycle.edge)
            end = start + operation.duration
            logic["WE"].pulse(rise, end, cycle.edge)
            logic["SENSE_SMALL"].pulse(rise, end, cycle.edge)
            logic["SENSE_LARGE"].pulse(rise + cycle.large_tail_delay, end, cycle.edge)
            if operation.side == "left":
                logic["DIN"].pulse(start + cycle.edge, end, cycle.edge)
            events += [(f"t_{operation.label}_begin", rise + cycle.large_tail_delay + cycle.edge),
                       (f"t_{operation.label}_end", end)]
            # the bitlines are equalized before the next cycle, as after any cycle
            equalize_from = end + cycle.edge
            start = end + cycle.period - cycle.equalize_start
            continue

        if operation.kind == "ratio":
            # precharge as for a read, then the transfer gates off and the word line up, with no sense and no dummy
            logic["PRE"].pulse(start, start + width, cycle.edge)
            reference_dips.append((start + width, start + cycle.period - 2 * cycle.edge))
            if operation.row is not None:
                word[f"WL{side}[{operation.row}]"].pulse(rise, fall, cycle.word_line_edge)
            events += [(f"t_{operation.label}_before", rise), (f"t_{operation.label}_after", fall)]
            start += cycle.period
            continue

        logic["PRE"].pulse(start, start + width, cycle.edge)
        if operation.row is not None:
            word[f"WL{side}[{operation.row}]"].pulse(rise, fall, cycle.word_line_edge)
        word[f"DW{other}"].pulse(rise, start + cycle.dummy_fall, cycle.word_line_edge)
        sense = half + cycle.sense_delay
        if operation.kind != "window":
            logic["SENSE_SMALL"].pulse(sense, fall, cycle.edge)
            logic["SENSE_LARGE"].pulse(sense + cycle.large_tail_delay, fall, cycle.edge)
        equalize_from = start + cycle.equalize_start
        if operation.kind == "write":
            if type(operation.data) is not int or operation.data not in (0, 1):
                raise StimulusError(f"write data must be 0 or 1, not {operation.data!r}")
            logic["WE"].pulse(rise, fall, cycle.edge)
            # the right side stores the complement, so DIN follows the left-side level
            level = operation.data if operation.side == "left" else 1 - operation.data
            if level:
                logic["DIN"].pulse(start + cycle.edge, start + cycle.period - 2 * cycle.edge, cycle.edge)
        if operation.label:
            events += [(f"t_{operation.label}_word", half), (f"t_{operation.label}_closed", fall + cycle.word_line_edge),
                       (f"t_{operation.label}_equalized", start + cycle.dummy_fall + cycle.word_line_edge)]
            if operation.kind != "window":
                events.append((f"t_{operation.label}_sense", sense))
        start += cycle.period

    if equalize_from is not None:
        logic["EQ"].pulse(equalize_from, start, cycle.edge)
    lines = [f"* stimulus for kit {kit.name}, written by benches/column_stimulus.py from benches/column_cycle.toml",
             *parameters(kit, cycle)]
    searches = [operation for operation in operations if operation.kind == "offset"]
    if searches:
        # VR while a step sets the latch nodes: the transfer devices must pass the forced level, which the
        # turn-off of their gates later takes down by about 0.15 V
        lines.append(".param offset_reference = {vdd + 0.8}")
        lines += [f".param {operation.label}_steps = {operation.steps}" for operation in searches]
    lines += [f".param {name} = {time:.12g}n" for name, time in events]
    lines.append(f".param t_stop = {start:.12g}n")
    # A control script cannot read a .param, so each event time also comes in as the level of a source of its own.
    lines += [f"v_time_{name[2:]} time_{name[2:]} 0 {{{name}}}" for name, _ in events]
    lines += [f"v_{operation.label}_steps {operation.label}_steps 0 {{{operation.label}_steps}}" for operation in searches]
    lines.append("v_time_period time_period 0 {period}")
    lines.append("v_required_signal required_signal 0 {required_signal}")
    for name, signal in logic.items():
        lines.append(card(f"v_{name.lower()}", name, signal.points()))
    lines.append(card("v_reference", "VR", reference_points(reference_dips, raises, cycle.edge)))
    if searches:
        lines.append(card("v_force", "FORCE", force.points()))
        lines.append(card("v_clear", "CLEAR", clear.points()))
    for name, signal in word.items():
        node = name
        source = "v_" + name.lower().replace("[", "_").replace("]", "")
        if signal.pulses:
            lines.append(card(source, node, signal.points()))
        else:
            lines.append(f"{source} {node} 0 dc {{vwll}}")
    return "\n".join(lines) + "\n"


def offset_steps(operation: Operation, start: float, edge: float, logic: dict, raises: list, force: "Signal",
                 clear: "Signal", events: list) -> float:
    """Pulses of an offset search from start; returns its end."""
    if type(operation.steps) is not int or not 1 <= operation.steps <= OFFSET_STEPS_MAX:
        raise StimulusError(f"an offset search takes 1 to {OFFSET_STEPS_MAX} steps, not {operation.steps!r}")
    if not operation.label:
        raise StimulusError("an offset search needs a label")
    if not OFFSET_STEP_MIN <= operation.duration:
        raise StimulusError(f"an offset step of {operation.duration} ns is shorter than {OFFSET_STEP_MIN:g} ns")
    if edge > OFFSET_EDGE_MAX:
        raise StimulusError(f"a control edge of {edge} ns is longer than the {OFFSET_EDGE_MAX:g} ns the offset steps allow")
    step = operation.duration
    # the first step only shows the level that the forcing leaves on the latch nodes
    for index in range(operation.steps + 1):
        begin = start + index * step
        if index:
            logic["EQ"].pulse(begin - step + OFFSET_RELEASE, begin, edge)
            tails_off = begin + step + (OFFSET_CLEAR_END - edge if index < operation.steps else 0.0)
            logic["SENSE_SMALL"].pulse(begin + OFFSET_SMALL_TAIL, tails_off, edge)
            logic["SENSE_LARGE"].pulse(begin + OFFSET_LARGE_TAIL, tails_off, edge)
        clear.pulse(begin, begin + OFFSET_CLEAR_END, edge)
        logic["PRE"].pulse(begin + OFFSET_PRECHARGE, begin + OFFSET_PRECHARGE_END, edge)
    last = start + operation.steps * step
    end = last + step + OFFSET_END
    for index in range(operation.steps + 1):
        begin = start + index * step
        raises.append((begin, begin + OFFSET_RELEASE, end if index == operation.steps else None))
    # EQ rises at the last release as at the others, and stays high through the end of the search
    logic["EQ"].pulse(last + OFFSET_RELEASE, end, edge)
    force.pulse(start, end, edge)
    events += [(f"t_{operation.label}_set", start + OFFSET_SET), (f"t_{operation.label}_step", step)]
    return end


def reference_points(dips: list[tuple[float, float]], raises: list[tuple[float, float, float | None]],
                     edge: float) -> list[tuple[str, str]]:
    """VR at its level, at 0 in the ratio probes, and at offset_reference from each offset step's start to its release."""
    level = "{reference_level}"
    changes = []
    for start, stop in dips:
        changes += [(start, "0"), (stop, level)]
    # an offset step leaves VR at 0 from its release, and the last one returns it to its level at the search's end
    for start, release, end in raises:
        changes += [(start, "{offset_reference}"), (release, "0")]
        if end is not None:
            changes.append((end, level))
    changes.sort(key=lambda change: change[0])
    points = [("0", level)]
    last = 0.0
    releases = {release for _, release, _ in raises}
    for time, new in changes:
        if time <= last:
            raise StimulusError(f"VR changes at {time} ns before it has settled at {last} ns")
        if time in releases:
            points.append((f"{time - OFFSET_RELEASE_LEAD:.12g}n", points[-1][1]))
        points += [(f"{time:.12g}n", points[-1][1]), (f"{time + edge:.12g}n", new)]
        last = time + edge
    return points


def parameters(kit: kits.Kit, cycle: Cycle) -> list[str]:
    column = kit.column
    plate = "{vdd}" if kit.storage_cell["plate_supply"] == "vdd" else "{vpp}"
    supplies = kit.supplies
    return [
        # defaults for a run by hand; the sign-off tool sets the corner's own after these
        f".param vdd = {supplies['vdd']:g} vpp = {supplies['vpp']:g} vwll = {supplies['vwll']:g}",
        f".param reference_level = {column['reference_voltage']:g}",
        f".param plate_level = {plate}",
        f".param sense_delay = {cycle.sense_delay:g}n",
        f".param period = {cycle.period:g}n",
        f".param bitline_wire = {column['bitline_wire_capacitance']:g}f",
        f".param required_signal = {column['required_signal']:g}m",
    ]


SEQUENCES = {
    "read": [
        write("left", 5, 1, "prime"),
        read("left", 9, "zero"),
        read("left", 5, "one"),
        # the first reads after an idle also take the shortest and the longest PRE
        idle(10000.0, "idle_zero"),
        read("left", 9, "idle_zero_read", precharge="min"),
        idle(10000.0, "idle_one"),
        read("left", 5, "idle_one_read", precharge="max"),
        # a read with the tails off leaves the dummy at the bitline level, so a write follows each
        window("left", 9, "window_zero"),
        write("left", 9, 0, "rewrite"),
        window("left", 5, "window_one"),
        ratio("left", 9, "ratio_zero"),
        write("left", 5, 1, "refresh"),
        ratio("left", 5, "ratio_one"),
    ],
    "margin": [
        write("left", 5, 1, "prime"),
        read("left", 9, "zero"),
        read("left", 5, "one"),
        # bisection of the latch offset over -100 to +100 mV down to 0.39 mV, in eight steps and at most ten
        offset(10, "offset"),
    ],
    "retention": [
        write("left", 9, 0, "write_zero"),
        hold("left", RETENTION_HOLD, "hold_zero"),
        read("left", 9, "zero"),
        write("left", 5, 1, "write_one"),
        hold("right", RETENTION_HOLD, "hold_one"),
        read("left", 5, "one"),
    ],
}


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--bench", required=True, choices=sorted(SEQUENCES))
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--cycle", type=Path, default=CYCLE_FILE)
    args = parser.parse_args(argv)
    try:
        text = stimulus(kits.load(args.kit), load_cycle(args.kit, args.cycle), SEQUENCES[args.bench])
    except (kits.KitError, StimulusError) as error:
        print(f"column_stimulus.py: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
