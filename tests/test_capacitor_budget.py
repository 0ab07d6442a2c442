import dataclasses
import math
import re
from pathlib import Path

import pytest

from benches import capacitor_budget, strip_track
from motif_ram import kits
from motif_ram.simulation import BenchError

STRIP_CASES = Path(__file__).resolve().parent / "cases" / "strip_track"


# lengths
def test_length_is_passed_in_and_the_table_stays():
    kit = kits.load("sky130")
    table = kit.storage_cell["capacitor_length"]
    longer = capacitor_budget.at_length(kit, table + 0.5)
    assert longer.storage_cell["capacitor_length"] == table + 0.5
    assert kit.storage_cell["capacitor_length"] == table
    assert kits.load("sky130").storage_cell["capacitor_length"] == table


@pytest.mark.parametrize("length", ["1.5", True, math.nan, math.inf, 0.0, -1.0, 1.0025, None])
def test_garbled_length_fails(length):
    with pytest.raises(BenchError):
        capacitor_budget.at_length(kits.load("sky130"), length)


def test_pair_widens_by_both_capacitors():
    kit = kits.load("sky130")
    table = capacitor_budget.pair(kit, 1.0)
    longer = capacitor_budget.pair(kit, 1.5)
    assert (table["width"], table["height"]) == (3.88, 1.02)
    assert math.isclose(longer["width"], 4.88) and longer["height"] == 1.02
    assert math.isclose(longer["area"], 4.88 * 1.02)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_array_wire_scales_with_the_pair_from_the_tables_length(kit_name):
    kit = kits.load(kit_name)
    table = kit.storage_cell["capacitor_length"]
    wire = kit.column["array_wire_capacitance"]
    width = capacitor_budget.pair(kit, table)["width"]
    assert math.isclose(capacitor_budget.array_wire(kit, table), wire)
    # both capacitors of the pair grow by 0.5 um
    assert math.isclose(capacitor_budget.array_wire(kit, table + 0.5), wire * (width + 1.0) / width)
    assert math.isclose(capacitor_budget.array_wire(kit, table - 0.5), wire * (width - 1.0) / width)


def test_array_wire_leaves_out_the_strip_spine_and_riser():
    kit = kits.load("sky130")
    table = kit.storage_cell["capacitor_length"]
    whole = dataclasses.replace(kit, column={**kit.column, "bitline_wire_capacitance": 1000.0})
    assert capacitor_budget.array_wire(whole, table) == capacitor_budget.array_wire(kit, table)
    half = kit.column["array_wire_capacitance"] / 2
    halved = dataclasses.replace(kit, column={**kit.column, "array_wire_capacitance": half})
    assert math.isclose(capacitor_budget.array_wire(halved, table + 0.5),
                        capacitor_budget.array_wire(kit, table + 0.5) / 2)


@pytest.mark.parametrize("length, rounded", [(1.245, 1.25), (1.25, 1.25), (1.37, 1.4), (1.0 + 0.25 * 0.999999999, 1.25),
                                             (1.255, 1.3)])
def test_round_up_to_the_step(length, rounded):
    assert capacitor_budget.round_up(length) == rounded


def test_grid_lengths_end_on_both_samples():
    lengths = capacitor_budget.grid_lengths(1.0, 1.25, 0.005)
    assert len(lengths) == 51 and lengths[0] == 1.0 and lengths[-1] == 1.25 and 1.245 in lengths


# interpolation
@pytest.mark.parametrize("samples", [{1.0: 4.0, 2.0: 8.0, 3.0: 10.0}, {3.0: 10.0, 2.0: 8.0, 1.0: 4.0}])
def test_interpolate_in_either_order(samples):
    assert math.isclose(capacitor_budget.interpolate(samples, 1.5), 6.0)
    assert math.isclose(capacitor_budget.interpolate(samples, 2.0), 8.0)
    assert math.isclose(capacitor_budget.interpolate(samples, 2.5), 9.0)
    assert math.isclose(capacitor_budget.interpolate(samples, 3.0), 10.0)


@pytest.mark.parametrize("samples, length", [
    ({1.0: 4.0, 2.0: 8.0}, 2.005),
    ({1.0: 4.0, 2.0: 8.0}, 0.995),
    ({1.0: 4.0}, 1.0),
    ({1.0: 4.0, 2.0: math.nan}, 1.5),
])
def test_interpolate_fails_outside_or_on_garbled_samples(samples, length):
    with pytest.raises(BenchError):
        capacitor_budget.interpolate(samples, length)


def test_interpolated_needs_the_same_corners():
    values = {"cells_ff": 20.0, "amplifier_ff": 1.5, "storage_ff": 4.0}
    with pytest.raises(BenchError, match="different corners"):
        capacitor_budget.interpolated({1.0: {"tt": values}, 2.0: {"ss_cold": values}}, 1.5)


# ratio and search
def test_ratio_just_past_the_limit():
    figures = {"tt": {"cells_ff": 20.0, "amplifier_ff": 1.5, "storage_ff": 5.0}}
    # (20 + 1.5 + 30 + 2.5 + 102 / 1.02 * 0.2) / 5 = 14.8
    assert math.isclose(capacitor_budget.ratios(figures, 30.0, 2.5, 0.2, 1.02, 102.0)["tt"], 14.8)
    assert capacitor_budget.ratios(figures, 30.0, 2.5, 0.2, 1.02, 102.1)["tt"] > 14.8


def test_ratio_fails_without_storage():
    figures = {"tt": {"cells_ff": 20.0, "amplifier_ff": 1.5, "storage_ff": 0.0}}
    with pytest.raises(BenchError, match="not positive"):
        capacitor_budget.ratios(figures, 30.0, 2.5, 0.2, 1.02, 100.0)


TABLE = {
    1.30: {"tt": 14.2, "ss_cold": 14.9},
    1.35: {"tt": 14.0, "ss_cold": 14.5001},
    1.40: {"tt": 13.9, "ss_cold": 14.5},
    1.45: {"tt": 13.8, "ss_cold": 14.3},
}


@pytest.mark.parametrize("table", [TABLE, dict(reversed(TABLE.items())),
                                   {length: dict(reversed(values.items())) for length, values in TABLE.items()}])
def test_shortest_length_in_either_order(table):
    assert capacitor_budget.shortest_length(table, 14.5) == 1.40


def test_shortest_length_just_past_the_limit():
    assert capacitor_budget.shortest_length(TABLE, 14.5001) == 1.35
    assert capacitor_budget.shortest_length(TABLE, 14.4999) == 1.45


@pytest.mark.parametrize("table", [
    {},
    {1.3: {"tt": 14.2, "ss_cold": 15.1}},
    {1.3: {"tt": 14.2, "ss_cold": math.nan}, 1.4: {"tt": 13.0, "ss_cold": 14.0}},
    {1.3: {"tt": 14.2, "ss_cold": "14.0"}},
    {1.3: {}},
])
def test_shortest_length_fails_on_none_or_garbled(table):
    with pytest.raises(BenchError):
        capacitor_budget.shortest_length(table, 14.5)


@pytest.mark.parametrize("guess", [1.30, 1.35, 1.37, 1.40, 1.45])
def test_refine_walks_to_the_shortest_from_either_side(guess):
    asked = []

    def meets(length):
        asked.append(length)
        return length >= 1.37 - 1e-9

    assert capacitor_budget.refine(meets, guess, 0.005, 1.0, 3.0) == 1.37
    assert 1.365 in asked


def test_refine_fails_when_nothing_meets():
    with pytest.raises(BenchError, match="no capacitor length"):
        capacitor_budget.refine(lambda length: False, 2.9, 0.005, 1.0, 3.0)


def test_refine_stops_at_the_shortest_sample():
    assert capacitor_budget.refine(lambda length: True, 1.02, 0.005, 1.0, 3.0) == 1.0


# whole budget, with a column whose storage capacitance grows with the length
def fake_column(kit, length, work):
    return {"tt": {"cells_ff": 21.7, "amplifier_ff": 1.5, "storage_ff": 0.6 + 3.9 * length,
                   "storage_zero_ff": 0.9 + 4.2 * length, "storage_one_ff": 0.5 + 3.7 * length},
            "ss_cold": {"cells_ff": 23.7, "amplifier_ff": 1.6, "storage_ff": 0.55 + 3.9 * length,
                        "storage_zero_ff": 0.9 + 4.2 * length, "storage_one_ff": 0.5 + 3.7 * length}}


def test_budget_picks_the_shortest_length_for_each_area(monkeypatch, tmp_path):
    monkeypatch.setattr(capacitor_budget, "length_figures", fake_column)
    figures = dict(capacitor_budget.budget("sky130", STRIP_CASES, tmp_path, areas=(120.0, 80.0),
                                           samples=(2.0, 1.0, 1.5), jobs=1))
    kit = kits.load("sky130")
    tracks = strip_track.track_figures(STRIP_CASES)
    strip = tracks["strip"]["total"]
    extra = sum(strip_track.wiring(kit, strip, tracks["terminal"]["total"]).values())

    def worst(length, area):
        values = fake_column(kit, length, tmp_path)
        return max(capacitor_budget.ratios(values, capacitor_budget.array_wire(kit, length), extra, strip, 1.02,
                                           area).values())

    table = kit.storage_cell["capacitor_length"]
    width = capacitor_budget.pair(kit, table)["width"]
    for area in (80.0, 120.0):
        shortest = figures[f"area_{area:g}_shortest_um"]
        length = figures[f"area_{area:g}_length_um"]
        assert math.isclose(figures[f"area_{area:g}_array_wire_ff"],
                            kit.column["array_wire_capacitance"] * (width + 2 * (length - table)) / width)
        assert worst(shortest, area) <= 14.5 < worst(round(shortest - 0.005, 3), area)
        assert figures[f"area_{area:g}_length_um"] == capacitor_budget.round_up(shortest)
        assert math.isclose(figures[f"area_{area:g}_ss_cold_ratio"],
                            worst(figures[f"area_{area:g}_length_um"], area))
    assert figures["area_80_shortest_um"] < figures["area_120_shortest_um"]


def test_budget_refuses_a_target_over_the_specification(monkeypatch, tmp_path):
    monkeypatch.setattr(capacitor_budget, "length_figures", fake_column)
    with pytest.raises(BenchError, match="above the specification"):
        capacitor_budget.budget("sky130", STRIP_CASES, tmp_path, target=15.5, jobs=1)


def test_budget_fails_when_no_sample_meets(monkeypatch, tmp_path):
    monkeypatch.setattr(capacitor_budget, "length_figures", fake_column)
    with pytest.raises(BenchError, match="no capacitor length"):
        capacitor_budget.budget("sky130", STRIP_CASES, tmp_path, areas=(400.0,), samples=(1.0, 1.25), jobs=1)


# cell at another length
def test_schematic_netlist_takes_the_length(tmp_path):
    kit = capacitor_budget.at_length(kits.load("sky130"), 1.5)
    text = capacitor_budget.schematic_netlist(kit, "storage_cell", tmp_path).read_text()
    capacitors = re.findall(r"^Xcapacitor\d .* L=(\S+) ", text, re.MULTILINE)
    assert capacitors == ["1.5", "1.5"]


def test_configuration_lists_the_cell_from_the_root():
    kit = kits.load("sky130")
    text = capacitor_budget.configuration(kit, capacitor_budget.ROOT / "build" / "capacitor" / "cell")
    assert 'layout = "build/capacitor/cell/storage_cell.gds"' in text
    assert 'ports = "BL WL0 WL1 PLATE VSS"' in text
    assert "/work" not in text


def test_configuration_fails_outside_the_project(tmp_path):
    with pytest.raises(BenchError, match="outside the project"):
        capacitor_budget.configuration(kits.load("sky130"), tmp_path)
