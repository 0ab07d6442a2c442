import random

import klayout.db as db
import pytest

from motif_ram import kits
from motif_ram.structure import check, is_amplifier, main, ring_width

# inside of the toy ring, in um
INSIDE = (-1.0, -1.0, 2.0, 2.5)


@pytest.fixture(params=["sky130", "sg13g2"])
def kit(request):
    return kits.load(request.param)


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def rect(layout, cell, kit, role, x0, y0, x1, y1):
    cell.shapes(layout.layer(*kit.layer(role))).insert(db.DBox(x0, y0, x1, y1))


def ring(layout, cell, kit, inside=INSIDE, sides=None, gap=False, implant=True):
    """Four strips on tap and p_implant around inside; sides narrows or widens single strips."""
    width = ring_width(kit)
    widths = {"bottom": width, "top": width, "left": width, "right": width} | (sides or {})
    x0, y0, x1, y1 = inside
    boxes = {
        "bottom": (x0 - widths["left"], y0 - widths["bottom"], x1 + widths["right"], y0),
        "top": (x0 - widths["left"], y1, x1 + widths["right"], y1 + widths["top"]),
        "left": (x0 - widths["left"], y0, x0, y1),
        "right": (x1, y0 + (0.5 if gap else 0.0), x1 + widths["right"], y1),
    }
    for side, box in boxes.items():
        rect(layout, cell, kit, "tap", *box)
        # implant=False leaves the right strip a bare tap
        if implant or side != "right":
            rect(layout, cell, kit, "p_implant", *box)


def amplifier(layout, kit, name="sense_amp", devices=True, with_ring=True, outside=False, **ring_options):
    """A toy amplifier, two diffusions under one poly gate in a ring."""
    cell = layout.create_cell(name)
    if devices:
        rect(layout, cell, kit, "diffusion", 0.0, 0.0, 1.0, 0.5)
        rect(layout, cell, kit, "diffusion", 0.0, 1.0, 1.0, 1.5)
        rect(layout, cell, kit, "poly", 0.4, -0.2, 0.55, 1.7)
    if outside:
        rect(layout, cell, kit, "diffusion", 3.5, 0.0, 4.0, 0.5)
    if with_ring:
        ring(layout, cell, kit, **ring_options)
    return cell


def place(layout, top, cell, x, y, magnification=1.0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(magnification, 0, False, x, y)))


def write(layout, tmp_path, name="amp.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def single(kit, tmp_path, **options):
    layout = new_layout()
    amplifier(layout, kit, **options)
    return write(layout, tmp_path)


def pair(kit, tmp_path, **options):
    """Two placements of one amplifier in a top cell, at (0, 0) and (10, 0)."""
    layout = new_layout()
    top = layout.create_cell("column")
    cell = amplifier(layout, kit, **options)
    place(layout, top, cell, 0, 0)
    place(layout, top, cell, 10, 0)
    return layout, top


def only(failures, phrase):
    assert len(failures) == 1, failures
    assert phrase in failures[0], failures
    return failures[0]


# guard ring

def test_ring_of_the_kit_width_passes(kit, tmp_path):
    assert ring_width(kit) == pytest.approx({"sky130": 0.41, "sg13g2": 0.30}[kit.name])
    assert check(kit, single(kit, tmp_path), 1) == []


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_one_step_narrow_fails(kit, tmp_path, side):
    width = ring_width(kit)
    path = single(kit, tmp_path, sides={side: width - kit.grid})
    message = only(check(kit, path, 1), f"sense_amp at (0, 0): guard ring narrower than {width:g} um")
    assert f"{width - kit.grid:g} um at" in message


@pytest.mark.parametrize("left, right", [(2, 1), (1, 2)])
def test_narrowest_strip_is_named_in_both_orders(kit, tmp_path, left, right):
    width = ring_width(kit)
    sides = {"left": width - left * kit.grid, "right": width - right * kit.grid}
    message = only(check(kit, single(kit, tmp_path, sides=sides), 1), "guard ring narrower than")
    assert f", {width - 2 * kit.grid:g} um at" in message


@pytest.mark.parametrize("inner, outer", [(0, 1), (1, 0)])
def test_one_full_ring_of_two_nested_passes(kit, tmp_path, inner, outer):
    width = ring_width(kit)
    layout = new_layout()
    cell = amplifier(layout, kit, sides={"left": width - inner * kit.grid})
    wider = (INSIDE[0] - 2, INSIDE[1] - 2, INSIDE[2] + 2, INSIDE[3] + 2)
    ring(layout, cell, kit, inside=wider, sides={"left": width - outer * kit.grid})
    assert check(kit, write(layout, tmp_path), 1) == []


@pytest.mark.parametrize("inner, outer", [(1, 2), (2, 1)])
def test_two_narrow_nested_rings_name_the_narrower(kit, tmp_path, inner, outer):
    width = ring_width(kit)
    layout = new_layout()
    cell = amplifier(layout, kit, sides={"left": width - inner * kit.grid})
    wider = (INSIDE[0] - 2, INSIDE[1] - 2, INSIDE[2] + 2, INSIDE[3] + 2)
    ring(layout, cell, kit, inside=wider, sides={"left": width - outer * kit.grid})
    message = only(check(kit, write(layout, tmp_path), 1), "guard ring narrower than")
    assert f", {width - 2 * kit.grid:g} um at" in message


def test_ring_with_a_gap_fails(kit, tmp_path):
    only(check(kit, single(kit, tmp_path, gap=True), 1), "sense_amp at (0, 0): no closed guard ring")


def test_ring_without_implant_on_one_strip_fails(kit, tmp_path):
    only(check(kit, single(kit, tmp_path, implant=False), 1), "no closed guard ring")


def test_missing_ring_fails(kit, tmp_path):
    only(check(kit, single(kit, tmp_path, with_ring=False), 1), "no closed guard ring")


def test_ring_in_nwell_does_not_count(kit, tmp_path):
    layout = new_layout()
    cell = amplifier(layout, kit)
    x0, y0, x1, y1 = INSIDE
    rect(layout, cell, kit, "nwell", x0 - 2, y0 - 2, x1 + 2, y1 + 2)
    only(check(kit, write(layout, tmp_path), 1), "no closed guard ring")


def test_nwell_over_the_ring_in_the_parent_fails(kit, tmp_path):
    # the amplifier's own cells are clean, but the level above turns its ring into well taps
    layout, top = pair(kit, tmp_path)
    x0, y0, x1, y1 = INSIDE
    rect(layout, top, kit, "nwell", 10 + x0 - 2, y0 - 2, 10 + x1 + 2, y1 + 2)
    assert check(kit, write(layout, tmp_path), 2) == ["sense_amp at (10, 0): no closed guard ring"]


def test_n_implant_over_the_ring_in_the_parent_fails(kit, tmp_path):
    implant = kit.wiring["n_device_implant"]
    layout, top = pair(kit, tmp_path)
    x0, y0, x1, y1 = INSIDE
    if implant:
        rect(layout, top, kit, implant, x0 - 2, y0 - 2, x1 + 2, y1 + 2)
        assert check(kit, write(layout, tmp_path), 2) == ["sense_amp at (0, 0): no closed guard ring"]
    else:
        # a kit that draws no n implant marks an n tap by the missing p implant alone
        assert check(kit, write(layout, tmp_path), 2) == []


def test_device_outside_the_ring_fails(kit, tmp_path):
    only(check(kit, single(kit, tmp_path, outside=True), 1), "no closed guard ring")


def test_amplifier_without_devices_fails(kit, tmp_path):
    only(check(kit, single(kit, tmp_path, devices=False), 1), "sense_amp at (0, 0): no devices")


# placements and count

def test_two_amplifiers_with_rings_pass(kit, tmp_path, capsys):
    layout, _ = pair(kit, tmp_path)
    path = write(layout, tmp_path)
    assert check(kit, path, 2) == []
    assert main(["--kit", kit.name, "--gds", str(path), "--amplifiers", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["sense_amp at (0, 0): closed guard ring", "sense_amp at (10, 0): closed guard ring",
                     "structure: 2 sense_amp, each in a closed guard ring"]


def test_two_amplifiers_without_rings_fail_each(kit, tmp_path):
    # both placements are of the one cell called sense_amp, so both lose the ring
    layout, _ = pair(kit, tmp_path, with_ring=False)
    failures = check(kit, write(layout, tmp_path), 2)
    assert failures == ["sense_amp at (0, 0): no closed guard ring", "sense_amp at (10, 0): no closed guard ring"]


def test_shrunk_placement_fails_alone(kit, tmp_path):
    layout, top = pair(kit, tmp_path)
    place(layout, top, layout.cell("sense_amp"), 20, 0, magnification=0.98)
    only(check(kit, write(layout, tmp_path), 3), "sense_amp at (20, 0): guard ring narrower than")


def test_nested_array_counts_each_element(kit, tmp_path):
    layout = new_layout()
    top = layout.create_cell("column")
    row = layout.create_cell("row")
    cell = amplifier(layout, kit)
    row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, 0), db.DVector(10, 0), db.DVector(0, 10), 3, 1))
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DTrans.R90, 100, 50)))
    path = write(layout, tmp_path)
    assert check(kit, path, 3) == []
    only(check(kit, path, 4), "found 3 sense_amp, expected 4")

    # a gap shows at each element's origin in top coordinates
    layout = new_layout()
    top = layout.create_cell("column")
    row = layout.create_cell("row")
    cell = amplifier(layout, kit, gap=True)
    row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, 0), db.DVector(10, 0), db.DVector(0, 10), 3, 1))
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DTrans.R90, 100, 50)))
    failures = check(kit, write(layout, tmp_path), 3)
    assert failures == [f"sense_amp at (100, {y}): no closed guard ring" for y in (50, 60, 70)]


def test_every_top_cell_is_checked(kit, tmp_path):
    layout = new_layout()
    left, right = layout.create_cell("left"), layout.create_cell("right")
    cell = amplifier(layout, kit, gap=True)
    place(layout, left, cell, 0, 0)
    place(layout, right, cell, 5, 5)
    failures = check(kit, write(layout, tmp_path), 2)
    assert failures == ["sense_amp at (0, 0) in left: no closed guard ring",
                        "sense_amp at (5, 5) in right: no closed guard ring"]


def test_fewer_amplifiers_than_expected_fail(kit, tmp_path):
    only(check(kit, single(kit, tmp_path), 2), "found 1 sense_amp, expected 2")


def test_more_amplifiers_than_expected_fail(kit, tmp_path):
    layout, _ = pair(kit, tmp_path)
    only(check(kit, write(layout, tmp_path), 1), "found 2 sense_amp, expected 1")


def test_renamed_amplifier_fails_the_count(kit, tmp_path):
    layout, top = pair(kit, tmp_path)
    copy = layout.create_cell("sense_amp_copy")
    copy.copy_tree(layout.cell("sense_amp"))
    top.clear_insts()
    place(layout, top, layout.cell("sense_amp"), 0, 0)
    place(layout, top, copy, 10, 0)
    only(check(kit, write(layout, tmp_path), 2), "found 1 sense_amp, expected 2")


# strips of amplifiers

def strip(kit, tmp_path, missing=None):
    """Amplifier cells sense_amp_slot0 to 2 side by side, 10 um apart; missing leaves one ring out."""
    layout = new_layout()
    top = layout.create_cell("sense_strip")
    for slot in range(3):
        cell = amplifier(layout, kit, name=f"sense_amp_slot{slot}", with_ring=slot != missing)
        place(layout, top, cell, 10 * slot, 0)
    return write(layout, tmp_path)


def test_strip_of_amplifiers_is_counted(kit, tmp_path, capsys):
    path = strip(kit, tmp_path)
    assert check(kit, path, 3) == []
    assert main(["--kit", kit.name, "--gds", str(path), "--amplifiers", "3"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "sense_amp_slot0 at (0, 0): closed guard ring", "sense_amp_slot1 at (10, 0): closed guard ring",
        "sense_amp_slot2 at (20, 0): closed guard ring", "structure: 3 sense_amp, each in a closed guard ring"]


def test_strip_with_one_ring_missing_fails(kit, tmp_path):
    assert check(kit, strip(kit, tmp_path, missing=1), 3) == ["sense_amp_slot1 at (10, 0): no closed guard ring"]


@pytest.mark.parametrize("count", [2, 4])
def test_strip_with_a_wrong_count_fails(kit, tmp_path, count):
    only(check(kit, strip(kit, tmp_path), count), f"found 3 sense_amp, expected {count}")


def test_amplifier_and_strip_cells_count_together(kit, tmp_path):
    layout = new_layout()
    top = layout.create_cell("column")
    place(layout, top, amplifier(layout, kit), 0, 0)
    place(layout, top, amplifier(layout, kit, name="sense_amp_slot7"), 10, 0)
    path = write(layout, tmp_path)
    assert check(kit, path, 2) == []
    only(check(kit, path, 1), "found 2 sense_amp, expected 1")


@pytest.mark.parametrize("name", ["sense_amp", "sense_amp_slot0", "sense_amp_slot13"])
def test_amplifier_names(name):
    assert is_amplifier(name)


@pytest.mark.parametrize("name", ["sense_amp_slot", "sense_amp_slot01", "sense_amp_slotA", "sense_amp_slot1_ring",
                                  "sense_amp_core", "sense_amp_ring", "sense_amp$1", "my_sense_amp", ""])
def test_other_names_are_no_amplifiers(name):
    assert not is_amplifier(name)


# inputs

def test_missing_file_fails(kit, tmp_path):
    only(check(kit, tmp_path / "absent.gds", 1), "no such file")


def test_garbled_file_fails(kit, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    only(check(kit, path, 1), "klayout cannot read it")


def test_cut_short_file_fails(kit, tmp_path):
    whole = single(kit, tmp_path).read_bytes()
    path = tmp_path / "short.gds"
    path.write_bytes(whole[: len(whole) // 2])
    only(check(kit, path, 1), "klayout cannot read it")


def test_file_without_cells_fails(kit, tmp_path):
    only(check(kit, write(new_layout(), tmp_path), 1), "no top cell")


def test_unknown_kit_fails(tmp_path, capsys):
    path = single(kits.load("sky130"), tmp_path)
    with pytest.raises(kits.KitError):
        check("nokit", path, 1)
    assert main(["--kit", "nokit", "--gds", str(path), "--amplifiers", "1"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# command line

def test_exit_codes(kit, tmp_path, capsys):
    good = single(kit, tmp_path)
    assert main(["--kit", kit.name, "--gds", str(good), "--amplifiers", "1"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "structure: 1 sense_amp, each in a closed guard ring"

    assert main(["--kit", kit.name, "--gds", str(good), "--amplifiers", "2"]) == 1
    assert "found 1 sense_amp, expected 2" in capsys.readouterr().err

    open_ring = tmp_path / "open" / "amp.gds"
    open_ring.parent.mkdir()
    layout = new_layout()
    amplifier(layout, kit, gap=True)
    layout.write(str(open_ring))
    assert main(["--kit", kit.name, "--gds", str(open_ring), "--amplifiers", "1"]) == 1
    captured = capsys.readouterr()
    assert "no closed guard ring" in captured.err
    assert "each in a closed guard ring" not in captured.out

    assert main(["--kit", kit.name, "--gds", str(tmp_path / "absent.gds"), "--amplifiers", "1"]) == 1
    assert main(["--kit", kit.name, "--gds", str(good), "--amplifiers", "0"]) == 2
    with pytest.raises(SystemExit) as stop:
        main(["--kit", kit.name, "--gds", str(good)])
    assert stop.value.code == 2
