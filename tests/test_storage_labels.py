import klayout.db as db

from motif_ram.cells import storage_cell


def test_extraction_names_the_storage_nodes(extracted):
    """Magic attaches each storage-node text to the diffusion between gate and plate.

    signoff renames texts to labelNx before Magic reads the flattened GDS, so we find each
    storage-node text by its place and require that name on a device terminal of Magic's
    netlist. A text that Magic leaves on a node of its own names no device."""
    kit, _, log = extracted
    folder = log / "cells" / storage_cell.NAME
    layout = db.Layout()
    layout.read(str(folder / "flat.gds"))
    texts = {}
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                texts[(point.x, point.y)] = shape.text.string
    terminals = set()
    for line in (folder / "flat.spice").read_text().splitlines():
        if line.upper().startswith("X"):
            terminals.update(line.split()[1:5])
    points = storage_cell.storage_node_points(kit)
    assert set(points) == set(storage_cell.STORAGE_NODES)
    for name, (x, y) in points.items():
        key = (round(x / layout.dbu), round(y / layout.dbu))
        assert key in texts, f"{kit.name}: no text at the place of {name}"
        assert texts[key] in terminals, f"{kit.name}: {name} names no device terminal"
