"""Cell generators, one per file."""

from . import storage_cell

CELLS = {storage_cell.NAME: storage_cell}
