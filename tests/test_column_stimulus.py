import dataclasses
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches.column_stimulus import (CYCLE_FILE, OFFSET_CLEAR_END, OFFSET_LARGE_TAIL, OFFSET_PRECHARGE,
                                     OFFSET_PRECHARGE_END, OFFSET_RELEASE, OFFSET_RELEASE_LEAD, OFFSET_SET,
                                     OFFSET_SMALL_TAIL, OFFSET_STEP, OFFSET_STEP_MIN, OFFSET_STEPS_MAX, ROWS, SEQUENCES,
                                     Operation, StimulusError, hold, idle, load_cycle, offset, ratio, read, stimulus,
                                     write)
from motif_ram import kits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "column"
KITS = ("sky130", "sg13g2")
TOKEN = re.compile(r"\{[^}]*\}|\S+")
PLAIN_TIME = re.compile(r"([0-9.]+)n")


def text_of(kit: str, bench: str) -> str:
    return stimulus(kits.load(kit), load_cycle(kit), SEQUENCES[bench])


def parse(text: str) -> tuple[dict, dict]:
    """PWL cards and DC sources by node; any other line than a comment, a .param or an event source fails."""
    cards, dc = {}, {}
    for line in text.splitlines():
        if line.startswith("*") or line.startswith(".param "):
            continue
        if match := re.fullmatch(r"v_\w+ (\S+) 0 PWL\((.*)\)", line):
            tokens = TOKEN.findall(match[2])
            assert len(tokens) % 2 == 0, line
            found = cards
            value = list(zip(tokens[::2], tokens[1::2]))
        elif match := re.fullmatch(r"v_\w+ (\S+) 0 dc (\S+)", line):
            found, value = dc, match[2]
        elif re.fullmatch(r"v_\w+ \w+ 0 \{[\w +]+\}", line):
            continue
        else:
            pytest.fail(f"unparsed line: {line}")
        assert match[1] not in cards and match[1] not in dc, f"{match[1]} is driven twice"
        found[match[1]] = value
    return cards, dc


def nanoseconds(time: str) -> float:
    if time == "0":
        return 0.0
    if match := PLAIN_TIME.fullmatch(time):
        return float(match[1])
    pytest.fail(f"unparsed time {time!r}")


def pulses(points: list, low: str) -> list[tuple[float, float]]:
    """(leaves low, back at low) in ns for each stretch away from the low level, from 0 for a source that starts away."""
    found, began = [], (0.0 if points[0][1] != low else None)
    for (time, level), (next_time, next_level) in zip(points, points[1:]):
        if level == low and next_level != low:
            began = nanoseconds(time)
        if level != low and next_level == low:
            assert began is not None, f"{points} starts away from {low}"
            found.append((began, nanoseconds(next_time)))
            began = None
    assert began is None, f"{points} ends away from {low}"
    return found


def level_at(points: list, at: float) -> str:
    """The level held at a time, which must not lie on an edge."""
    for (time, level), (next_time, next_level) in zip(points, points[1:]):
        if nanoseconds(time) <= at <= nanoseconds(next_time):
            assert level == next_level, f"{at} ns lies on an edge"
            return level
    return points[-1][1]


def event_times(text: str) -> dict[str, float]:
    found = dict(re.findall(r"^\.param (t_\w+) = ([0-9.]+)n$", text, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def windows(text: str, operations: list[Operation]) -> list[tuple[Operation, float, float]]:
    """Each operation with its start and the next one's start, in ns."""
    times = event_times(text)
    assert all(operation.label for operation in operations)
    starts = [times[f"t_{operation.label}_start"] for operation in operations] + [times["t_stop"]]
    return list(zip(operations, starts, starts[1:]))


def assert_pulse_per_operation(points, low, spans, wanted):
    """One pulse inside each wanted operation and none elsewhere."""
    count = {operation.label: 0 for operation, _, _ in spans}
    for began, ended in pulses(points, low):
        owner = [operation for operation, start, stop in spans if start <= began and ended <= stop]
        assert len(owner) == 1 and wanted(owner[0]), f"pulse {began} to {ended} ns in {owner}"
        count[owner[0].label] += 1
    assert count == {operation.label: int(wanted(operation)) for operation, _, _ in spans}


# cycle file

@pytest.mark.parametrize("kit", KITS)
def test_real_cycle_file_loads(kit):
    cycle = load_cycle(kit)
    assert cycle.precharge_width_min <= cycle.precharge_width <= cycle.precharge_width_max
    assert cycle.word_line_rise < cycle.word_line_half + cycle.sense_delay < cycle.word_line_fall < cycle.period


@pytest.mark.parametrize("case, named", [
    ("absent", "absent.toml"),
    ("garbled", "garbled.toml"),
    ("missing_key", "missing ['word_line_gap']"),
    ("unknown_key", "unknown ['word_line_delay']"),
    ("zero_value", "edge is not a positive number: 0.0"),
    ("negative_value", "large_tail_delay is not a positive number: -1.0"),
    ("text_value", "period is not a positive number: '35ns'"),
    ("boolean_value", "word_line_edge is not a positive number: True"),
    ("precharge_below_minimum", "precharge_width lies outside"),
    ("precharge_above_maximum", "precharge_width lies outside"),
    ("fall_before_rise", "out of order"),
    ("equalize_before_fall", "out of order"),
    ("dummy_before_equalize", "out of order"),
    ("period_before_dummy", "out of order"),
    ("sense_delay_missing", "missing ['sense_delay']"),
    ("sense_delay_one_value", "not a table of one delay per kit"),
    ("sense_delay_zero", "sense_delay.sky130 is not a positive number: 0.0"),
    ("sense_delay_text", "sense_delay.sky130 is not a positive number: '9ns'"),
    ("sense_delay_late", "sense delay of 9.35 ns of kit sg13g2 leaves less than the restore time"),
])
def test_bad_cycle_file_is_refused_with_the_problem_named(case, named):
    path = CASES / f"{case}.toml"
    assert path.exists() != (case == "absent")
    with pytest.raises(StimulusError) as error:
        load_cycle("sky130", path)
    assert named in str(error.value)


def test_kit_without_a_sense_delay_is_refused():
    with pytest.raises(StimulusError, match="no sense delay for kit 'nokit'"):
        load_cycle("nokit")


@pytest.mark.parametrize("case, width", [("precharge_at_minimum", 5.0), ("precharge_at_maximum", 8.0)])
def test_precharge_at_its_bounds_is_accepted(case, width):
    assert load_cycle("sky130", CASES / f"{case}.toml").precharge_width == width


@pytest.mark.parametrize("kit, delay", [("sky130", 9.0), ("sg13g2", 9.3)])
def test_latest_sense_delay_is_accepted(kit, delay):
    assert load_cycle(kit, CASES / "sense_delay_latest.toml").sense_delay == delay


def test_each_kit_takes_its_own_sense_delay(tmp_path):
    path = tmp_path / "cycle.toml"
    text = re.sub(r"^sg13g2 = .*$", "sg13g2 = 7.5", CYCLE_FILE.read_text(), flags=re.MULTILINE)
    text = re.sub(r"^sky130 = .*$", "sky130 = 8.5", text, flags=re.MULTILINE)
    path.write_text(text)
    assert (load_cycle("sky130", path).sense_delay, load_cycle("sg13g2", path).sense_delay) == (8.5, 7.5)


# operations

@pytest.mark.parametrize("operations, named", [
    ([read("left", 5, "first"), Operation("erase", "left", 5, None, "bad")], "unknown operation 'erase'"),
    ([read("middle", 5, "bad")], "unknown side 'middle'"),
    ([hold("middle", 100.0, "bad")], "unknown side 'middle'"),
    ([read("left", ROWS, "bad")], "row 64 is outside"),
    ([read("left", -1, "bad")], "row -1 is outside"),
    ([read("left", 5, "twice"), read("left", 9, "twice")], "label 'twice'"),
    ([write("left", 5, 2, "bad")], "write data must be 0 or 1, not 2"),
    ([write("left", 5, -1, "bad")], "write data must be 0 or 1, not -1"),
    ([write("left", 5, None, "bad")], "write data must be 0 or 1, not None"),
    ([read("left", 5, "first"), idle(0.0, "bad")], "idle time must be positive"),
    ([read("left", 5, "first"), idle(-5.0, "bad")], "idle time must be positive"),
    ([hold("left", 6.0, "bad")], "must outlast the precharge"),
    ([hold("left", 7.0, "bad")], "must outlast the precharge"),
])
def test_bad_operation_is_refused(operations, named):
    with pytest.raises(StimulusError) as error:
        stimulus(kits.load("sky130"), load_cycle("sky130"), operations)
    assert named in str(error.value)


def test_hold_well_past_the_precharge_is_accepted():
    text = stimulus(kits.load("sky130"), load_cycle("sky130"), [hold("left", 9.0, "short")])
    assert "t_short_end" in text


# timing

def assert_in_order(text: str):
    """Every PWL card's times strictly increase."""
    cards, _ = parse(text)
    assert {"PRE", "EQ", "WE", "DIN", "SENSE_SMALL", "SENSE_LARGE", "VR", "DWR"} <= set(cards)
    for node, points in cards.items():
        times = [nanoseconds(time) for time, _ in points]
        assert times[0] == 0.0
        assert all(later > earlier for earlier, later in zip(times, times[1:])), node


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", sorted(SEQUENCES))
def test_every_source_rises_in_time(kit, bench):
    assert_in_order(text_of(kit, bench))


@pytest.mark.parametrize("bench", sorted(SEQUENCES))
def test_short_edges_keep_their_time_points(bench):
    kit = kits.load("sky130")
    text = stimulus(kit, load_cycle("sky130", CASES / "short_edge.toml"), SEQUENCES[bench])
    assert_in_order(text)
    cards, _ = parse(text)
    times = event_times(text)
    last = [operation for operation in SEQUENCES[bench]
            if operation.kind in ("read", "write", "hold", "ratio", "window", "offset")][-1]
    if last.kind == "offset":
        precharge_end = times[f"t_{last.label}_start"] + last.steps * last.duration + OFFSET_PRECHARGE_END + 0.05
    else:
        precharge_end = times[f"t_{last.label}_start"] + load_cycle("sky130").precharge_width + 0.05
    assert nanoseconds(cards["PRE"][-1][0]) == pytest.approx(precharge_end, abs=1e-9)


@pytest.mark.parametrize("kit", KITS)
def test_tails_fire_at_the_kit_sense_delay_and_leave_the_restore_time(kit):
    cycle = load_cycle(kit)
    text = text_of(kit, "read")
    cards, _ = parse(text)
    times = event_times(text)
    reads = [operation for operation in SEQUENCES["read"] if operation.kind == "read"]
    small, large = pulses(cards["SENSE_SMALL"], "0"), pulses(cards["SENSE_LARGE"], "0")
    for operation in reads:
        word, closed = times[f"t_{operation.label}_word"], times[f"t_{operation.label}_closed"]
        assert times[f"t_{operation.label}_sense"] == pytest.approx(word + cycle.sense_delay)
        assert [pulse for pulse in small if pulse[0] == pytest.approx(word + cycle.sense_delay)]
        fired = [pulse for pulse in large if pulse[0] == pytest.approx(word + cycle.sense_delay + cycle.large_tail_delay)]
        assert len(fired) == 1
        assert closed - cycle.word_line_edge - (fired[0][0] + cycle.edge) >= cycle.restore_time - 1e-9


# content

def test_read_sequence_word_lines():
    text = text_of("sky130", "read")
    cards, _ = parse(text)
    for row, count in ((9, 5), (5, 6)):
        uses = [operation for operation in SEQUENCES["read"] if operation.side == "left" and operation.row == row]
        assert len(uses) == count
        assert len(pulses(cards[f"WLL[{row}]"], "{vwll}")) == count


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", sorted(SEQUENCES))
def test_word_lines_pulse_in_their_own_operations(kit, bench):
    text = text_of(kit, bench)
    cards, dc = parse(text)
    spans = windows(text, SEQUENCES[bench])
    accesses = ("read", "write", "ratio", "window")
    for side, letter in (("left", "L"), ("right", "R")):
        for row in range(ROWS):
            node = f"WL{letter}[{row}]"
            used = [operation for operation in SEQUENCES[bench]
                    if operation.kind in accesses and operation.side == side and operation.row == row]
            if not used:
                assert dc.pop(node) == "{vwll}"
                continue
            assert_pulse_per_operation(cards.pop(node), "{vwll}", spans,
                                       lambda operation: operation in used)
        # the dummy on the other side, in reads and writes only
        other = "R" if letter == "L" else "L"
        points = cards.pop(f"DW{other}", None)
        wanted = [operation for operation in SEQUENCES[bench]
                  if operation.kind in ("read", "write", "window") and operation.side == side]
        if not wanted:
            assert dc.pop(f"DW{other}") == "{vwll}"
            continue
        assert_pulse_per_operation(points, "{vwll}", spans, lambda operation: operation in wanted)
    assert not dc
    searches = any(operation.kind == "offset" for operation in SEQUENCES[bench])
    assert set(cards) == {"PRE", "EQ", "WE", "DIN", "SENSE_SMALL", "SENSE_LARGE", "VR"} | ({"FORCE", "CLEAR"} if searches else set())


def test_read_sequence_dummy_stays_low_in_ratio_probes():
    text = text_of("sky130", "read")
    cards, dc = parse(text)
    probes = [(start, stop) for operation, start, stop in windows(text, SEQUENCES["read"])
              if operation.kind == "ratio"]
    assert len(probes) == 2
    assert dc["DWL"] == "{vwll}"
    for began, ended in pulses(cards["DWR"], "{vwll}"):
        assert all(ended <= start or began >= stop for start, stop in probes)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", sorted(SEQUENCES))
def test_reference_drops_to_zero_in_each_ratio_probe(kit, bench):
    text = text_of(kit, bench)
    cards, _ = parse(text)
    times = event_times(text)
    for operation in SEQUENCES[bench]:
        if operation.kind == "ratio":
            for moment in ("before", "after"):
                assert level_at(cards["VR"], times[f"t_{operation.label}_{moment}"]) == "0"
        elif operation.kind in ("read", "write"):
            assert level_at(cards["VR"], times[f"t_{operation.label}_word"]) == "{reference_level}"
    # an offset search leaves the level once and comes back at its end
    assert sum(operation.kind in ("ratio", "offset") for operation in SEQUENCES[bench]) == \
        len(pulses(cards["VR"], "{reference_level}"))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", sorted(SEQUENCES))
def test_write_enable_and_data(kit, bench):
    text = text_of(kit, bench)
    cards, _ = parse(text)
    spans = windows(text, SEQUENCES[bench])
    assert_pulse_per_operation(cards["WE"], "0", spans,
                               lambda operation: operation.kind in ("write", "hold"))

    def left_high(operation):
        if operation.kind == "write":
            return operation.data == (1 if operation.side == "left" else 0)
        return operation.kind == "hold" and operation.side == "left"
    assert_pulse_per_operation(cards["DIN"], "0", spans, left_high)


def test_retention_sequence_data():
    text = text_of("sky130", "retention")
    cards, _ = parse(text)
    times = event_times(text)
    assert len(pulses(cards["DIN"], "0")) == 2
    assert level_at(cards["DIN"], times["t_hold_zero_begin"]) == "{vdd}"
    assert level_at(cards["DIN"], times["t_hold_one_begin"]) == "0"


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", sorted(SEQUENCES))
def test_sense_delay_is_the_kit_own_at_every_corner(kit, bench):
    text = text_of(kit, bench)
    assert re.findall(r"^\.param sense_delay = (.*)$", text, re.MULTILINE) == [f"{load_cycle(kit).sense_delay:g}n"]
    # no time of any source depends on a parameter, the supply least of all
    cards, _ = parse(text)
    assert all(PLAIN_TIME.fullmatch(time) or time == "0" for points in cards.values() for time, _ in points)


# ngspice

def test_ngspice_reads_the_sense_delay(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    text = text_of("sky130", "read")
    times = event_times(text)
    (tmp_path / "read.spice").write_text(text)
    (tmp_path / "deck.spice").write_text("\n".join([
        "* column stimulus",
        ".include read.spice",
        ".param vdd=1.8 vpp=3.3 vwll=0",
        ".control",
        f"tran 1n {times['t_one_start'] + 1:g}n",
        f"meas tran sense find v(time_zero_sense) at={times['t_zero_start']:g}n",
        f"meas tran pre_off find v(PRE) at={times['t_prime_word']:g}n",
        f"meas tran pre_on find v(PRE) at={times['t_zero_start'] + 1:g}n",
        ".endc",
        ".end",
        "",
    ]))
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if line.startswith("Error")], output
    found = dict(re.findall(r"^(sense|pre_on|pre_off)\s+=\s+(\S+)", output, re.MULTILINE))
    assert set(found) == {"sense", "pre_on", "pre_off"}, output
    assert float(found["sense"]) * 1e9 - times["t_zero_word"] == pytest.approx(load_cycle("sky130").sense_delay, abs=1e-6)
    assert float(found["pre_on"]) == pytest.approx(1.8)
    assert float(found["pre_off"]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("operations", [
    [],
    [idle(100.0), read("left", 5, "late")],
    [ratio("left", 5, "first")],
])
def test_sequence_must_start_with_a_precharging_cycle(operations):
    with pytest.raises(StimulusError, match="starts with"):
        stimulus(kits.load("sky130"), load_cycle("sky130"), operations)


def test_write_data_must_be_an_integer():
    with pytest.raises(StimulusError, match="0 or 1"):
        stimulus(kits.load("sky130"), load_cycle("sky130"), [write("left", 5, True, "flag")])


def test_hold_must_reach_both_tails():
    cycle = load_cycle("sky130")
    shortest = cycle.word_line_rise + cycle.large_tail_delay + 2 * cycle.edge
    with pytest.raises(StimulusError, match="outlast"):
        stimulus(kits.load("sky130"), cycle, [hold("left", shortest, "short")])
    stimulus(kits.load("sky130"), cycle, [hold("left", shortest + 0.1, "long")])


# offset search

def search_of(text: str, steps: int, step: float) -> list[float]:
    """Start of each step of the search labelled offset, from its event times."""
    times = event_times(text)
    assert times["t_offset_step"] == pytest.approx(step)
    assert times["t_offset_set"] == pytest.approx(times["t_offset_start"] + OFFSET_SET)
    assert times["t_stop"] > times["t_offset_start"] + (steps + 1) * step
    return [times["t_offset_start"] + index * step for index in range(steps + 1)]


@pytest.mark.parametrize("steps", [0, -1, OFFSET_STEPS_MAX + 1, 2.0, True, "9", None])
def test_bad_step_count_is_refused(steps):
    with pytest.raises(StimulusError, match="takes 1 to"):
        stimulus(kits.load("sky130"), load_cycle("sky130"), [read("left", 5, "one"), offset(steps, "offset")])


@pytest.mark.parametrize("steps", [1, OFFSET_STEPS_MAX])
def test_step_count_at_its_bounds_is_accepted(steps):
    text = stimulus(kits.load("sky130"), load_cycle("sky130"), [read("left", 5, "one"), offset(steps, "offset")])
    assert f".param offset_steps = {steps}" in text.splitlines()


def test_step_too_short_is_refused():
    with pytest.raises(StimulusError, match="shorter than"):
        stimulus(kits.load("sky130"), load_cycle("sky130"), [read("left", 5, "one"), offset(9, "offset", OFFSET_STEP_MIN - 0.01)])
    stimulus(kits.load("sky130"), load_cycle("sky130"), [read("left", 5, "one"), offset(9, "offset", OFFSET_STEP_MIN)])


def test_search_without_label_is_refused():
    with pytest.raises(StimulusError, match="needs a label"):
        stimulus(kits.load("sky130"), load_cycle("sky130"), [read("left", 5, "one"), offset(9, "")])


def test_long_control_edge_is_refused_by_the_search():
    cycle = dataclasses.replace(load_cycle("sky130"), edge=0.25)
    with pytest.raises(StimulusError, match="offset steps allow"):
        stimulus(kits.load("sky130"), cycle, [read("left", 5, "one"), offset(9, "offset")])


def test_search_starts_at_its_own_operation():
    with pytest.raises(StimulusError, match="starts with"):
        stimulus(kits.load("sky130"), load_cycle("sky130"), [offset(9, "offset")])


@pytest.mark.parametrize("kit", KITS)
def test_search_steps_in_order(kit):
    operation = SEQUENCES["margin"][-1]
    assert operation.kind == "offset"
    text = text_of(kit, "margin")
    cards, dc = parse(text)
    starts = search_of(text, operation.steps, operation.duration)
    step = operation.duration
    edge = load_cycle("sky130").edge
    end = starts[-1] + step + 1.0

    def in_search(name, low):
        return [(began, ended) for began, ended in pulses(cards[name], low) if began >= starts[0]]

    # CLEAR at the start of each step, then PRE, with VR at offset_reference from the start to the release and at 0
    # until the next step
    assert in_search("CLEAR", "0") == [(pytest.approx(start), pytest.approx(start + OFFSET_CLEAR_END + edge))
                                       for start in starts]
    assert in_search("PRE", "0") == [(pytest.approx(start + OFFSET_PRECHARGE), pytest.approx(start + OFFSET_PRECHARGE_END + edge))
                                     for start in starts]
    for start in starts:
        assert level_at(cards["VR"], start + edge + 0.01) == "{offset_reference}"
        assert level_at(cards["VR"], start + OFFSET_RELEASE - OFFSET_RELEASE_LEAD / 2) == "{offset_reference}"
        # a point of its own just before the release
        assert (f"{start + OFFSET_RELEASE - OFFSET_RELEASE_LEAD:.12g}n", "{offset_reference}") in cards["VR"]
        assert level_at(cards["VR"], start + OFFSET_SET) == "0"
    assert level_at(cards["VR"], starts[0] - 0.01) == "{reference_level}"
    assert level_at(cards["VR"], end + edge + 0.01) == "{reference_level}"
    # EQ low while a step sets the nodes, high from each release to the next step
    assert in_search("EQ", "0") == [(pytest.approx(start + OFFSET_RELEASE), pytest.approx(stop + edge))
                                    for start, stop in zip(starts, starts[1:] + [end])]
    # tails: none in the first step, then small and large tail once in each step, on through the next CLEAR
    # so that the output latch takes DOUT low, and off with the end of the last step
    for name, at in (("SENSE_SMALL", OFFSET_SMALL_TAIL), ("SENSE_LARGE", OFFSET_LARGE_TAIL)):
        offs = [start + step + OFFSET_CLEAR_END for start in starts[1:-1]] + [starts[-1] + step + edge]
        assert in_search(name, "0") == [(pytest.approx(start + at), pytest.approx(off)) for start, off in zip(starts[1:], offs)]
        # off before PRE rises
        assert all(off <= start + step + OFFSET_PRECHARGE for start, off in zip(starts[1:], offs))
    # no write
    for name in ("WE", "DIN"):
        assert in_search(name, "0") == []
    # the phases of a step in order, and the decision after the large tail
    assert edge < OFFSET_CLEAR_END <= OFFSET_PRECHARGE < OFFSET_PRECHARGE + edge < OFFSET_PRECHARGE_END
    assert OFFSET_PRECHARGE_END + edge < OFFSET_RELEASE - OFFSET_RELEASE_LEAD < OFFSET_RELEASE + edge < OFFSET_SET
    assert OFFSET_SET < OFFSET_SMALL_TAIL < OFFSET_SMALL_TAIL + edge < OFFSET_LARGE_TAIL < OFFSET_LARGE_TAIL + edge
    assert OFFSET_LARGE_TAIL + edge < OFFSET_STEP_MIN <= step
    # FORCE on over the whole search only, and every word line low
    assert pulses(cards["FORCE"], "0") == [(pytest.approx(starts[0]), pytest.approx(end + edge))]
    assert {level for _, level in cards["FORCE"]} == {level for _, level in cards["CLEAR"]} == {"0", "1"}
    for name, points in cards.items():
        if name.startswith(("WL", "DW")):
            assert all(level_at(points, start + OFFSET_SET) == "{vwll}" for start in starts)
    # what the control script reads
    for source in ("v_time_offset_start", "v_time_offset_set", "v_time_offset_step", "v_offset_steps"):
        assert re.search(rf"^{source} ", text, re.MULTILINE), source
    assert ".param offset_reference = {vdd + 0.8}" in text.splitlines()


def test_other_benches_have_no_search():
    for bench in ("read", "retention"):
        text = text_of("sky130", bench)
        assert "offset" not in text and "FORCE" not in text


def test_first_precharge_starts_at_the_operating_point():
    cards, _ = parse(text_of("sky130", "read"))
    assert cards["PRE"][0] == ("0", "{vdd}")
    assert nanoseconds(cards["PRE"][1][0]) == pytest.approx(load_cycle("sky130").precharge_width)


def test_ngspice_runs_the_search_steps(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    text = text_of("sky130", "margin")
    starts = search_of(text, SEQUENCES["margin"][-1].steps, OFFSET_STEP)
    (tmp_path / "margin.spice").write_text(text)
    # a measure takes the name it is given, so none is named like a node it reads later
    probes = {"clearing": (starts[1] + 0.3, "CLEAR"), "pre": (starts[1] + OFFSET_PRECHARGE + 0.3, "PRE"),
              "reference": (starts[1] + OFFSET_PRECHARGE + 0.5, "VR"), "released": (starts[1] + OFFSET_SET, "VR"),
              "equalized": (starts[1] + OFFSET_SET, "EQ"), "small": (starts[1] + OFFSET_LARGE_TAIL, "SENSE_SMALL"),
              "large": (starts[2] - 0.05, "SENSE_LARGE"), "forcing": (starts[1], "FORCE"),
              "idle": (starts[0] - 1, "FORCE")}
    (tmp_path / "deck.spice").write_text("\n".join([
        "* offset steps",
        ".include margin.spice",
        ".param vdd=1.8 vpp=3.3 vwll=0",
        ".control",
        f"tran 0.1n {starts[-1] + OFFSET_STEP:g}n",
        *[f"meas tran {name} find v({node}) at={time:g}n" for name, (time, node) in probes.items()],
        ".endc",
        ".end",
        "",
    ]))
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if line.startswith("Error")], output
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.MULTILINE)
             if name in probes}
    assert set(found) == set(probes), output
    assert found == {"clearing": pytest.approx(1.0), "pre": pytest.approx(1.8), "reference": pytest.approx(2.6),
                     "released": pytest.approx(0.0, abs=1e-9), "equalized": pytest.approx(1.8), "small": pytest.approx(1.8),
                     "large": pytest.approx(1.8), "forcing": pytest.approx(1.0), "idle": pytest.approx(0.0, abs=1e-9)}
