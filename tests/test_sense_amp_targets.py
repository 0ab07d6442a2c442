"""The plan's layout targets of the extracted sense amplifier at every corner, after the sign-off."""

from __future__ import annotations

import json
import math
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches import extracted_sense_amp, sense_amp_caps
from benches.sense_amp_caps import within
from motif_ram import kits
from motif_ram.kits import KitError
from motif_ram.simulation import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sense_amp_caps"
KITS = ("sky130", "sg13g2")
SIGNOFF = ROOT / "build" / "signoff"
POINTS = [(kit, corner["name"]) for kit in KITS
          for corner in tomllib.loads(sense_amp_caps.limits_path(kit).read_text())["corner"]]


# sign-off files
def signoff_file(kit: str, *parts: str) -> Path:
    path = SIGNOFF.joinpath(f"ram_{kit}", *parts)
    if not path.is_file():
        pytest.fail(f"{path} is missing; `signoff run signoff/ram_{kit}.toml` writes it")
    return path


def report_figure(report: Path, name: str) -> float:
    """One figure of a sign-off report, a finite number."""
    try:
        figures = json.loads(report.read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        pytest.fail(f"cannot read the figures of {report}: {error!r}")
    value = figures.get(name) if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        pytest.fail(f"{report} has no number {name}: {value!r}")
    return float(value)


# measurements, each made once a session
@pytest.fixture(scope="session")
def caps(tmp_path_factory):
    """Figures of the capacitance decks on the sign-off's extracted sense_amp, by kit and corner."""
    found = {}

    def measure(kit: str, corner: str) -> dict[str, float]:
        if (kit, corner) not in found:
            work = tmp_path_factory.mktemp(f"caps_{kit}_{corner}")
            schematic = ROOT / "build" / kit / "spice" / "sense_amp.spice"
            if not schematic.is_file():
                pytest.fail(f"{schematic} is missing; run make cells KIT={kit} first")
            try:
                found[kit, corner] = dict(sense_amp_caps.measure(kit, corner, schematic,
                                                                 signoff_file(kit, "netlists", "sense_amp.spice"),
                                                                 work))
            except (BenchError, KitError, OSError) as error:
                pytest.fail(f"{kit} {corner}: {error}")
            for name, value in found[kit, corner].items():
                print(f"{kit} {corner} {name} = {value:.4g}")
        return found[kit, corner]

    return measure


@pytest.fixture(scope="session")
def margin_runs(tmp_path_factory):
    """The margin bench without mismatch on the column schematic at every corner of a kit, by signoff sim."""
    found = {}

    def runs(kit: str) -> Path:
        if kit not in found:
            out = tmp_path_factory.mktemp(f"margin_{kit}")
            corners = ",".join(corner for point_kit, corner in POINTS if point_kit == kit)
            result = subprocess.run(["signoff", "sim", f"signoff/ram_{kit}.toml", "margin", "--schematic",
                                     "--corner", corners, "--samples", "0", "-j", "1", "--out", str(out)],
                                    cwd=ROOT, capture_output=True, text=True)
            if result.returncode != 0:
                pytest.fail(f"signoff sim margin of {kit} exited with {result.returncode}:\n"
                            f"{(result.stdout + result.stderr)[-2000:]}")
            found[kit] = out / "spec" / "margin"
        return found[kit]

    return runs


# the targets
@pytest.mark.after_signoff
@pytest.mark.parametrize("kit, corner", POINTS)
def test_latch_node_ratio(kit, corner, caps):
    figures = caps(kit, corner)
    misses = [f"{node} {figures[f'{node}_ratio']:.3g}" for node in ("latch_left", "latch_right")
              if not within(figures[f"{node}_ratio"], sense_amp_caps.RATIO_LIMIT)]
    assert not misses, (f"{kit} {corner}: capacitance over the devices' alone above "
                        f"{sense_amp_caps.RATIO_LIMIT}: {', '.join(misses)}")


@pytest.mark.after_signoff
@pytest.mark.parametrize("kit, corner", POINTS)
def test_latch_node_match(kit, corner, caps):
    difference = caps(kit, corner)["latch_difference_pct"]
    assert within(difference, sense_amp_caps.DIFFERENCE_LIMIT_PCT), \
        f"{kit} {corner}: the latch nodes differ by {difference:.3g} %"


@pytest.mark.after_signoff
@pytest.mark.parametrize("kit, corner", POINTS)
def test_coupling_imbalance(kit, corner, caps):
    figures = caps(kit, corner)
    imbalance = figures["coupling_imbalance_ff"]
    each = ", ".join(f"{net} {figures[f'{net.lower()}_latch_left_ff']:.3g} / "
                     f"{figures[f'{net.lower()}_latch_right_ff']:.3g}" for net in sense_amp_caps.SWITCHING)
    assert within(imbalance, sense_amp_caps.IMBALANCE_LIMIT_FF), \
        f"{kit} {corner}: coupling into the left latch node less the right is {imbalance:.3g} fF ({each} fF)"


@pytest.mark.after_signoff
@pytest.mark.parametrize("kit, corner", POINTS)
def test_sense_amp_area(kit, corner):
    # one figure for all corners, tested at each so that every target has the same rows
    area = report_figure(signoff_file(kit, "report.json"), "sense_amp.area_um2")
    budget = kits.load(kit).sense_amp["area_budget"]
    assert within(area, budget), f"{kit}: sense_amp takes {area:.4g} um2, above its budget of {budget:g} um2"


@pytest.mark.after_signoff
@pytest.mark.parametrize("kit, corner", POINTS)
def test_extracted_offset(kit, corner, margin_runs, tmp_path):
    point = margin_runs(kit) / corner
    try:
        spec = sense_amp_caps.spec_corner(kit, corner)
        _, extracted = extracted_sense_amp.rerun(point, signoff_file(kit, "netlists", "sense_amp.spice"),
                                                 tmp_path / corner, spec, sense_amp_caps.precharged(kit, corner))
        offset = extracted_sense_amp.offset(extracted)
    except (BenchError, OSError) as error:
        pytest.fail(f"{kit} {corner}: {error}")
    print(f"{kit} {corner} offset_mv = {offset:.4g}")
    assert within(offset, extracted_sense_amp.OFFSET_LIMIT_MV), \
        f"{kit} {corner}: the margin bench without mismatch gives an offset of {offset:.3g} mV"


# helpers and limits
def test_points_are_every_corner_of_both_kits():
    assert {kit for kit, _ in POINTS} == set(KITS)
    for kit in KITS:
        assert [corner for point_kit, corner in POINTS if point_kit == kit] == [
            corner["name"] for corner in tomllib.loads(sense_amp_caps.limits_path(kit).read_text())["corner"]]


def test_report_figure_reads_a_figure():
    assert report_figure(CASES / "report.json", "sense_amp.area_um2") == 556.7058


@pytest.mark.parametrize("case, name", [
    ("report.json", "latch_pair.area_um2"),
    ("report_text_figure.json", "sense_amp.area_um2"),
    ("report_no_figures.json", "sense_amp.area_um2"),
    ("report_garbled.json", "sense_amp.area_um2"),
    ("no_such_report.json", "sense_amp.area_um2"),
])
def test_report_figure_fails_on_a_missing_or_garbled_figure(case, name):
    with pytest.raises(pytest.fail.Exception):
        report_figure(CASES / case, name)


@pytest.mark.parametrize("kit", KITS)
def test_every_kit_has_an_area_budget(kit):
    assert kits.load(kit).sense_amp["area_budget"] > 0


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("step, met", [(0.1, False), (-0.1, True)])
def test_area_limit(kit, step, met):
    budget = kits.load(kit).sense_amp["area_budget"]
    assert within(budget + step, budget) == met


@pytest.mark.parametrize("offset, met", [(3.01, False), (2.99, True), (-3.01, False), (-2.99, True)])
def test_offset_limit_on_both_sides(offset, met):
    found = extracted_sense_amp.offset({"offset_mv": [offset], "margin_mv": [40.0]})
    assert within(found, extracted_sense_amp.OFFSET_LIMIT_MV) == met


@pytest.mark.parametrize("found", [{}, {"margin_mv": [40.0]}, {"offset_mv": []}, {"offset_mv": [1.0, 2.0]}])
def test_offset_fails_unless_printed_once(found):
    with pytest.raises(BenchError, match="offset_mv"):
        extracted_sense_amp.offset(found)
