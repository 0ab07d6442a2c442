"""ngspice set-up of a kit: model libraries and the init file."""

from __future__ import annotations

from pathlib import Path

from .kits import Kit, KitError, pdk_path


def library_lines(kit: Kit, process: str) -> list[str]:
    """The .lib lines of every model file of the kit at one process corner."""
    sections = kit.simulation["sections"]
    if process not in sections:
        raise KitError(f"kit {kit.name}: no model section for process '{process}'")
    return [f".lib $PDK_ROOT/{kit.pdk}/{library} {sections[process]}" for library in kit.simulation["libraries"]]


def write_spiceinit(kit: Kit, folder: Path) -> Path:
    """Copy the kit's ngspice init beside the decks, with one thread per run."""
    source = pdk_path(kit) / kit.simulation["spiceinit"]
    text = source.read_text().replace("$PDK/", kit.pdk + "/")
    path = Path(folder) / ".spiceinit"
    path.write_text(text + "\nset num_threads=1\n")
    return path
