"""Cell generators, one per file."""

from functools import partial

from . import storage_cell, storage_tile

# layout of each cell, by name
CELLS = {storage_cell.NAME: storage_cell.draw}
CELLS |= {name: partial(storage_tile.draw, name=name) for name in storage_tile.TILINGS}

# cells whose SPICE schematic is written from the same data as their layout
NETLISTS = {name: partial(storage_tile.netlist, name=name) for name in storage_tile.TILINGS}
