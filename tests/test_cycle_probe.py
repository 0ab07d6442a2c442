"""Cycle changes and log reading of the cycle probe."""

import tomllib

import pytest

from benches.column_stimulus import CYCLE_FILE, StimulusError, load_cycle
from benches.cycle_probe import FIGURES, LATER, corner, cycle_text, delayed, figures, row, stretched
from motif_ram import kits


def table():
    return tomllib.loads(CYCLE_FILE.read_text())


def loads(cycle: dict, kit: str, tmp_path):
    path = tmp_path / "cycle.toml"
    path.write_text(cycle_text(cycle))
    return load_cycle(kit, path)


@pytest.mark.parametrize("width", [4.0, 20.0])
def test_later_edges_move_with_the_end_of_precharge(width, tmp_path):
    base = table()
    cycle = stretched(base, width)
    for key in LATER:
        assert cycle[key] == pytest.approx(base[key] + width - base["precharge_width"])
    assert cycle["precharge_width_min"] == cycle["precharge_width_max"] == cycle["precharge_width"] == width
    assert loads(cycle, "sky130", tmp_path).precharge_width == width


@pytest.mark.parametrize("width", [0.0, -1.0])
def test_width_must_be_positive(width):
    with pytest.raises(StimulusError, match="not positive"):
        stretched(table(), width)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("delay", [3.0, 14.0])
def test_later_edges_move_with_the_sense_delay(kit, delay, tmp_path):
    base = table()
    cycle = delayed(base, kit, delay)
    for key in LATER:
        assert cycle[key] == pytest.approx(base[key] + delay - base["sense_delay"][kit])
    loaded = loads(cycle, kit, tmp_path)
    assert loaded.sense_delay == delay
    # the large tail keeps its time before the word line falls
    assert loaded.word_line_fall - delay == pytest.approx(base["word_line_fall"] - base["sense_delay"][kit])


@pytest.mark.parametrize("delay, message", [(0.0, "not positive"), (-2.0, "not positive")])
def test_sense_delay_must_be_positive(delay, message):
    with pytest.raises(StimulusError, match=message):
        delayed(table(), "sky130", delay)


def test_unknown_kit_has_no_sense_delay():
    with pytest.raises(StimulusError, match="no sense delay for kit 'nokit'"):
        delayed(table(), "nokit", 9.0)


def test_unknown_corner_is_refused():
    with pytest.raises(StimulusError, match="no corner"):
        corner(kits.load("sky130"), "nokit_corner")


def test_corner_reads_the_specification():
    assert corner(kits.load("sg13g2"), "ss_cold")["vdd"] == 1.08


LOG = "".join(f"{name} = {index + 1}.5\n" * count for index, (name, count) in enumerate(FIGURES.items()))


def test_figures_read_each_name_as_often_as_printed(tmp_path):
    found = figures(LOG, tmp_path / "probe.out")
    assert found["access_ns"] == [5.5] * 4 and found["restored_zero_mv"] == [6.5] * 2


@pytest.mark.parametrize("text", [
    LOG.replace("restored_zero_mv = 6.5\n", "", 1),
    LOG + "signal_zero_mv = 1.5\n",
    LOG.replace("access_ns = 5.5", "access_ns = failed", 1),
    "",
])
def test_figures_fail_on_missing_or_garbled(text, tmp_path):
    with pytest.raises(StimulusError, match="not"):
        figures(text, tmp_path / "probe.out")


def test_row_names_the_weakest_read_and_the_worst_access():
    found = {"signal_zero_mv": [150.0], "signal_one_mv": [120.0], "signal_idle_zero_read_mv": [90.0],
             "signal_idle_one_read_mv": [95.0], "access_ns": [10.1, 11.6, 10.2, 9.9], "restored_zero_mv": [-40.0, -31.0]}
    assert row("9 ns", found) == ("| 9 ns | 150 / 120 mV | 90 / 95 mV | 90 mV (first 0 after idle) | 11.60 ns | "
                                  "-31 mV |")
    found["signal_idle_zero_read_mv"], found["signal_idle_one_read_mv"] = [95.0], [90.0]
    assert "90 mV (first 1 after idle)" in row("9 ns", found)
