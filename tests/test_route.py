import klayout.db as db
import pytest

from motif_ram import kits
from motif_ram.draw import DBU, Drawing
from motif_ram.route import Block, Channel, Feed, Metrics, Row, local_to_vertical, tap, transistor, \
    vertical_to_horizontal


@pytest.fixture(params=["sky130", "sg13g2"])
def kit(request):
    return kits.load(request.param)


def channel(*pins, order=None) -> Channel:
    result = Channel("test", order=order)
    for net, x, from_below in pins:
        result.add(net, x, from_below)
    return result


def region(drawing, role) -> db.Region:
    index = drawing.layout.find_layer(*drawing.kit.layer(role))
    if index is None:
        return db.Region()
    return db.Region(drawing.cell.begin_shapes_rec(index)).merged()


def spot(x: float, y: float) -> db.Region:
    """A box of one database unit either side of (x, y)."""
    cx, cy = round(x / DBU), round(y / DBU)
    return db.Region(db.Box(cx - 1, cy - 1, cx + 1, cy + 1))


def covers(shapes: db.Region, x: float, y: float) -> bool:
    return (spot(x, y) - shapes).is_empty()


# channel assignment

@pytest.mark.parametrize("lower, upper", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("lower_listed_first", [True, False])
def test_close_stubs_from_both_sides_put_the_lower_net_below(kit, lower, upper, lower_listed_first):
    m = Metrics(kit)
    # the stub from below sits to the right, where the left-edge rule alone would put it on top
    pins = [(lower, m.vertical_pitch - kit.grid, True), (upper, 0.0, False)]
    c = channel(*(pins if lower_listed_first else pins[::-1]))
    c.assign(m)
    assert c.tracks == {lower: 0, upper: 1}


@pytest.mark.parametrize("lower, upper", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("lower_listed_first", [True, False])
def test_stubs_one_pitch_apart_give_no_constraint(kit, lower, upper, lower_listed_first):
    m = Metrics(kit)
    pins = [(lower, m.vertical_pitch, True), (upper, 0.0, False)]
    c = channel(*(pins if lower_listed_first else pins[::-1]))
    c.assign(m)
    # left-edge order, the leftmost span first
    assert c.tracks == {upper: 0, lower: 1}


def test_vertical_constraints_in_a_cycle_are_refused(kit):
    m = Metrics(kit)
    near = m.vertical_pitch - kit.grid
    c = channel(("a", 0.0, True), ("b", near, False), ("b", 10.0, True), ("a", 10.0 + near, False))
    with pytest.raises(kits.KitError, match="cycle"):
        c.assign(m)


@pytest.mark.parametrize("from_below", [True, False])
def test_close_stubs_of_two_nets_from_one_side_are_refused(kit, from_below):
    m = Metrics(kit)
    c = channel(("a", 0.0, from_below), ("b", m.vertical_pitch - kit.grid, from_below))
    with pytest.raises(kits.KitError, match="closer than the vertical pitch"):
        c.assign(m)
    c = channel(("a", 0.0, from_below), ("b", m.vertical_pitch, from_below))
    c.assign(m)
    assert set(c.tracks) == {"a", "b"}


@pytest.mark.parametrize("short, count", [(0, 1), (1, 2)])
@pytest.mark.parametrize("left_listed_first", [True, False])
def test_nets_apart_by_the_gap_share_a_track(kit, short, count, left_listed_first):
    m = Metrics(kit)
    rule, metal, cut = kit.rule, kit.horizontal_metal, kit.wiring["route_stack"][0][0]
    # drawn tracks run past their spans by the via pad's end enclosure
    gap = rule(f"{metal}_space") + rule(f"{cut}_size") + 2 * rule(f"{cut}_enclosure_above_end")
    start, end = channel(("a", 0.0, True)).span("a", m)
    x = end + gap - start - short * kit.grid
    pins = [("a", 0.0, True), ("b", x, True)]
    c = channel(*(pins if left_listed_first else pins[::-1]))
    c.assign(m)
    assert c.count == count
    assert c.tracks["a"] == 0 and c.tracks["b"] == count - 1
    # drawn, the tracks keep their spacing
    c.size(m)
    d = Drawing(kit, "channel")
    c.draw(d, m, {pin: -1.0 for pin in c.pins})
    tracks = region(d, metal)
    assert tracks.count() == 2
    assert tracks.space_check(round(rule(f"{metal}_space") / DBU)).is_empty()


def test_fixed_order_is_kept(kit):
    m = Metrics(kit)
    c = channel(("a", 0.0, True), ("b", 5.0, True), order=["b", "a"])
    c.assign(m)
    assert c.tracks == {"b": 0, "a": 1} and c.count == 2


def test_fixed_order_that_omits_a_net_is_refused(kit):
    c = channel(("a", 0.0, True), ("b", 5.0, True), order=["a"])
    with pytest.raises(kits.KitError, match="does not list"):
        c.assign(Metrics(kit))


def test_fixed_order_against_a_vertical_constraint_is_refused(kit):
    m = Metrics(kit)
    c = channel(("a", m.vertical_pitch - kit.grid, True), ("b", 0.0, False), order=["b", "a"])
    with pytest.raises(kits.KitError, match="puts a above b"):
        c.assign(m)


# track length

def test_one_pin_track_is_grown_to_the_minimum_area(kit):
    m = Metrics(kit)
    rule, metal, cut = kit.rule, kit.horizontal_metal, kit.wiring["route_stack"][0][0]
    end_pad = rule(f"{cut}_size") / 2 + rule(f"{cut}_enclosure_above_end")
    width, least = rule(f"{metal}_width"), rule(f"{metal}_min_area")
    x0, x1 = channel(("a", 0.0, True)).span("a", m)
    length = x1 - x0 + 2 * end_pad
    assert length * width >= least - 1e-9
    # each end grows by whole grid steps, so one step less at each end falls short
    assert (length - 2 * kit.grid) * width < least
    assert x0 == pytest.approx(-x1)


def test_long_track_is_not_grown(kit):
    assert channel(("a", 0.0, True), ("a", 5.0, False)).span("a", Metrics(kit)) == (0.0, 5.0)


# pitches

def test_pitches_keep_the_pads_apart(kit):
    m = Metrics(kit)
    rule, vertical, horizontal = kit.rule, kit.vertical_metal, kit.horizontal_metal
    local_cut, route_cut = kit.wiring["up_stack"][0][0], kit.wiring["route_stack"][0][0]
    # pads on the vertical metal, across and along it
    across = max(rule(f"{vertical}_width"), rule(f"{local_cut}_size") + 2 * rule(f"{local_cut}_enclosure_above"),
                 rule(f"{route_cut}_size") + 2 * rule(f"{route_cut}_enclosure_below"))
    along = max(rule(f"{local_cut}_size") + 2 * rule(f"{local_cut}_enclosure_above_end"),
                rule(f"{route_cut}_size") + 2 * rule(f"{route_cut}_enclosure_below_end"))
    track = max(rule(f"{horizontal}_width"), rule(f"{route_cut}_size") + 2 * rule(f"{route_cut}_enclosure_above"))
    assert m.vertical_pitch - across >= rule(f"{vertical}_space") - 1e-9
    assert m.horizontal_pitch - along >= rule(f"{vertical}_space") - 1e-9
    assert m.horizontal_pitch - track >= rule(f"{horizontal}_space") - 1e-9
    for pitch in (m.vertical_pitch, m.horizontal_pitch):
        assert pitch / kit.grid == pytest.approx(round(pitch / kit.grid))


@pytest.mark.parametrize("step", ["vertical", "horizontal"])
def test_drawn_pads_one_pitch_apart_keep_their_spacing(kit, step):
    m = Metrics(kit)
    d = Drawing(kit, "pads")
    dx, dy = (m.vertical_pitch, 0.0) if step == "vertical" else (0.0, m.horizontal_pitch)
    for x, y in ((0.0, 0.0), (dx, dy)):
        local_to_vertical(d, x, y)
        vertical_to_horizontal(d, x, y)
    # side by side only the vertical metal must keep apart; tracks on the horizontal metal
    # at one y belong to one net
    metals = [kit.vertical_metal] + ([kit.horizontal_metal] if step == "horizontal" else [])
    for metal in metals:
        shapes = region(d, metal)
        assert shapes.count() == 2, metal
        assert shapes.space_check(round(kit.rule(f"{metal}_space") / DBU)).is_empty(), metal


# parts

DEVICES = {
    "one_finger": (["S", "D"], ["G"], 3),
    "stack": (["S", None, "D"], ["A", "B"], 4),
    "four_fingers": (["S", "D", "S", "D", "S"], ["G"] * 4, 9),
}


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("name", sorted(DEVICES))
def test_transistor_pins(kit, name, polarity):
    terminals, gates, count = DEVICES[name]
    m = Metrics(kit)
    part = transistor(kit, name, 1.0, kit.rule("poly_width"), terminals, gates, polarity)
    assert len(part.pins) == count
    assert {p.net for p in part.pins} == {net for net in terminals + gates if net is not None}
    stubs = region(part.drawing, kit.vertical_metal)
    for pin in part.pins:
        # source and drain stubs down, gate stubs up
        assert pin.down == (pin.net in terminals), pin
        assert pin.y == pytest.approx(part.frame.y0 if pin.down else part.frame.y1), pin
        assert part.frame.x0 < pin.x < part.frame.x1, pin
        assert covers(stubs, pin.x, pin.y + (DBU if pin.down else -DBU)), pin
    for down in (True, False):
        xs = sorted(p.x for p in part.pins if p.down == down)
        assert all(b - a >= m.vertical_pitch - 1e-9 for a, b in zip(xs, xs[1:])), xs


def test_transistor_with_an_open_outer_terminal_is_refused(kit):
    with pytest.raises(kits.KitError, match="outer terminals"):
        transistor(kit, "open", 1.0, kit.rule("poly_width"), [None, "S", "D"], ["A", "B"])
    with pytest.raises(kits.KitError, match="outer terminals"):
        transistor(kit, "open", 1.0, kit.rule("poly_width"), ["S", "D", None], ["A", "B"])


def test_transistor_below_the_diffusion_width_is_refused(kit):
    with pytest.raises(kits.KitError, match="below the rules"):
        transistor(kit, "narrow", kit.rule("diffusion_width") - kit.grid, kit.rule("poly_width"), ["S", "D"], ["G"])
    transistor(kit, "narrowest", kit.rule("diffusion_width"), kit.rule("poly_width"), ["S", "D"], ["G"])


@pytest.mark.parametrize("terminals, gates", [(["S", "D"], ["A", "B"]), (["S", "D", "S"], ["G"]), (["S"], [])])
def test_transistor_with_gates_that_do_not_fit_is_refused(kit, terminals, gates):
    with pytest.raises(kits.KitError, match="gates need"):
        transistor(kit, "misfit", 1.0, kit.rule("poly_width"), terminals, gates)


def test_tap_has_a_stub_at_each_end(kit):
    part = tap(kit, "tap", 1.0)
    assert sorted((p.net, p.down) for p in part.pins) == [("VSS", False), ("VSS", True)]
    stubs = region(part.drawing, kit.vertical_metal)
    for pin in part.pins:
        assert pin.y == pytest.approx(part.frame.y0 if pin.down else part.frame.y1), pin
        assert covers(stubs, pin.x, pin.y + (DBU if pin.down else -DBU)), pin


# blocks

def test_block_lands_every_pin_on_its_track(kit):
    length = kit.rule("poly_width")
    first = transistor(kit, "first", 0.6, length, ["IN", "MID"], ["CLK"])
    second = transistor(kit, "second", 0.6, length, ["MID", "VSS"], ["CLK"])
    block = Block(kit, [Row([first, Feed("CLK"), second])])
    top = block.plan()
    d = Drawing(kit, "block")
    block.draw(d)
    assert top > 0
    m = block.metrics
    vertical, horizontal = region(d, kit.vertical_metal), region(d, kit.horizontal_metal)
    cuts = region(d, m.route_cut)
    nets = [{net for net, _, _ in c.pins} for c in block.channels]
    assert nets == [{"IN", "MID", "VSS", "CLK"}, {"CLK"}]
    for c in block.channels:
        assert set(c.tracks) == {net for net, _, _ in c.pins}
        for net, x, _ in c.pins:
            y = c.track_y(net)
            assert c.y0 < y < c.y0 + c.height, (c.name, net)
            assert covers(vertical, x, y) and covers(horizontal, x, y), (c.name, net, x)
            # the via of the pin, or of a neighbour of its net that it shares
            near = db.Region(db.Box(round((x - m.vertical_pitch) / DBU), round(y / DBU) - 1,
                                    round((x + m.vertical_pitch) / DBU), round(y / DBU) + 1))
            assert not (near & cuts).is_empty(), (c.name, net, x)


def test_cycle_is_broken_by_a_dogleg(kit):
    m = Metrics(kit)
    near = m.vertical_pitch / 2
    # A must pass under B at the left and over it at the right, which one track cannot do
    c = channel(("A", 0.0, True), ("A", 10.0, False), ("A", 20.0, False),
                ("B", near, False), ("B", 20.0 + near, True))
    c.assign(m)
    segments = sorted(name for name in c.tracks if c.net_of(name) == "A")
    assert len(segments) == 2
    first, second = segments
    assert c.tracks[first] < c.tracks["B"] < c.tracks[second]
    assert c.track_of("A") == first


@pytest.mark.parametrize("critical, expected", [(frozenset({"C"}), 1), (frozenset(), 0)])
def test_critical_net_takes_the_track_nearest_its_stubs(kit, critical, expected):
    m = Metrics(kit)
    c = Channel("test", critical=critical)
    for net, x in (("X", 0.0), ("X", 10.0), ("Y", 0.0 + m.vertical_pitch), ("Y", 10.0 + m.vertical_pitch)):
        c.add(net, x, True)
    # C, from above only, fits beside X on the lowest track, but its stubs are shorter at the top
    c.add("C", 20.0, False)
    c.add("C", 25.0, False)
    c.assign(m)
    assert c.count == 2
    assert c.tracks["C"] == expected


def test_critical_net_with_stubs_from_both_sides_stays(kit):
    m = Metrics(kit)
    c = Channel("test", critical=frozenset({"C"}))
    for net, x in (("X", 0.0), ("X", 10.0), ("Y", 0.0 + m.vertical_pitch), ("Y", 10.0 + m.vertical_pitch)):
        c.add(net, x, True)
    c.add("C", 20.0, False)
    c.add("C", 25.0, True)
    c.assign(m)
    assert c.tracks["C"] == 0
