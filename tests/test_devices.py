import pytest

from motif_ram import kits
from motif_ram.cells import sense_amp
from motif_ram.devices import Gate, Terminal, draw_column, draw_row, mirrored, overhang, row_length, \
    terminal_lengths
from motif_ram.draw import Drawing
from motif_ram.kits import KitError


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def kit(request):
    return kits.load(request.param)


def gate(width: float, net: str = "G") -> Gate:
    return Gate(net, 0.15, width)


# terminal lengths
def test_end_terminals_hold_a_contact_and_the_extension(kit):
    rule = kit.rule
    lengths = terminal_lengths(kit, [Terminal("S"), gate(1.0), Terminal("D")])
    end = max(rule("contact_size") + rule("contact_to_gate") + rule("diffusion_contact_enclosure_end"),
              rule("source_drain_extension"))
    assert lengths == [pytest.approx(end, abs=kit.grid)] * 2


def test_a_step_in_width_keeps_the_extension_and_the_end_cap_clear(kit):
    rule = kit.rule
    items = [Terminal("S"), gate(1.0), Terminal("M"), gate(0.6), Terminal("D")]
    level = [Terminal("S"), gate(1.0), Terminal("M"), gate(1.0), Terminal("D")]
    stepped, even = terminal_lengths(kit, items)[1], terminal_lengths(kit, level)[1]
    assert stepped >= rule("source_drain_extension") + rule("poly_to_diffusion") - 1e-9
    assert stepped >= even


def test_a_shared_terminal_without_contact_keeps_the_poly_spacing(kit):
    lengths = terminal_lengths(kit, [Terminal("S"), gate(1.0), Terminal(None), gate(1.0), Terminal("D")])
    assert lengths[1] == pytest.approx(kit.rule("poly_space"), abs=kit.grid)


def test_extra_length_is_added(kit):
    plain = terminal_lengths(kit, [Terminal("S"), gate(1.0), Terminal("M"), gate(1.0), Terminal("D")])[1]
    longer = terminal_lengths(kit, [Terminal("S"), gate(1.0), Terminal("M", 0.1), gate(1.0), Terminal("D")])[1]
    assert longer == pytest.approx(plain + 0.1, abs=kit.grid)


def test_an_end_without_contact_is_refused(kit):
    with pytest.raises(KitError, match="end terminals"):
        terminal_lengths(kit, [Terminal(None), gate(1.0), Terminal("D")])


# rows
def test_mirrored_row_swaps_the_nets_of_its_right_half():
    half = [Terminal("VSS"), Gate("RIGHT", 0.4, 1.0), Terminal("LEFT"), Gate("DIN_B", 0.15, 1.0)]
    row = mirrored(half, Terminal("TAIL"))
    assert [item.net for item in row] == ["VSS", "RIGHT", "LEFT", "DIN_B", "TAIL", "DIN", "RIGHT", "LEFT", "VSS"]


def test_row_places_its_gates_and_contacts_in_order(kit):
    d = Drawing(kit, "row")
    items = [Terminal("S"), gate(1.0, "A"), Terminal("M"), gate(0.6, "B"), Terminal("D")]
    row = draw_row(d, items, 0.0, 0.0)
    assert row.diffusion.x1 == pytest.approx(row_length(kit, items))
    (_, a), (_, b) = row.gates
    assert a.x1 < b.x0 and (a.height, b.height) == (pytest.approx(1.0), pytest.approx(0.6))
    xs = [x for _, x, _ in row.terminals]
    assert xs == sorted(xs) and set(row.pads) == {0, 1, 2}


def test_row_aligned_at_the_top_steps_its_lower_edge(kit):
    d = Drawing(kit, "row")
    row = draw_row(d, [Terminal("S"), gate(1.0), Terminal("M"), gate(0.6), Terminal("D")], 0.0, 0.0, align="top")
    (_, a), (_, b) = row.gates
    assert a.y1 == b.y1 == pytest.approx(0.0) and a.y0 < b.y0


def test_upright_device_keeps_one_width(kit):
    d = Drawing(kit, "column")
    with pytest.raises(KitError, match="one width"):
        draw_column(d, [Terminal("S"), gate(1.0), Terminal("M"), gate(0.6), Terminal("D")], 0.0, 0.0)


# pads
def test_pads_reach_further_beyond_a_narrow_diffusion(kit):
    wide = max(value for key, value in kit.sense_amp.items() if key.endswith("_width"))
    assert overhang(kit, 0.15) >= overhang(kit, wide) >= 0.0
    assert overhang(kit) == overhang(kit, min(value for key, value in kit.sense_amp.items()
                                              if key.endswith("_width")))


# strip tracks
def test_track_pieces_cover_the_width_and_step_only_over_the_moves():
    pieces = sense_amp.track_pieces([(2.0, 3.0, 0.01), (5.0, 6.0, -0.01)], 10.0)
    assert pieces == [(0.0, 2.0, 0.0), (2.0, 3.0, 0.01), (3.0, 5.0, 0.0), (5.0, 6.0, -0.01), (6.0, 10.0, 0.0)]


def test_track_pieces_clip_moves_at_the_edges():
    pieces = sense_amp.track_pieces([(-0.3, 0.5, 0.01), (9.5, 10.4, -0.01)], 10.0)
    assert pieces == [(0.0, 0.5, 0.01), (0.5, 9.5, 0.0), (9.5, 10.0, -0.01)]


def test_tracks_that_do_not_fit_are_refused(kit):
    crowded = kits.Kit(**{**kit.__dict__, "sense_amp": {**kit.sense_amp, "slots": 1},
                          "rules": {**kit.rules, f"{kit.horizontal_metal}_space": 1.0}})
    with pytest.raises(KitError, match="do not fit"):
        sense_amp.track_lines(crowded)
