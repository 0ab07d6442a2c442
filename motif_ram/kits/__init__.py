"""Kit tables and their loader."""

from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT_DIR = Path(__file__).parent

SUPPLIES = ("vdd", "vpp", "vwll")
DEVICE_ROLES = ("pass", "storage_capacitor", "core_nmos", "core_pmos", "thick_nmos", "thick_pmos")
RULES = (
    "diffusion_width", "diffusion_space", "tap_to_diffusion",
    "poly_width", "poly_space", "poly_endcap", "poly_to_diffusion", "source_drain_extension",
    "contact_size", "contact_space", "diffusion_contact_enclosure", "diffusion_contact_enclosure_end",
    "tap_contact_enclosure", "tap_contact_enclosure_end", "contact_to_gate",
    "poly_contact_enclosure", "poly_contact_enclosure_end", "poly_contact_to_diffusion", "poly_contact_to_p_diffusion", "poly_cut_enclosure",
    "implant_enclosure", "implant_width", "implant_min_area", "implant_space", "p_implant_to_gate", "diffusion_min_area",
    "nwell_enclosure", "thick_oxide_enclosure", "p_device_implant_enclosure",
    "well_tap_nwell_enclosure", "thick_nwell_enclosure", "thick_p_device_implant_enclosure",
    "thick_oxide_nwell_enclosure", "thick_poly_width",
    "local_width", "local_space", "local_contact_enclosure", "local_contact_enclosure_end", "local_min_area",
    "nwell_width", "nwell_to_n_diffusion", "nwell_to_p_tap", "p_implant_to_n_diffusion",
)
# rules that a thick-oxide storage capacitor needs besides RULES
THICK_CAPACITOR_RULES = (
    "thick_oxide_gate_enclosure", "thick_oxide_to_thin_gate", "thick_oxide_diffusion_enclosure",
    "thick_oxide_space", "p_implant_to_thick_gate",
)
LAYERS = ("diffusion", "diffusion_label", "tap", "poly", "contact", "p_implant", "nwell", "thick_oxide", "local", "local_label", "boundary")
STORAGE_CELL = ("pass_width", "pass_length", "capacitor_width", "capacitor_length")
SENSE_AMP = (
    "transfer_width", "transfer_length", "latch_width", "latch_length", "latch_pmos_width", "latch_pmos_length",
    "precharge_width", "precharge_length", "small_tail_width", "small_tail_length",
    "large_tail_width", "large_tail_length", "equalize_width", "equalize_length", "write_width", "write_length",
    "logic_nmos_width", "logic_pmos_width", "logic_length", "output_nmos_width", "output_pmos_width",
    # area of one amplifier in um2 (design note Column, section Bitline budget)
    "area_budget", "slots",
)
COLUMN = ("reference_voltage", "array_wire_capacitance", "bitline_wire_capacitance", "required_signal")
# device role that each capacitor oxide names
CAPACITOR_OXIDE = {"thin": "core_nmos", "thick": "thick_nmos"}
CUT_RULES = ("size", "space", "enclosure_below", "enclosure_below_end", "enclosure_above", "enclosure_above_end")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    pdk: str
    model_prefix: str
    grid: float
    supplies: dict
    layers: dict
    wiring: dict
    rules: dict
    devices: dict
    simulation: dict
    storage_cell: dict
    sense_amp: dict
    column: dict
    path: Path = field(compare=False)

    def layer(self, role: str) -> tuple[int, int]:
        try:
            return self.layers[role]
        except KeyError:
            raise KitError(f"kit {self.name}: no layer '{role}'") from None

    def rule(self, key: str) -> float:
        try:
            return self.rules[key]
        except KeyError:
            raise KitError(f"kit {self.name}: no rule '{key}'") from None

    def model(self, role: str) -> str:
        return self.model_prefix + self.devices[role]

    @property
    def thick_capacitor(self) -> bool:
        return self.storage_cell["capacitor_oxide"] == "thick"

    def cuts(self, route: bool = False) -> list[tuple[str, str, str]]:
        """Cuts from the local layer up to the bitline metal, as (cut, below, above), and on
        up to the horizontal routing metal with route."""
        below = self.wiring["local_metal"]
        steps = []
        for cut, above in self.wiring["up_stack"] + (self.wiring["route_stack"] if route else []):
            steps.append((cut, below, above))
            below = above
        return steps

    @property
    def vertical_metal(self) -> str:
        return self.wiring["bitline_metal"]

    @property
    def horizontal_metal(self) -> str:
        return self.wiring["route_stack"][-1][1]


def pdk_path(kit: Kit) -> Path:
    """The kit's folder under $PDK_ROOT, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds " + kit.pdk)
    path = Path(root) / kit.pdk
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} has no {kit.pdk} folder")
    return path


def known_kits() -> list[str]:
    return sorted(p.stem for p in KIT_DIR.glob("*.toml"))


def load(name: str, path: Path | None = None) -> Kit:
    """Load a kit by name, or a table at path (for tests)."""
    if path is None:
        if name not in known_kits():
            raise KitError(f"unknown kit '{name}'; known kits: {', '.join(known_kits())}")
        path = KIT_DIR / f"{name}.toml"
    try:
        table = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"kit table {path}: {error}") from None
    return _build(table, Path(path))


def _number(section: str, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"kit table: {section}.{key} is not a number: {value!r}")
    return float(value)


def _section(table: dict, section: str) -> dict:
    value = table.get(section)
    if not isinstance(value, dict):
        raise KitError(f"kit table: missing section [{section}]")
    return value


def _require(section_name: str, section: dict, keys) -> None:
    for key in keys:
        if key not in section:
            raise KitError(f"kit table: missing {section_name}.{key}")


def _build(table: dict, path: Path) -> Kit:
    for key in ("name", "signoff_kit", "pdk", "model_prefix", "grid"):
        if key not in table:
            raise KitError(f"kit table: missing {key}")
    grid = _number("", "grid", table["grid"])

    supplies = _section(table, "supplies")
    _require("supplies", supplies, SUPPLIES)
    supplies = {k: _number("supplies", k, v) for k, v in supplies.items()}

    layers = _section(table, "layers")
    _require("layers", layers, LAYERS)
    checked = {}
    for key, value in layers.items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in value)):
            raise KitError(f"kit table: layers.{key} is not [layer, datatype]: {value!r}")
        checked[key] = tuple(value)
    layers = checked

    wiring = _section(table, "wiring")
    _require("wiring", wiring, ("local_metal", "bitline_metal", "up_stack", "route_stack", "tap_layers",
                                "n_device_implant", "poly_contact_marker"))
    for key in ("up_stack", "route_stack"):
        steps = wiring[key]
        if (not isinstance(steps, list) or not steps
                or not all(isinstance(step, list) and len(step) == 2 for step in steps)):
            raise KitError(f"kit table: wiring.{key} is not a list of [cut, metal]: {steps!r}")
    stack = wiring["up_stack"] + wiring["route_stack"]
    if wiring["up_stack"][-1][1] != wiring["bitline_metal"]:
        raise KitError("kit table: wiring.up_stack does not end on the bitline metal")
    for role in [wiring["local_metal"], *(name for step in stack for name in step), *wiring["tap_layers"]]:
        if role not in layers:
            raise KitError(f"kit table: wiring names layer '{role}', which [layers] lacks")
    for role in (wiring["n_device_implant"], wiring["poly_contact_marker"]):
        if role and role not in layers:
            raise KitError(f"kit table: wiring names layer '{role}', which [layers] lacks")

    rules = _section(table, "rules")
    needed = list(RULES)
    for cut, metal in stack:
        needed += [f"{cut}_{rule}" for rule in CUT_RULES]
        needed += [f"{metal}_width", f"{metal}_space", f"{metal}_min_area"]
    _require("rules", rules, needed)
    rules = {k: _number("rules", k, v) for k, v in rules.items()}

    devices = _section(table, "devices")
    _require("devices", devices, DEVICE_ROLES)

    simulation = _section(table, "simulation")
    _require("simulation", simulation, ("spiceinit", "libraries", "sections"))
    if not isinstance(simulation["libraries"], list) or not simulation["libraries"]:
        raise KitError("kit table: simulation.libraries is not a list of model files")
    _require("simulation.sections", simulation["sections"], ("tt", "ss", "ff"))

    cell = _section(table, "storage_cell")
    _require("storage_cell", cell, STORAGE_CELL + ("storage_node", "plate", "capacitor_oxide", "plate_supply", "reason"))
    cell = {k: (_number("storage_cell", k, v) if k in STORAGE_CELL else v) for k, v in cell.items()}
    if cell["plate_supply"] not in SUPPLIES:
        raise KitError(f"kit table: storage_cell.plate_supply is not one of {', '.join(SUPPLIES)}: "
                       f"{cell['plate_supply']!r}")
    # the capacitor's device must be the table's own device of that oxide
    oxide_role = CAPACITOR_OXIDE.get(cell["capacitor_oxide"])
    if oxide_role is None:
        raise KitError(f"kit table: storage_cell.capacitor_oxide is not one of {', '.join(CAPACITOR_OXIDE)}: "
                       f"{cell['capacitor_oxide']!r}")
    if cell["capacitor_oxide"] == "thick":
        _require("rules", rules, THICK_CAPACITOR_RULES)
    if devices["storage_capacitor"] != devices[oxide_role]:
        raise KitError(f"kit table: devices.storage_capacitor is {devices['storage_capacitor']!r}, but "
                       f"storage_cell.capacitor_oxide = {cell['capacitor_oxide']!r} asks for "
                       f"devices.{oxide_role} ({devices[oxide_role]!r})")

    sense_amp = _numbers(table, "sense_amp", SENSE_AMP)
    column = _numbers(table, "column", COLUMN)
    for key, value in (*sense_amp.items(), *column.items()):
        if value <= 0:
            raise KitError(f"kit table: {key} is not positive: {value!r}")

    return Kit(table["name"], table["signoff_kit"], table["pdk"], table["model_prefix"], grid, supplies,
               layers, wiring, rules, devices, simulation, cell, sense_amp, column, path)


def _numbers(table: dict, name: str, keys) -> dict:
    section = _section(table, name)
    _require(name, section, keys)
    return {key: _number(name, key, value) for key, value in section.items()}
