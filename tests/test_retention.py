import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import retention

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "retention"
LIMIT_US = 10.0


# zero and one as (start, end, signal) in mV
def log_text(hold_us=10.0, required_signal_mv=25.0, zero=(150.0, 100.0, 40.0), one=(140.0, 110.0, 40.0)) -> str:
    """A run.log with the bench's figures in ngspice's print form, among other output."""
    values = {"hold_us": hold_us, "required_signal_mv": required_signal_mv}
    for case, (start, end, signal) in (("zero", zero), ("one", one)):
        values.update({f"difference_start_{case}_mv": start, f"difference_end_{case}_mv": end,
                       f"signal_{case}_mv": signal})
    lines = ["Circuit: retention", "No. of Data Rows : 41873", "tsense_zero          =  1.012400e-05"]
    lines += [f"{name} = {value:.6e}" for name, value in values.items()]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def run(monkeypatch, capsys, folder: Path) -> tuple[int, dict[str, str], str]:
    """Exit status, printed figures and stderr of main() on a run folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = retention.main()
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, figures, err


def run_case(monkeypatch, capsys, tmp_path: Path, text: str):
    (tmp_path / "run.log").write_text(text)
    return run(monkeypatch, capsys, tmp_path)


def run_file(monkeypatch, capsys, tmp_path: Path, name: str):
    return run_case(monkeypatch, capsys, tmp_path, (CASES / name).read_text())


# hand value
def test_retention_by_hand_matches(monkeypatch, capsys, tmp_path):
    hold, required = 8.0, 27.5
    start, end, signal = 182.0, 131.0, 61.0
    # difference falls by 182 - 131 = 51 mV in 8 us, 6.375 mV/us
    rate = (182.0 - 131.0) / 8.0
    assert rate == 6.375
    # smallest difference that gives 27.5 mV of signal, 131 * 27.5 / 61 = 59.057 mV
    smallest = 131.0 * 27.5 / 61.0
    # 8 us + (131 - 59.057) / 6.375 = 8 + 11.285 = 19.285 us
    hand = 8.0 + (131.0 - smallest) / rate
    assert hand == pytest.approx(19.285, abs=1e-3)
    text = log_text(hold_us=hold, required_signal_mv=required, zero=(start, end, signal),
                    one=(400.0, 399.0, 200.0))
    status, figures, err = run_case(monkeypatch, capsys, tmp_path, text)
    assert status == 0 and err == ""
    assert float(figures["retention_zero_us"]) == pytest.approx(hand, rel=1e-3)
    assert float(figures["retention_us"]) == pytest.approx(hand, rel=1e-3)


# just past the limit on each side
def test_just_above_the_limit(monkeypatch, capsys, tmp_path):
    status, figures, err = run_file(monkeypatch, capsys, tmp_path, "above_limit.txt")
    assert status == 0 and err == ""
    # stored 0: 10 + (100 - 100 * 25 / 25.2) / 5 = 10.159 us
    # stored 1: 10 + (110 - 110 * 25 / 40) / 3 = 23.75 us
    assert figures == {"retention_zero_us": "10.16", "retention_one_us": "23.75", "retention_us": "10.16"}
    assert float(figures["retention_us"]) > LIMIT_US


def test_just_below_the_limit(monkeypatch, capsys, tmp_path):
    status, figures, err = run_file(monkeypatch, capsys, tmp_path, "below_limit.txt")
    assert status == 0 and err == ""
    # stored 0: 10 + (100 - 100 * 25 / 45) / 5 = 18.89 us
    # stored 1: 10 + (110 - 110 * 25 / 24.8) / 3 = 9.704 us
    assert figures == {"retention_zero_us": "18.89", "retention_one_us": "9.704", "retention_us": "9.704"}
    assert float(figures["retention_us"]) < LIMIT_US


def test_output_is_the_three_figures_alone(monkeypatch, capsys, tmp_path):
    (tmp_path / "run.log").write_text(log_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert retention.main() == 0
    out, err = capsys.readouterr()
    assert out == "retention_zero_us = 17.5\nretention_one_us = 23.75\nretention_us = 17.5\n"
    assert err == ""


# worse of the two, in both orders
SHORT = (150.0, 100.0, 40.0)   # 10 + (100 - 62.5) / 5 = 17.5 us
LONG = (120.0, 100.0, 50.0)    # 10 + (100 - 50) / 2 = 35 us


@pytest.mark.parametrize("zero, one, worse", [(SHORT, LONG, "zero"), (LONG, SHORT, "one")])
def test_worse_case_is_reported(monkeypatch, capsys, tmp_path, zero, one, worse):
    status, figures, _ = run_case(monkeypatch, capsys, tmp_path, log_text(zero=zero, one=one))
    assert status == 0
    assert float(figures[f"retention_{worse}_us"]) == pytest.approx(17.5)
    assert float(figures["retention_us"]) == pytest.approx(17.5)
    other = "one" if worse == "zero" else "zero"
    assert float(figures[f"retention_{other}_us"]) == pytest.approx(35.0)


# figures of the circuit
def test_failed_read_gives_zero_retention(monkeypatch, capsys, tmp_path):
    status, figures, err = run_file(monkeypatch, capsys, tmp_path, "failed_read.txt")
    assert status == 0
    assert figures == {"retention_zero_us": "0", "retention_one_us": "23.75", "retention_us": "0"}
    assert "stored zero" in err and "failed" in err


def test_read_without_signal_gives_zero_retention(monkeypatch, capsys, tmp_path):
    status, figures, err = run_case(monkeypatch, capsys, tmp_path, log_text(one=(140.0, 30.0, 0.0)))
    assert status == 0
    assert figures == {"retention_zero_us": "17.5", "retention_one_us": "0", "retention_us": "0"}
    assert "stored one" in err and "failed" in err


def test_fresh_cell_without_the_required_signal_gives_zero(monkeypatch, capsys, tmp_path):
    # 10 + (100 - 100 * 25 / 5) / 5 = -70 us, so no hold is short enough
    status, figures, err = run_case(monkeypatch, capsys, tmp_path, log_text(one=(150.0, 100.0, 5.0)))
    assert status == 0
    assert figures["retention_one_us"] == "0" and figures["retention_us"] == "0"
    assert "stored one" in err


# benches that did not do their job
def test_difference_that_grew_fails(monkeypatch, capsys, tmp_path):
    status, figures, err = run_file(monkeypatch, capsys, tmp_path, "difference_grew.txt")
    assert status == 1 and figures == {}
    assert "stored one" in err and "did not shrink" in err


def test_difference_that_stayed_fails(monkeypatch, capsys, tmp_path):
    status, _, err = run_case(monkeypatch, capsys, tmp_path, log_text(zero=(100.0, 100.0, 40.0)))
    assert status == 1 and "did not shrink" in err


@pytest.mark.parametrize("end", [0.0, -5.0])
def test_end_difference_gone_with_a_good_read_fails(monkeypatch, capsys, tmp_path, end):
    status, _, err = run_case(monkeypatch, capsys, tmp_path, log_text(zero=(150.0, end, 40.0)))
    assert status == 1 and "difference at the end" in err


# missing or garbled input
def test_missing_log_fails(monkeypatch, capsys, tmp_path):
    status, figures, err = run(monkeypatch, capsys, tmp_path)
    assert status == 1 and figures == {}
    assert "run.log" in err


def test_unreadable_log_fails(monkeypatch, capsys, tmp_path):
    (tmp_path / "run.log").mkdir()
    status, _, err = run(monkeypatch, capsys, tmp_path)
    assert status == 1 and "cannot read" in err


@pytest.mark.parametrize("value", [None, ""])
def test_unset_signoff_dir_fails(monkeypatch, capsys, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    assert retention.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


@pytest.mark.parametrize("name, message", [
    ("garbled_value.txt", "signal_one_mv has no number"),
    ("missing_name.txt", "lacks difference_end_one_mv"),
    ("name_twice.txt", "hold_us is given twice"),
    ("timestep_too_small.txt", "Timestep too small"),
])
def test_bad_log_fails(monkeypatch, capsys, tmp_path, name, message):
    status, figures, err = run_file(monkeypatch, capsys, tmp_path, name)
    assert status == 1 and figures == {}
    assert message in err


@pytest.mark.parametrize("line, message", [
    ("signal_zero_mv = nan", "not finite"),
    ("signal_zero_mv = inf", "not finite"),
    ("signal_zero_mv = ", "no number"),
    ("signal_zero_mv = 4.0e+01 mV", "no number"),
])
def test_garbled_values_fail(line, message):
    text = log_text().replace("signal_zero_mv = 4.000000e+01", line)
    with pytest.raises(retention.RetentionError, match=message):
        retention.evaluate(text)


@pytest.mark.parametrize("changes, message", [
    ({"hold_us": -10.0}, "not a positive hold"),
    ({"hold_us": 0.0}, "not a positive hold"),
    ({"required_signal_mv": -1.0}, "required_signal_mv is negative"),
])
def test_impossible_settings_fail(changes, message):
    with pytest.raises(retention.RetentionError, match=message):
        retention.evaluate(log_text(**changes))


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xcol.bl)",
    "ERROR: (internal)  This can't happen",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.0e-05",
])
def test_ngspice_errors_fail(line):
    text = log_text().replace("No. of Data Rows", line + "\nNo. of Data Rows")
    with pytest.raises(retention.RetentionError, match="ngspice error"):
        retention.evaluate(text)


def test_other_printed_figures_are_ignored():
    text = log_text() + "hold_us_other = 3\nsignal = 1\n"
    figures, notes = retention.evaluate(text)
    assert dict(figures)["retention_us"] == pytest.approx(17.5) and notes == []


# as signoff runs it
def test_script_exits_non_zero_with_its_reason(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "difference_grew.txt").read_text())
    done = subprocess.run([sys.executable, "benches/retention.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1 and done.stdout == ""
    assert "did not shrink" in done.stderr


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "failed_read.txt").read_text())
    done = subprocess.run([sys.executable, "benches/retention.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    assert done.stdout == "retention_zero_us = 0\nretention_one_us = 23.75\nretention_us = 0\n"
    assert "retention 0" in done.stderr
