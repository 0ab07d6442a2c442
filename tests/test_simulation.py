import re
from pathlib import Path

import pytest

from motif_ram import kits, simulation
from motif_ram.simulation import BenchError

KLU = "Using KLU as Direct Linear Solver\n"
CARDS = {
    "sky130": "Xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1",
    "sg13g2": "Xn d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
}


def calls_a_library(lines: list[str]) -> bool:
    return any(re.match(r"\s*\.lib\b", line, re.IGNORECASE) for line in lines)


def includes(lines: list[str]) -> list[Path]:
    return [Path(line.split()[1]) for line in lines if line.startswith(".include")]


# model lines of the kits
def test_sky130_loads_the_section_not_the_combined_library():
    lines = simulation.model_lines(kits.load("sky130"), "tt")
    assert not calls_a_library(lines)
    assert ".param mc_mm_switch=0" in [line.lower() for line in lines]
    paths = includes(lines)
    assert paths and all(path.is_absolute() and path.is_file() for path in paths)
    assert any(path.name == "parameters_fet_tt.spice" for path in paths)


def test_sg13g2_loads_the_section_of_each_library():
    lines = simulation.model_lines(kits.load("sg13g2"), "tt")
    assert not calls_a_library(lines)
    text = "\n".join(lines)
    assert re.search(r"^\.param sg13g2_lv_nmos_ctl\s*=\s*1\.2080$", text, re.MULTILINE)
    assert re.search(r"^\.param sg13g2_hv_nmos_\w+\s*=", text, re.MULTILINE)
    paths = includes(lines)
    assert all(path.is_absolute() and path.is_file() for path in paths)
    assert {path.name for path in paths} >= {"sg13g2_moslv_mod.lib", "sg13g2_moshv_mod.lib"}


# the section reader
LIBRARY = """* a small library
.LIB typical
  .param corner = 1
  .lib 'inner.lib' shared
  .INCLUDE "models.spice"
.ENDL typical

.lib fast
.param corner = 2
.endl fast
"""
INNER = """.lib shared
.param shared = 3
.inc /absolute/models.spice
.endl shared
"""


@pytest.fixture
def library(tmp_path) -> Path:
    (tmp_path / "inner.lib").write_text(INNER)
    path = tmp_path / "corners.lib"
    path.write_text(LIBRARY)
    return path


def test_section_is_read_in_any_case_with_its_calls_written_out(library):
    assert simulation.section_lines(library, "typical") == [
        ".param corner = 1", ".param shared = 3", ".include /absolute/models.spice",
        f".include {library.parent / 'models.spice'}"]
    assert simulation.section_lines(library, "fast") == [".param corner = 2"]


def test_missing_section_is_named(library):
    with pytest.raises(kits.KitError, match="corners.lib: no section slow"):
        simulation.section_lines(library, "slow")


@pytest.mark.parametrize("old, new, message", [
    (".endl fast", "", "section fast has no .endl"),
    ("'inner.lib' shared", "corners.lib typical", "calls itself"),
    ('"models.spice"', '"models.spice" extra', "line we cannot read"),
])
def test_garbled_section_fails(library, old, new, message):
    library.write_text(LIBRARY.replace(old, new))
    with pytest.raises(kits.KitError, match=message):
        simulation.section_lines(library, "fast" if old == ".endl fast" else "typical")


def test_missing_library_is_named(tmp_path):
    with pytest.raises(kits.KitError, match="nothing.lib"):
        simulation.section_lines(tmp_path / "nothing.lib", "typical")


def test_deck_of_a_kit_whose_section_is_missing_names_it(tmp_path):
    text = (kits.KIT_DIR / "sg13g2.toml").read_text()
    old = 'sections = { tt = "mos_tt", ss = "mos_ss", ff = "mos_ff" }'
    assert old in text
    table = tmp_path / "sg13g2.toml"
    table.write_text(text.replace(old, 'sections = { tt = "mos_typical", ss = "mos_ss", ff = "mos_ff" }'))
    kit = kits.load("sg13g2", path=table)
    with pytest.raises(kits.KitError, match="cornerMOSlv.lib: no section mos_typical"):
        simulation.Deck("missing section", kit, "tt", 27)


# the deck
def test_deck_text_holds_models_options_and_reports():
    deck = simulation.Deck("probe", kits.load("sg13g2"), "tt", 27)
    deck.add("R1 a 0 1k")
    deck.report("first", "1", "op")
    deck.report("second", "2", simulation.small_signal())
    deck.report("third", "3", "op")
    lines = deck.text().splitlines()
    assert lines[0] == "* probe"
    assert ".temp 27" in lines and ".options klu" in lines
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert [line for line in control if not line.startswith(("let", "echo"))] == ["op", "ac lin 1 1e+06 1e+06"]
    assert control[1:5] == ["let f_0 = 1", 'echo "figure first = $&f_0"', "let f_2 = 3", 'echo "figure third = $&f_2"']
    assert lines[-1] == ".end"


def test_deck_refuses_a_figure_twice_and_no_figure():
    deck = simulation.Deck("probe", kits.load("sg13g2"), "tt", 27)
    with pytest.raises(BenchError, match="reports no figure"):
        deck.text()
    deck.report("first", "1", "op")
    with pytest.raises(BenchError, match="first"):
        deck.report("first", "2", "op")


# the figure reader
def test_read_figures():
    log = f"Circuit: deck\n{KLU}figure cs_one_ff = 2.69\n{KLU} figure leak_one_pa = -1.3e+01\nfigure gate_pa = 0\n"
    figures = simulation.read_figures(log, ["cs_one_ff", "leak_one_pa", "gate_pa"], 2)
    assert figures == {"cs_one_ff": 2.69, "leak_one_pa": -13.0, "gate_pa": 0.0}


@pytest.mark.parametrize("log, message", [
    ("figure a = 1\n", "missing figures: b"),
    ("figure a = 1\nfigure b = \n", "cannot read the figure line"),
    ("figure a = 1\nfigure b = 1.2.3\n", "cannot read '1.2.3'"),
    ("figure a = 1\nfigure b = 1 2\n", "cannot read the figure line"),
    ("figure a = 1\nfigure b = nan\n", "not a finite"),
    ("figure a = 1\nfigure b = inf\n", "not a finite"),
    ("figure a = 1\nfigure a = 2\nfigure b = 1\n", "twice"),
    ("figure a = 1\nfigure b = 1\nfigure c = 1\n", "figure c is not one"),
    ("Error: unknown subckt: x1\nfigure a = 1\nfigure b = 1\n", "unknown subckt"),
    ("figure a = 1\nfigure b = 1\nError: &f_1: no such variable.\n", "no such variable"),
    ("vector i(vx): no such vector\nfigure a = 1\nfigure b = 1\n", "no such vector"),
    ("doAnalyses: TRAN:  Timestep too small\nfigure a = 1\nfigure b = 1\n", "Timestep too small"),
    ("Warning: singular matrix:  check node x\nfigure a = 1\nfigure b = 1\n", "singular matrix"),
])
def test_read_figures_fails(log, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        simulation.read_figures(KLU + log, ["a", "b"], 1)


@pytest.mark.parametrize("solvers", [
    "",
    "Using SPARSE 1.3 as Direct Linear Solver\n",
    KLU + "Using SPARSE 1.3 as Direct Linear Solver\n",
    "Using SPARSE 1.3 as Direct Linear Solver\n" + KLU,
    KLU,
    KLU * 3,
])
def test_read_figures_needs_klu_for_every_analysis(solvers):
    with pytest.raises(BenchError, match="should each use KLU"):
        simulation.read_figures(solvers + "figure a = 1\n", ["a"], 2)


# real runs
def tiny_deck(kit: kits.Kit) -> simulation.Deck:
    deck = simulation.Deck(f"tiny {kit.name}", kit, "tt", 27)
    deck.add("Vd d 0 0.6")
    deck.add("Vg g 0 1.0")
    deck.add(CARDS[kit.name])
    deck.add("Vc c 0 DC 0 AC 1")
    deck.add("C1 c 0 1p")
    deck.report("drain_ua", "-i(vd)*1e6", "op")
    deck.report("capacitance_ff", simulation.capacitance("vc"), simulation.small_signal())
    return deck


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_tiny_deck_runs_end_to_end(tmp_path, name):
    kit = kits.load(name)
    simulation.write_spiceinit(kit, tmp_path)
    result = simulation.run(tiny_deck(kit), tmp_path, "tiny")
    assert result.figures["capacitance_ff"] == pytest.approx(1000.0, rel=0.01)
    assert 10.0 < result.figures["drain_ua"] < 1000.0
    assert result.cpu_seconds > 0
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_run_needs_the_one_thread_init(tmp_path):
    with pytest.raises(BenchError, match="no .spiceinit with one thread"):
        simulation.run(tiny_deck(kits.load("sg13g2")), tmp_path, "tiny")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    kit = kits.load("sg13g2")
    deck = tiny_deck(kit)
    simulation.write_spiceinit(kit, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="cannot start ngspice"):
        simulation.run(deck, tmp_path, "tiny")


def test_run_that_ngspice_rejects_fails(tmp_path):
    kit = kits.load("sg13g2")
    deck = tiny_deck(kit)
    deck.add("Xbad d g 0 0 no_such_model w=1u l=1u")
    simulation.write_spiceinit(kit, tmp_path)
    with pytest.raises(BenchError, match="exited with status"):
        simulation.run(deck, tmp_path, "tiny")


def test_run_of_a_missing_vector_fails(tmp_path):
    kit = kits.load("sg13g2")
    deck = tiny_deck(kit)
    deck.report("missing", "i(vnothing)", "op")
    simulation.write_spiceinit(kit, tmp_path)
    with pytest.raises(BenchError, match="ngspice reported an error"):
        simulation.run(deck, tmp_path, "tiny")


def test_print_figures(capsys):
    assert simulation.print_figures("probe", lambda: [("a_ff", 2.6912)]) == 0
    assert capsys.readouterr().out == "a_ff = 2.691\n"

    def failing():
        raise BenchError("no ngspice")

    assert simulation.print_figures("probe", failing) == 1
    assert capsys.readouterr().err == "probe: no ngspice\n"


def test_subcircuit_reads_continued_ports_and_skips_comments():
    from motif_ram.simulation import subcircuit
    text = ".subckt a A B\n+ C\n* note\nX1 A B C d\n.ends\n.subckt b P\nR1 P 0 1\n.ends\n"
    assert subcircuit(text, "a") == (["A", "B", "C"], ["X1 A B C d"])


@pytest.mark.parametrize("text, message", [
    (".subckt b P\n.ends\n", "no subcircuit a"),
    (".subckt a P\nR1 P 0 1\n.ends\n.subckt a P\nR1 P 0 2\n.ends\n", "holds 2 subcircuits a"),
])
def test_subcircuit_fails_on_none_or_two(text, message):
    from motif_ram.simulation import BenchError, subcircuit
    with pytest.raises(BenchError, match=message):
        subcircuit(text, "a")


# capacitor values
@pytest.mark.parametrize("text, value", [("2e-15", 2.0), ("1.5f", 1.5), ("0.3p", 300.0), (".5e-15", 0.5), ("4F", 4.0)])
def test_femtofarads(text, value):
    assert simulation.femtofarads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1e-15x", "-1e-15", "1.5meg", "2m", "."])
def test_femtofarads_fails_on_garbled(text):
    with pytest.raises(BenchError, match="cannot read the value"):
        simulation.femtofarads(text)


@pytest.mark.parametrize("text, value", [("1m", 1e-3), ("2k", 2e3), ("1e15", 1e15)])
def test_netlist_value_reads_a_resistor(text, value):
    assert simulation.netlist_value(text) == pytest.approx(value)
