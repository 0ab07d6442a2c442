"""Cycle stretching of the PRE-width probe."""

import tomllib

import pytest

from benches.column_stimulus import CYCLE_FILE, StimulusError, load_cycle
from benches.precharge_probe import LATER, corner, stretched
from motif_ram import kits


def table():
    return tomllib.loads(CYCLE_FILE.read_text())


@pytest.mark.parametrize("width", [4.0, 20.0])
def test_later_edges_move_with_the_end_of_precharge(width, tmp_path):
    base = table()
    cycle = stretched(base, width)
    for key in LATER:
        assert cycle[key] == pytest.approx(base[key] + width - base["precharge_width"])
    assert cycle["precharge_width_min"] == cycle["precharge_width_max"] == cycle["precharge_width"] == width
    path = tmp_path / "cycle.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in cycle.items()))
    assert load_cycle(path).precharge_width == width


@pytest.mark.parametrize("width", [0.0, -1.0])
def test_width_must_be_positive(width):
    with pytest.raises(StimulusError, match="not positive"):
        stretched(table(), width)


def test_unknown_corner_is_refused():
    with pytest.raises(StimulusError, match="no corner"):
        corner(kits.load("sky130"), "nokit_corner")


def test_corner_reads_the_specification():
    assert corner(kits.load("sg13g2"), "ss_cold")["vdd"] == 1.08
