"""Cell generators, one per file."""

from functools import partial

from . import guard_ring, latch_pair, sense_amp, sense_strip, storage_cell, storage_tile, transfer_pair

# layout of each cell, by name
CELLS = {storage_cell.NAME: storage_cell.draw, guard_ring.NAME: guard_ring.draw,
         latch_pair.NAME: latch_pair.draw, transfer_pair.NAME: transfer_pair.draw,
         sense_amp.NAME: sense_amp.draw}
CELLS |= {name: partial(storage_tile.draw, name=name) for name in storage_tile.TILINGS}
CELLS |= {name: partial(sense_strip.draw, name=name) for name in sense_strip.NAMES}

# cells whose SPICE schematic is written from the same data as their layout
NETLISTS = {name: partial(storage_tile.netlist, name=name) for name in storage_tile.TILINGS}
NETLISTS |= {name: partial(sense_strip.netlist, name=name) for name in sense_strip.NAMES}
