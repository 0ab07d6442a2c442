"""ngspice decks of a kit: model lines, the init file, runs and their figures."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .kits import Kit, KitError, pdk_path

FREQUENCY = 1e6
ONE_THREAD = "set num_threads=1"
QUOTES = "\"'"

SECTION_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
LIBRARY_CALL = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.IGNORECASE)

# ngspice reports these and still exits with status 0
ERROR_PATTERNS = (
    re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"no such (vector|variable|command)", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"circuit not parsed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"undefined parameter", re.IGNORECASE),
    re.compile(r"unable to open|could not find|cannot open", re.IGNORECASE),
    re.compile(r"too (few|many) parameters", re.IGNORECASE),
)
FIGURE_LINE = re.compile(r"^\s*figure\b.*$", re.MULTILINE)
FIGURE = re.compile(r"\s*figure\s+(\w+)\s*=\s*(\S+)\s*")
# a value in an extracted netlist, with its scale letter
NETLIST_VALUE = re.compile(r"^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnumk]?)F?$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
SOLVER_LINE = re.compile(r"^\s*Using (.*?) as Direct Linear Solver\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def section_lines(path: Path, name: str) -> list[str]:
    """The cards of one section of a model library, with its .lib calls written out and whole .include paths."""
    return _section(Path(path), name, ())


def _section(path: Path, name: str, calling: tuple) -> list[str]:
    if (path, name.lower()) in calling:
        raise KitError(f"model library {path.name}: section {name} calls itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"model library {path}: {error.strerror}") from None

    # the section's own lines
    starts = [index for index, line in enumerate(lines)
              if (start := SECTION_START.match(line)) and start.group(1).lower() == name.lower()]
    if not starts:
        raise KitError(f"model library {path.name}: no section {name}")
    ends = [index for index in range(starts[0], len(lines)) if SECTION_END.match(lines[index])]
    if not ends:
        raise KitError(f"model library {path.name}: section {name} has no .endl")
    body = [line.strip() for line in lines[starts[0] + 1:ends[0]]]

    # calls written out, paths made whole
    cards = []
    for line in body:
        if not line or line.startswith("*"):
            continue
        call, include = LIBRARY_CALL.match(line), INCLUDE.match(line)
        if call:
            called = path.parent / call.group(1).strip(QUOTES)
            cards += _section(called, call.group(2), (*calling, (path, name.lower())))
        elif include:
            cards.append(f".include {path.parent / include.group(1).strip(QUOTES)}")
        elif re.match(r"\.(lib|inc)", line, re.IGNORECASE):
            raise KitError(f"model library {path.name}: section {name} holds a line we cannot read: {line}")
        else:
            cards.append(line)
    return cards


def subcircuit(text: str, cell: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of one subcircuit of a netlist, with continued .subckt lines joined."""
    found = re.findall(rf"^\.subckt[ \t]+{re.escape(cell)}(?=\s)([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b[^\n]*$",
                       text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError(f"netlist has no subcircuit {cell}")
    if len(found) > 1:
        raise BenchError(f"netlist holds {len(found)} subcircuits {cell}, not one")
    ports, body = found[0]
    lines = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
    return ports.replace("\n+", " ").split(), lines


def model_lines(kit: Kit, process: str) -> list[str]:
    """The lines that load the kit's transistor models at one process corner, as the sign-off tool writes them.

    Passive corners are not swapped in, because our cells have no resistor or capacitor devices.
    """
    sections = kit.simulation["sections"]
    if process not in sections:
        raise KitError(f"kit {kit.name}: no model section for process '{process}'")
    folder = pdk_path(kit)
    lines = []
    for library in kit.simulation["libraries"]:
        lines += section_lines(folder / library, sections[process])
    return lines


def write_spiceinit(kit: Kit, folder: Path) -> Path:
    """Copy the kit's ngspice init beside the decks, with one thread per run."""
    source = pdk_path(kit) / kit.simulation["spiceinit"]
    text = source.read_text().replace("$PDK/", kit.pdk + "/")
    path = Path(folder) / ".spiceinit"
    path.write_text(text + f"\n{ONE_THREAD}\n")
    return path


def millivolts(level: float) -> int:
    return int(round(level * 1000))


def netlist_value(text: str, scales: str = "fpnumk") -> float:
    """A resistor's or capacitor's value from a netlist, in ohm or F, with one of the scale letters."""
    match = NETLIST_VALUE.match(text)
    if not match or match.group(2).lower() not in scales:
        raise BenchError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def femtofarads(text: str) -> float:
    """A capacitor's value from a netlist, in fF; milli and kilo are no capacitor's scale."""
    return netlist_value(text, "fpnu") * 1e15


def capacitance(source: str, frequency: float = FREQUENCY) -> str:
    """Capacitance in fF seen by an AC source of 1 V."""
    return f"-imag(i({source}))/(2*pi*{frequency:g})*1e15"


def small_signal(frequency: float = FREQUENCY) -> str:
    """An AC analysis at one frequency."""
    return f"ac lin 1 {frequency:g} {frequency:g}"


class Deck:
    """A deck of one kit at one process and temperature, which reports its figures from a .control block."""

    def __init__(self, title: str, kit: Kit, process: str, temperature: float):
        self.kit = kit
        self.head = [f"* {title}", *model_lines(kit, process), f".temp {temperature:g}", ".options klu"]
        self.circuit: list[str] = []
        # each analysis with the figures read after it, in the order first asked for
        self.analyses: dict[str, list[str]] = {}
        self.expected: list[str] = []

    def add(self, line: str):
        self.circuit.append(line)

    def report(self, name: str, expression: str, analysis: str):
        if not re.fullmatch(r"\w+", name) or name in self.expected:
            raise BenchError(f"figure name '{name}' is not a new word")
        vector = f"f_{len(self.expected)}"
        self.analyses.setdefault(analysis, []).extend(
            [f"let {vector} = {expression}", f'echo "figure {name} = $&{vector}"'])
        self.expected.append(name)

    def text(self) -> str:
        if not self.expected:
            raise BenchError(f"deck '{self.head[0]}' reports no figure")
        control = [line for analysis, reports in self.analyses.items() for line in (analysis, *reports)]
        return "\n".join(self.head + self.circuit + [".control", *control, ".endc", ".end"]) + "\n"


def read_figures(log: str, expected: list[str], analyses: int) -> dict[str, float]:
    """The figures of a log, each expected one there once and finite, after analyses that all used KLU."""
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise BenchError(f"ngspice reported an error: {line.strip()}")

    # ngspice falls back to Sparse 1.3 quietly if it does not take the option
    solvers = SOLVER_LINE.findall(log)
    if len(solvers) != analyses or any(solver != "KLU" for solver in solvers):
        raise BenchError(f"{analyses} analyses should each use KLU, but the log names the solvers {solvers or 'none'}")

    figures: dict[str, float] = {}
    for line in FIGURE_LINE.findall(log):
        match = FIGURE.fullmatch(line)
        if not match:
            raise BenchError(f"cannot read the figure line '{line.strip()}'")
        name, text = match.groups()
        if name not in expected:
            raise BenchError(f"figure {name} is not one the deck reports")
        if name in figures:
            raise BenchError(f"figure {name} reported twice")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"figure {name}: cannot read '{text}'") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name}: not a finite number '{text}'")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return figures


@dataclass(frozen=True)
class Result:
    figures: dict[str, float]
    cpu_seconds: float
    log: Path


def run(deck: Deck, folder: Path, name: str, core: str | None = None) -> Result:
    """Run a deck in batch in folder, pinned to one core if given, and read its figures strictly."""
    folder = Path(folder)
    init = folder / ".spiceinit"
    if not init.is_file() or ONE_THREAD not in init.read_text().splitlines():
        raise BenchError(f"{folder} has no .spiceinit with one thread; write_spiceinit writes it")
    path = folder / f"{name}.spice"
    path.write_text(deck.text())
    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    command = ["ngspice", "-b", path.name]
    if core is not None:
        command = ["taskset", "-c", core, *command]

    # Standard error goes to a file of its own, so that no message lands inside a figure line.
    with log.open("w") as output, errors.open("w") as error_output:
        try:
            process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=output, stderr=error_output)
        except OSError as error:
            raise BenchError(f"{name}: cannot start {command[0]}: {error.strerror}") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise BenchError(f"{name}: {' '.join(command)} exited with status {process.returncode}, see {log}")
    try:
        figures = read_figures(log.read_text() + "\n" + errors.read_text(), deck.expected, len(deck.analyses))
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None
    return Result(figures, usage.ru_utime + usage.ru_stime, log)


def run_decks(decks: dict[str, Deck], folder: Path, jobs: int) -> dict[str, dict[str, float]]:
    """Run named decks in one folder, jobs at a time, and return the figures of each."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run, deck, folder, name) for name, deck in decks.items()}
        return {name: future.result().figures for name, future in futures.items()}


def print_figures(program: str, measure) -> int:
    """Print the figures of a measurement as name = value, or its error and exit status 1."""
    try:
        figures = measure()
    except (BenchError, KitError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0
