"""Mirrored pair of one-transistor cells sharing one bitline contact."""

from __future__ import annotations

from ..draw import Drawing, Rect, centered, contact, cut_enclosure_below, local_pad, pin, poly_contact, \
    snap_up, substrate_tap, via_stack
from ..kits import Kit, KitError

NAME = "storage_cell"
PORTS = ("BL", "WL0", "WL1", "PLATE", "VSS")
EPSILON = 1e-6


def geometry(kit: Kit) -> dict:
    """Coordinates of the pair in um, with x = 0 on the bitline contact."""
    rule, cell, grid = kit.rule, kit.storage_cell, kit.grid
    width = cell["pass_width"]
    if cell["capacitor_width"] != width:
        raise KitError(f"kit {kit.name}: storage_cell draws pass and capacitor on one diffusion strip, "
                       "so their widths must be equal")
    pass_length, capacitor_length = cell["pass_length"], cell["capacitor_length"]
    size = rule("contact_size")
    endcap = rule("poly_endcap")

    # vertical: diffusion strip, then the row of poly contacts
    y_diffusion = endcap
    y_center = y_diffusion + width / 2
    if (width - size) / 2 < rule("tap_contact_enclosure_end") - EPSILON:
        raise KitError(f"kit {kit.name}: storage_cell width {width} leaves no room for the tap contact")
    _, via_half = cut_enclosure_below(kit, vertical_end=False)
    bitline_pad_top = y_center + max(size / 2 + rule("local_contact_enclosure"), via_half,
                                     rule("local_width") / 2)
    contact_bottom = max(y_diffusion + width + rule("poly_contact_to_diffusion"),
                         y_diffusion + width + rule("poly_to_diffusion") + rule("poly_contact_enclosure_end"),
                         bitline_pad_top + rule("local_space") + rule("local_contact_enclosure_end"))
    contact_bottom = snap_up(contact_bottom, grid)
    contact_top = contact_bottom + size
    marker = rule("poly_cut_enclosure") if kit.wiring["poly_contact_marker"] else 0.0
    top = contact_top + max(rule("poly_contact_enclosure_end"), rule("local_contact_enclosure_end"),
                            rule("poly_contact_to_diffusion") - y_diffusion, marker)
    top = snap_up(top, grid)

    # horizontal: bitline contact, word-line gate, storage node, plate
    pad_overhang = max(0.0, (size + 2 * rule("poly_contact_enclosure") - pass_length) / 2)
    half_bitline = max(rule("contact_to_gate") + size / 2,
                       rule("diffusion_contact_enclosure") + size / 2,
                       rule("poly_space") / 2 + pad_overhang,
                       rule("local_space") / 2 + size / 2 + rule("local_contact_enclosure") - pass_length / 2)
    half_bitline = snap_up(half_bitline, grid)
    storage_length = snap_up(max(rule("source_drain_extension"), rule("poly_space") + pad_overhang), grid)
    plate_start = half_bitline + pass_length + storage_length
    diffusion_end = plate_start + capacitor_length
    plate_end = diffusion_end + endcap
    n_implant = rule("implant_enclosure") if kit.wiring["n_device_implant"] else 0.0
    right = diffusion_end + max(endcap, n_implant)

    # substrate tap beyond the left plate
    tap_length = snap_up(max(size + 2 * rule("diffusion_contact_enclosure"),
                             rule("diffusion_min_area") / width, rule("diffusion_width")), grid)
    tap_right = -(diffusion_end + rule("tap_to_diffusion"))
    tap_left = tap_right - tap_length
    implant = rule("implant_enclosure")
    implant_right = tap_right + implant
    if implant_right > -(diffusion_end + rule("p_implant_to_gate")) + EPSILON:
        raise KitError(f"kit {kit.name}: tap_to_diffusion leaves the tap implant too close to the plate gate")
    # the pair tiles by translation, so the next pair's plate lies just beyond the left edge
    reach = right - diffusion_end
    left = tap_left - max(rule("tap_to_diffusion") - reach, rule("p_implant_to_gate") + implant - reach, implant)

    return {
        "width": width, "y_diffusion": y_diffusion, "y_center": y_center,
        "contact_y": (contact_bottom + contact_top) / 2, "top": top,
        "half_bitline": half_bitline, "pass_length": pass_length, "plate_start": plate_start,
        "diffusion_end": diffusion_end, "plate_end": plate_end, "left": left, "right": right,
        "tap": Rect(tap_left, y_diffusion, tap_right, y_diffusion + width),
        "implant_right": implant_right,
    }


def draw(kit: Kit) -> Drawing:
    g = geometry(kit)
    d = Drawing(kit, NAME)
    rule = kit.rule
    y0, y1 = g["y_diffusion"], g["y_diffusion"] + g["width"]
    yc, yp, top = g["y_center"], g["contact_y"], g["top"]

    # diffusion strip and its implant
    d.rect("diffusion", Rect(-g["diffusion_end"], y0, g["diffusion_end"], y1))
    implant = rule("implant_enclosure")
    if kit.wiring["n_device_implant"]:
        d.rect(kit.wiring["n_device_implant"],
               Rect(-g["diffusion_end"] - implant, 0.0, g["diffusion_end"] + implant, top))

    # word-line gates and plates, mirrored about the bitline contact
    ports = {}
    for side, word_line in ((-1, "WL0"), (1, "WL1")):
        x_gate = side * (g["half_bitline"] + g["pass_length"] / 2)
        # gate and plate lines run the full height so that stacked pairs join them
        d.rect("poly", centered(x_gate, top / 2, g["pass_length"], top))
        _, wl_pad = poly_contact(d, x_gate, yp, grow=side)
        ports[word_line] = wl_pad

        plate_x0, plate_x1 = sorted((side * g["plate_start"], side * g["plate_end"]))
        d.rect("poly", Rect(plate_x0, 0.0, plate_x1, top))
        _, plate_pad = poly_contact(d, (plate_x0 + plate_x1) / 2, yp)
        ports.setdefault("PLATE", []).append(plate_pad)

    # one poly-contact marker over the whole row, to avoid narrow gaps between markers
    marker = kit.wiring["poly_contact_marker"]
    if marker:
        enclosure = rule("poly_cut_enclosure")
        half = rule("contact_size") / 2
        x_contact = (g["plate_start"] + g["plate_end"]) / 2
        d.rect(marker, Rect(-x_contact - half - enclosure, yp - half - enclosure,
                            x_contact + half + enclosure, yp + half + enclosure))

    # shared bitline contact up to the bitline metal
    bitline_cut = contact(d, 0.0, yc)
    local_pad(d, bitline_cut, vertical_end=False)
    bitline_pad = via_stack(d, 0.0, yc, vertical_end=False)
    metal = kit.wiring["bitline_metal"]
    bitline = d.rect(metal, Rect(g["left"], bitline_pad.y0, g["right"], bitline_pad.y1))

    # substrate tap on VSS, its implant over the full cell height
    tap = g["tap"]
    tap_pad = substrate_tap(d, tap, Rect(tap.x0 - implant, 0.0, g["implant_right"], top))

    # ports
    local = kit.wiring["local_metal"]
    pin(d, metal, "BL", Rect(-bitline_pad.width / 2, bitline.y0, bitline_pad.width / 2, bitline.y1))
    pin(d, local, "WL0", ports["WL0"])
    pin(d, local, "WL1", ports["WL1"])
    for plate_pad in ports["PLATE"]:
        pin(d, local, "PLATE", plate_pad)
    pin(d, local, "VSS", tap_pad)

    # storage nodes, labelled for probes but not ports
    x_storage = g["half_bitline"] + g["pass_length"] + (g["plate_start"] - g["half_bitline"] - g["pass_length"]) / 2
    d.label("diffusion_label", "SN0", -x_storage, yc)
    d.label("diffusion_label", "SN1", x_storage, yc)

    d.boundary(Rect(g["left"], 0.0, g["right"], top))
    return d


def pitch_area_um2(kit: Kit) -> float:
    """Area of the pair at its array pitch."""
    g = geometry(kit)
    return (g["right"] - g["left"]) * g["top"]
