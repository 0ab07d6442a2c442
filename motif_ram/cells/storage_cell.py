"""Mirrored pair of one-transistor cells sharing one bitline contact."""

from __future__ import annotations

from ..draw import Drawing, Rect, centered, contact, cut_enclosure_below, local_pad, pin, poly_contact, \
    snap_up, substrate_tap, via_stack
from ..kits import Kit, KitError

NAME = "storage_cell"
PORTS = ("BL", "WL0", "WL1", "PLATE", "VSS")
STORAGE_NODES = ("SN0", "SN1")
EPSILON = 1e-6


def geometry(kit: Kit) -> dict:
    """Coordinates of the pair in um, with x = 0 on the bitline contact and y = 0 on the lower edge.

    The pair abuts itself by translation and mirrored in x or in y. At each edge a shape
    either runs onto the edge, where it merges with its neighbour's copy, or keeps half its
    own spacing rule from it."""
    rule, cell, grid = kit.rule, kit.storage_cell, kit.grid
    width = cell["pass_width"]
    if cell["capacitor_width"] != width:
        raise KitError(f"kit {kit.name}: storage_cell draws pass and capacitor on one diffusion strip, "
                       "so their widths must be equal")
    pass_length, capacitor_length = cell["pass_length"], cell["capacitor_length"]
    thick = kit.thick_capacitor
    if thick and capacitor_length < rule("thick_poly_width") - EPSILON:
        raise KitError(f"kit {kit.name}: thick-oxide capacitor length {capacitor_length} is below "
                       f"thick_poly_width {rule('thick_poly_width')}")
    size = rule("contact_size")
    endcap = rule("poly_endcap")
    implant = rule("implant_enclosure")
    if (width - size) / 2 < rule("tap_contact_enclosure_end") - EPSILON:
        raise KitError(f"kit {kit.name}: storage_cell width {width} leaves no room for the tap contact")

    # vertical: diffusion strip, kept off the lower edge for a pair mirrored below
    y_diffusion = max(endcap, rule("diffusion_space") / 2)
    if thick:
        y_diffusion = max(y_diffusion, rule("thick_oxide_gate_enclosure"))
    y_diffusion = snap_up(y_diffusion, grid)
    y_top_diffusion = y_diffusion + width
    y_center = y_diffusion + width / 2

    # row of poly contacts above the strip
    _, via_half = cut_enclosure_below(kit, vertical_end=False)
    bitline_pad_top = y_center + max(size / 2 + rule("local_contact_enclosure"), via_half,
                                     rule("local_width") / 2)
    contact_bottom = max(y_top_diffusion + rule("poly_contact_to_diffusion"),
                         y_top_diffusion + rule("poly_to_diffusion") + rule("poly_contact_enclosure_end"),
                         bitline_pad_top + rule("local_space") + rule("local_contact_enclosure_end"))
    contact_bottom = snap_up(contact_bottom, grid)
    contact_top = contact_bottom + size

    # upper edge: contacts of a pair mirrored above keep their spacing, and the next pair's
    # strip keeps its distance from these contacts; pads and markers run onto the edge
    marker = rule("poly_cut_enclosure") if kit.wiring["poly_contact_marker"] else 0.0
    top = contact_top + max(rule("poly_contact_enclosure_end"), rule("local_contact_enclosure_end"),
                            rule("contact_space") / 2, rule("poly_contact_to_diffusion") - y_diffusion, marker)
    if thick:
        top = max(top, y_top_diffusion + rule("thick_oxide_gate_enclosure"))
    top = snap_up(top, 2 * grid)

    # horizontal: bitline contact, word-line gate, storage node, plate
    pad_overhang = max(0.0, (size + 2 * rule("poly_contact_enclosure") - pass_length) / 2)
    half_bitline = max(rule("contact_to_gate") + size / 2,
                       rule("diffusion_contact_enclosure") + size / 2,
                       rule("poly_space") / 2 + pad_overhang,
                       rule("local_space") / 2 + size / 2 + rule("local_contact_enclosure") - pass_length / 2)
    half_bitline = snap_up(half_bitline, grid)
    storage_length = max(rule("source_drain_extension"), rule("poly_space") + pad_overhang)
    if thick:
        # thin pass gate, edge of the thick-oxide marker, thick plate gate
        storage_length = max(storage_length,
                             rule("thick_oxide_to_thin_gate") + rule("thick_oxide_gate_enclosure"))
    storage_length = snap_up(storage_length, grid)
    plate_start = half_bitline + pass_length + storage_length
    diffusion_end = plate_start + capacitor_length

    # right edge beyond the plate, which runs onto it; the next pair's tap implant starts there
    p_to_gate = rule("p_implant_to_thick_gate") if thick else rule("p_implant_to_gate")
    reach = max(endcap, implant if kit.wiring["n_device_implant"] else 0.0,
                rule("diffusion_space") / 2, p_to_gate)
    if thick:
        reach = max(reach, rule("thick_oxide_diffusion_enclosure"))
    right = snap_up(diffusion_end + reach, grid)
    reach = right - diffusion_end

    # substrate tap beyond the left plate, its implant running onto the left edge
    tap_length = snap_up(max(size + 2 * rule("tap_contact_enclosure"),
                             rule("diffusion_min_area") / width, rule("diffusion_width")), grid)
    tap_right = -(diffusion_end + max(rule("tap_to_diffusion"), p_to_gate + implant))
    tap_right = -snap_up(-tap_right, grid)
    tap_left = tap_right - tap_length
    margin = max(rule("diffusion_space") / 2, rule("tap_to_diffusion") - reach, implant,
                 rule("poly_to_diffusion"))
    if thick:
        margin = max(margin, rule("thick_oxide_diffusion_enclosure"))
    left = -snap_up(-(tap_left - margin), grid)
    # an even number of grid steps across, so that a centred wire stays on grid
    left -= snap_up(right - left, 2 * grid) - (right - left)

    geometry = {
        "width": width, "y_diffusion": y_diffusion, "y_center": y_center,
        "contact_y": (contact_bottom + contact_top) / 2, "top": top,
        "half_bitline": half_bitline, "pass_length": pass_length, "plate_start": plate_start,
        "diffusion_end": diffusion_end, "left": left, "right": right,
        "tap": Rect(tap_left, y_diffusion, tap_right, y_top_diffusion),
        "implant_right": tap_right + implant,
    }
    if thick:
        inner = plate_start - rule("thick_oxide_gate_enclosure")
        if 2 * inner < rule("thick_oxide_space") - EPSILON:
            raise KitError(f"kit {kit.name}: the thick-oxide markers of the two plates come closer "
                           f"than thick_oxide_space")
        geometry["thick_oxide"] = (Rect(left, 0.0, -inner, top), Rect(inner, 0.0, right, top))
    return geometry


def draw(kit: Kit) -> Drawing:
    g = geometry(kit)
    d = Drawing(kit, NAME)
    rule = kit.rule
    y0, y1 = g["y_diffusion"], g["y_diffusion"] + g["width"]
    yc, yp, top = g["y_center"], g["contact_y"], g["top"]
    left, right = g["left"], g["right"]

    # diffusion strip and its implant
    d.rect("diffusion", Rect(-g["diffusion_end"], y0, g["diffusion_end"], y1))
    implant = rule("implant_enclosure")
    if kit.wiring["n_device_implant"]:
        d.rect(kit.wiring["n_device_implant"], Rect(-g["diffusion_end"] - implant, 0.0, right, top))
    for region in g.get("thick_oxide", ()):
        d.rect("thick_oxide", region)

    # word-line gates and plates, mirrored about the bitline contact
    ports = {}
    for side, word_line in ((-1, "WL0"), (1, "WL1")):
        x_gate = side * (g["half_bitline"] + g["pass_length"] / 2)
        # gate and plate lines run the full height so that stacked pairs join them
        d.rect("poly", centered(x_gate, top / 2, g["pass_length"], top))
        _, poly_pad, wl_pad = poly_contact(d, x_gate, yp, grow=side)
        ports[word_line] = _to_top(d, poly_pad, wl_pad, top)

        # the right plate runs onto the right edge, where a pair mirrored in x joins it
        if side > 0:
            plate_x0, plate_x1 = g["plate_start"], right
        else:
            plate_x0, plate_x1 = -g["diffusion_end"] - rule("poly_endcap"), -g["plate_start"]
        d.rect("poly", Rect(plate_x0, 0.0, plate_x1, top))
        x_contact = side * (g["plate_start"] + kit.storage_cell["capacitor_length"] / 2)
        _, poly_pad, plate_pad = poly_contact(d, x_contact, yp)
        ports.setdefault("PLATE", []).append(_to_top(d, poly_pad, plate_pad, top))

    # one poly-contact marker over the whole row, to avoid narrow gaps between markers
    marker = kit.wiring["poly_contact_marker"]
    if marker:
        enclosure = rule("poly_cut_enclosure")
        half = rule("contact_size") / 2
        x_contact = g["plate_start"] + kit.storage_cell["capacitor_length"] / 2
        d.rect(marker, Rect(-x_contact - half - enclosure, yp - half - enclosure, x_contact + half + enclosure, top))

    # shared bitline contact up to the bitline metal
    bitline_cut = contact(d, 0.0, yc)
    local_pad(d, bitline_cut, vertical_end=False)
    bitline_pad = via_stack(d, 0.0, yc, vertical_end=False)
    metal = kit.wiring["bitline_metal"]
    bitline = d.rect(metal, Rect(left, bitline_pad.y0, right, bitline_pad.y1))

    # substrate tap on VSS, its implant over the full cell height
    tap = g["tap"]
    tap_pad = substrate_tap(d, tap, Rect(left, 0.0, g["implant_right"], top))

    # ports
    local = kit.wiring["local_metal"]
    pin(d, metal, "BL", Rect(-bitline_pad.width / 2, bitline.y0, bitline_pad.width / 2, bitline.y1))
    pin(d, local, "WL0", ports["WL0"])
    pin(d, local, "WL1", ports["WL1"])
    for plate_pad in ports["PLATE"]:
        pin(d, local, "PLATE", plate_pad)
    pin(d, local, "VSS", tap_pad)

    # storage nodes, labelled on the diffusion for probes but not ports
    for name, (x, y) in storage_node_points(kit).items():
        d.label("diffusion_label", name, x, y)

    d.boundary(Rect(left, 0.0, right, top))
    return d


def _to_top(d: Drawing, poly_pad: Rect, local: Rect, top: float) -> Rect:
    """Carry a word-line or plate contact's poly and local pads onto the upper edge, where a
    pair mirrored above merges with them; returns the local pad."""
    d.rect("poly", Rect(poly_pad.x0, poly_pad.y1, poly_pad.x1, top))
    return d.rect(d.kit.wiring["local_metal"], Rect(local.x0, local.y0, local.x1, top))


def storage_node_points(kit: Kit) -> dict[str, tuple[float, float]]:
    """Where the storage-node labels sit, on the diffusion between gate and plate."""
    g = geometry(kit)
    x = (g["half_bitline"] + g["pass_length"] + g["plate_start"]) / 2
    return {"SN0": (-x, g["y_center"]), "SN1": (x, g["y_center"])}


def pitch_area_um2(kit: Kit) -> float:
    """Area of the pair at its array pitch."""
    g = geometry(kit)
    return (g["right"] - g["left"]) * g["top"]
