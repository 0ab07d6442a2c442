from pathlib import Path

import pytest

from benches import extracted_sense_amp, sense_amp_caps
from motif_ram.simulation import BenchError

PORTS = "BLL BLR PRE EQ SENSE_SMALL SENSE_LARGE WE DIN VR VDD VSS DOUT"
STORAGE = """.subckt storage_cell BL WL PLATE VSS
X0 sn WL BL VSS nfet w=0.42 l=0.15
X1 sn PLATE sn VSS nfet w=0.42 l=1
.ends storage_cell"""
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
QUIET = 0.5
RUN_DECK = "* run at tt, 1.8 V, 27 C\n.include cells.spice\n"
# a name that starts like the cell, which the swap must leave alone
DRIVER = """.subckt sense_amp_driver IN OUT VDD VSS
X0 OUT IN VSS VSS nfet w=0.42 l=0.15
.ends sense_amp_driver"""


def schematic(ports=PORTS, name="sense_amp") -> str:
    return "\n".join([f".subckt {name} {ports}", "*.PININFO BLL:B BLR:B",
                      "Xlatch_left LATCH_LEFT LATCH_RIGHT TAIL VSS nfet L=0.4 W=1.4",
                      "Xlatch_right LATCH_RIGHT LATCH_LEFT TAIL VSS nfet L=0.4 W=1.4", ".ends"])


def extracted_cell(ports=PORTS, name="sense_amp") -> str:
    return "\n".join([f".subckt {name} {ports}", "X0 tail latch_right latch_left VSS nfet w=1.4 l=0.4",
                      "X1 latch_right latch_left tail VSS nfet w=1.4 l=0.4", "Cw0 BLL VSS 2.8e-15",
                      f".ends {name}"])


def cells(*blocks: str) -> str:
    return "* cells of the read bench\n" + "\n".join(blocks) + "\n.end\n"


def extracted(*blocks: str) -> str:
    return "* sense_amp, extracted by Magic\n" + "\n".join(blocks) + "\n"


# swap
def test_swap_replaces_only_the_cell():
    swapped = extracted_sense_amp.swap(cells(STORAGE, schematic(), DRIVER), extracted(extracted_cell()))
    assert swapped == cells(STORAGE, extracted_cell(), DRIVER)


def test_swap_takes_the_cell_from_among_others():
    swapped = extracted_sense_amp.swap(cells(schematic(), DRIVER), extracted(DRIVER, extracted_cell(), STORAGE))
    assert swapped == cells(extracted_cell(), DRIVER)


def test_swap_compares_ports_without_case():
    lower = extracted_cell(ports=PORTS.lower())
    assert extracted_sense_amp.swap(cells(schematic()), extracted(lower)) == cells(lower)


@pytest.mark.parametrize("blocks, count", [
    ((STORAGE, DRIVER), 0),
    ((schematic(name="other_cell"), DRIVER), 0),
    ((schematic(), STORAGE, schematic()), 2),
])
def test_swap_fails_unless_the_cells_hold_one(blocks, count):
    with pytest.raises(BenchError, match=f"cells hold {count} subcircuits sense_amp"):
        extracted_sense_amp.swap(cells(*blocks), extracted(extracted_cell()))


@pytest.mark.parametrize("blocks, count", [
    ((DRIVER,), 0),
    ((extracted_cell(name="sense_amp_open"),), 0),
    ((extracted_cell(), extracted_cell()), 2),
])
def test_swap_fails_unless_the_extracted_netlist_holds_one(blocks, count):
    with pytest.raises(BenchError, match=f"extracted netlist holds {count} subcircuits"):
        extracted_sense_amp.swap(cells(schematic()), extracted(*blocks))


@pytest.mark.parametrize("ports", [
    PORTS.replace("BLL BLR", "BLR BLL"),
    PORTS.replace("VDD VSS", "VSS VDD"),
    PORTS.replace("DOUT", "Q"),
    PORTS + " VPP",
    PORTS.replace(" DOUT", ""),
])
def test_swap_fails_on_other_ports(ports):
    with pytest.raises(BenchError, match="other ports"):
        extracted_sense_amp.swap(cells(schematic()), extracted(extracted_cell(ports=ports)))


# bitline tracks of other slices
def quiet_cell(ports=PORTS, *tracks: str) -> str:
    """The extracted cell as the swap writes it, with the tracks on their sources."""
    return "\n".join([f".subckt sense_amp {ports}", *(f"Vquiet_{t.lower()} {t} 0 DC {QUIET:g}" for t in tracks),
                      *extracted_cell().splitlines()[1:]])


@pytest.mark.parametrize("ports, tracks", [
    (f"BLL_3 {PORTS} BLR_3", ("BLL_3", "BLR_3")),
    (PORTS.replace("VDD", "BLL_12 BLR_12 VDD"), ("BLL_12", "BLR_12")),
    (f"bll_0 {PORTS}", ("bll_0",)),
], ids=["at_the_ends", "in_the_middle", "lower_case"])
def test_swap_holds_each_track_on_a_quiet_source(ports, tracks):
    swapped = extracted_sense_amp.swap(cells(STORAGE, schematic()), extracted(extracted_cell(ports=ports)), QUIET)
    assert swapped == cells(STORAGE, quiet_cell(PORTS, *tracks))


def test_swap_takes_tracks_from_continued_port_lines():
    ports = f"BLL_3 {PORTS.replace(' WE', chr(10) + '+ WE')}\n+ BLR_3"
    swapped = extracted_sense_amp.swap(cells(schematic()), extracted(extracted_cell(ports=ports)), QUIET)
    assert swapped == cells(quiet_cell(PORTS, "BLL_3", "BLR_3"))


def test_swap_without_tracks_needs_no_level():
    assert extracted_sense_amp.swap(cells(schematic()), extracted(extracted_cell()), QUIET) == cells(extracted_cell())


def test_swap_fails_on_tracks_without_a_level():
    with pytest.raises(BenchError, match="bitline tracks BLL_3 BLR_3 and no quiet level"):
        extracted_sense_amp.swap(cells(schematic()), extracted(extracted_cell(ports=f"BLL_3 BLR_3 {PORTS}")))


def test_swap_fails_on_a_track_twice():
    with pytest.raises(BenchError, match="bitline track twice"):
        extracted_sense_amp.swap(cells(schematic()), extracted(extracted_cell(ports=f"BLL_3 {PORTS} bll_3")), QUIET)


@pytest.mark.parametrize("ports", [
    f"BLL_3 {PORTS.replace(' DOUT', '')}",
    f"BLL_3 {PORTS.replace('BLL BLR', 'BLR BLL')}",
    f"BLL3 {PORTS}",
    f"BLL_X {PORTS}",
    f"BL_3 {PORTS}",
], ids=["a_port_missing", "other_order", "no_underscore", "no_row", "no_side"])
def test_swap_fails_on_other_ports_beside_tracks(ports):
    with pytest.raises(BenchError, match="other ports"):
        extracted_sense_amp.swap(cells(schematic()), extracted(extracted_cell(ports=ports)), QUIET)


@pytest.mark.parametrize("schematic_ports, extracted_ports, same", [
    (PORTS.replace(" WE", "\n+ WE"), PORTS.replace(" WE", "\n+ WE").replace("VDD VSS", "VSS VDD"), False),
    (PORTS.replace(" WE", "\n+ WE"), PORTS, True),
], ids=["other_order_on_a_continued_line", "same_ports_split_otherwise"])
def test_swap_reads_continued_port_lines(schematic_ports, extracted_ports, same):
    text, netlist = cells(schematic(ports=schematic_ports)), extracted(extracted_cell(ports=extracted_ports))
    if same:
        assert extracted_sense_amp.swap(text, netlist) == cells(extracted_cell(ports=extracted_ports))
    else:
        with pytest.raises(BenchError, match="other ports"):
            extracted_sense_amp.swap(text, netlist)


# figures of a log
LOG = """Circuit: * run at tt, 1.8 V, 27 C
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 41873
tsense_zero          =  1.012400e-05
signal_mv = 4.05e+01
  signal_mv = -1.2e+01
note = see the design note
Note: Simulation executed from .control section
"""


def test_figures_in_order():
    assert extracted_sense_amp.figures(LOG) == {"tsense_zero": [1.0124e-05], "signal_mv": [40.5, -12.0]}


@pytest.mark.parametrize("line", ["Error: no such vector signal_mv", "no such vector signal_mv",
                                  "Error on line 12 : x1 a b", "doAnalyses: TRAN:  Timestep too small"])
@pytest.mark.parametrize("where", ["before", "after"])
def test_figures_fail_on_an_ngspice_error(line, where):
    log = f"{line}\n{LOG}" if where == "before" else f"{LOG}{line}\n"
    with pytest.raises(BenchError, match="ngspice reported an error"):
        extracted_sense_amp.figures(log)


@pytest.mark.parametrize("log", ["", "Circuit: * run at tt\nNote: Simulation executed from .control section\n",
                                 "note = see the design note\n"])
def test_figures_fail_without_a_figure(log):
    with pytest.raises(BenchError, match="no figure"):
        extracted_sense_amp.figures(log)


@pytest.mark.parametrize("value", ["1.2.3", "-", "e"])
def test_figures_fail_on_a_garbled_value(value):
    with pytest.raises(BenchError):
        extracted_sense_amp.figures(f"{LOG}signal_mv = {value}\n")


# rerun
def no_ngspice(*args, **kwargs):
    raise AssertionError("ngspice was started")


@pytest.mark.parametrize("missing", ["run.sp", "cells.spice", "run.log"])
def test_rerun_fails_on_an_incomplete_folder(missing, tmp_path, monkeypatch):
    monkeypatch.setattr(extracted_sense_amp.subprocess, "run", no_ngspice)
    point = tmp_path / "tt_27"
    point.mkdir()
    for name, text in (("run.sp", "* run at tt, 1.8 V, 27 C\n"), ("cells.spice", cells(schematic())),
                       ("run.log", LOG)):
        if name != missing:
            (point / name).write_text(text)
    netlist = tmp_path / "sense_amp.spice"
    netlist.write_text(extracted(extracted_cell()))
    work = tmp_path / "work" / "tt_27"
    with pytest.raises(BenchError, match=f"has no {missing}"):
        extracted_sense_amp.rerun(point, netlist, work, CORNER, QUIET)
    assert not work.exists()


@pytest.mark.parametrize("corner", [dict(CORNER, process="ss"), dict(CORNER, vdd=1.62), dict(CORNER, temp=-40)],
                         ids=["process", "vdd", "temp"])
def test_rerun_fails_on_a_run_at_another_corner(corner, tmp_path, monkeypatch):
    monkeypatch.setattr(extracted_sense_amp.subprocess, "run", no_ngspice)
    point = tmp_path / "tt"
    point.mkdir()
    for name, text in (("run.sp", RUN_DECK), ("cells.spice", cells(schematic())), ("run.log", LOG)):
        (point / name).write_text(text)
    netlist = tmp_path / "sense_amp.spice"
    netlist.write_text(extracted(extracted_cell()))
    work = tmp_path / "work" / "tt"
    with pytest.raises(BenchError, match="not at corner tt"):
        extracted_sense_amp.rerun(point, netlist, work, corner, QUIET)
    assert not work.exists()


# main
def arguments(runs: Path, tmp_path: Path, *figures: str, corner: str = "tt") -> list[str]:
    return ["--kit", "sky130", "--corner", corner, "--runs", str(runs), "--extracted", str(tmp_path / "sense_amp.spice"), "--work", str(tmp_path / "work"),
            "--figures", *(figures or ("signal_mv",))]


@pytest.mark.parametrize("content", [[], ["notes.txt"]])
def test_main_fails_on_a_folder_without_runs(content, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(extracted_sense_amp.subprocess, "run", no_ngspice)
    runs = tmp_path / "runs"
    runs.mkdir()
    for name in content:
        (runs / name).write_text("")
    assert extracted_sense_amp.main(arguments(runs, tmp_path)) == 1
    assert "holds no run" in capsys.readouterr().err


def test_main_fails_on_a_missing_runs_folder(tmp_path, capsys):
    assert extracted_sense_amp.main(arguments(tmp_path / "runs", tmp_path)) == 1
    assert capsys.readouterr().err.startswith("extracted_sense_amp: ")


def fake_rerun(schematic: dict, swapped: dict, seen: list | None = None):
    def rerun(point, extracted, work, corner, quiet):
        if seen is not None:
            seen.append((corner["name"], corner["process"], quiet))
        return schematic, swapped
    return rerun


def test_main_prints_each_value_of_both_runs(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(extracted_sense_amp, "rerun", fake_rerun({"signal_mv": [40.5, -12.0]},
                                                                 {"signal_mv": [38.0, -11.0]}))
    (tmp_path / "runs" / "tt_27").mkdir(parents=True)
    assert extracted_sense_amp.main(arguments(tmp_path / "runs", tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == ["tt_27 signal_mv[0]: schematic 40.5, extracted 38",
                                                    "tt_27 signal_mv[1]: schematic -12, extracted -11"]


@pytest.mark.parametrize("schematic, swapped", [({"other": [1.0]}, {"signal_mv": [1.0]}),
                                                ({"signal_mv": [1.0]}, {"other": [1.0]})])
def test_main_fails_on_a_missing_figure(schematic, swapped, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(extracted_sense_amp, "rerun", fake_rerun(schematic, swapped))
    (tmp_path / "runs" / "tt_27").mkdir(parents=True)
    assert extracted_sense_amp.main(arguments(tmp_path / "runs", tmp_path)) == 1
    assert "figure signal_mv missing" in capsys.readouterr().err


@pytest.mark.parametrize("schematic, swapped", [([40.5, -12.0], [38.0]), ([40.5], [38.0, -11.0])])
def test_main_fails_when_the_runs_give_unequal_counts(schematic, swapped, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(extracted_sense_amp, "rerun", fake_rerun({"signal_mv": schematic},
                                                                 {"signal_mv": swapped}))
    (tmp_path / "runs" / "tt_27").mkdir(parents=True)
    assert extracted_sense_amp.main(arguments(tmp_path / "runs", tmp_path)) == 1
    assert "signal_mv" in capsys.readouterr().err


def test_main_passes_the_corner_and_its_level(tmp_path, capsys, monkeypatch):
    seen = []
    monkeypatch.setattr(extracted_sense_amp, "rerun", fake_rerun({"signal_mv": [1.0]}, {"signal_mv": [2.0]}, seen))
    (tmp_path / "runs" / "ss_cold").mkdir(parents=True)
    assert extracted_sense_amp.main(arguments(tmp_path / "runs", tmp_path, corner="ss_cold")) == 0
    assert seen == [("ss_cold", "ss", sense_amp_caps.precharged("sky130", "ss_cold"))]


@pytest.mark.parametrize("kit, corner, message", [("sky130", "nocorner", "0 corners nocorner"),
                                                  ("nokit", "tt", "cannot read ram_nokit.limits.toml")])
def test_main_fails_on_an_unknown_kit_or_corner(kit, corner, message, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(extracted_sense_amp, "rerun", fake_rerun({"signal_mv": [1.0]}, {"signal_mv": [2.0]}))
    (tmp_path / "runs" / "tt").mkdir(parents=True)
    argv = arguments(tmp_path / "runs", tmp_path, corner=corner)
    argv[1] = kit
    assert extracted_sense_amp.main(argv) == 1
    assert message in capsys.readouterr().err


# corner of a run
def test_check_corner_takes_a_matching_run():
    extracted_sense_amp.check_corner(RUN_DECK, CORNER)
    extracted_sense_amp.check_corner("* run at ss, 1.62 V, -40 C\n", dict(CORNER, process="ss", vdd=1.62, temp=-40))


@pytest.mark.parametrize("deck", ["", "* read bench\n", "* run at tt, 1.8.1 V, 27 C\n", "* run at tt, V, 27 C\n",
                                  ".include cells.spice\n* run at tt, 1.8 V, 27 C\n"])
def test_check_corner_fails_on_a_garbled_header(deck):
    with pytest.raises(BenchError, match="does not start with"):
        extracted_sense_amp.check_corner(deck, CORNER)


@pytest.mark.parametrize("deck", ["* run at ss, 1.8 V, 27 C\n", "* run at tt, 1.62 V, 27 C\n",
                                  "* run at tt, 1.8 V, 85 C\n"])
def test_check_corner_fails_on_another_corner(deck):
    with pytest.raises(BenchError, match="not at corner tt"):
        extracted_sense_amp.check_corner(deck, CORNER)
