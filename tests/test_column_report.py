"""Results table of the column benches, on small run folders written by the test."""

import pytest

from benches.column_report import ReportError, figures, report

READ = """Circuit: * read
access_ns = 4.5
access_ns = 6.25
bitline_ratio = 11.5
energy_fj = 150
energy_fj = 140
signal_zero_mv = 106
signal_one_mv = 98
signal_idle_zero_read_mv = 114
signal_idle_one_read_mv = 66
dummy_zero_mv = 304
dummy_one_mv = 281
precharged_zero_mv = 669
one_cell            =  6.590000e-01 at=  2.031000e-05
"""
POST = "retention_zero_us = 226.4\nretention_one_us = 384.1\nretention_us = 226.4\n"


def margin_log(margin):
    return (f"margin_mv = {margin}\noffset_mv = {margin - 90}\nsignal_zero_mv = 106\n"
            f"signal_one_mv = 97\ndummy_mv = 341\n")


def run_folder(tmp_path, read=READ, post=POST, margins=(90.0, 100.0)):
    spec = tmp_path / "spec"
    for corner in ("tt", "ss_cold", "ff_hot"):
        (spec / "read" / corner).mkdir(parents=True)
        (spec / "read" / corner / "run.log").write_text(read)
        (spec / "retention" / f"{corner}_temp_85").mkdir(parents=True)
        (spec / "retention" / f"{corner}_temp_85" / "post.log").write_text(post)
    for number, margin in enumerate(margins, 1):
        (spec / "margin" / f"tt_sample_{number}").mkdir(parents=True)
        (spec / "margin" / f"tt_sample_{number}" / "run.log").write_text(margin_log(margin))
    return tmp_path


def test_table_takes_the_worst_access_and_energy(tmp_path):
    text = report(run_folder(tmp_path))
    assert "| tt | 6.25 ns | 11.50 | 150 fJ | 106 / 98 mV |" in text
    assert "| 659 mV | 226 / 384 us |" in text


def test_margin_bound_is_mean_less_three_sigma(tmp_path):
    # mean 95, sigma of 90 and 100 is 7.071
    text = report(run_folder(tmp_path, margins=(90.0, 100.0)))
    assert "| margin, mean less 3 sigma (the row's figure) | 73.8 | |" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ReportError, match="No such file"):
        report(tmp_path / "absent")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ReportError, match="no figure bitline_ratio"):
        report(run_folder(tmp_path, read=READ.replace("bitline_ratio = 11.5\n", "")))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        report(run_folder(tmp_path, read=READ.replace("bitline_ratio = 11.5", "bitline_ratio = 11.5.2")))


def test_figure_that_is_not_finite_fails(tmp_path):
    with pytest.raises(ReportError, match="not finite"):
        report(run_folder(tmp_path, post=POST.replace("226.4\nretention_one", "nan\nretention_one")))


def test_one_margin_sample_is_too_few(tmp_path):
    with pytest.raises(ReportError, match="fewer than two"):
        report(run_folder(tmp_path, margins=(90.0,)))


def test_margin_printed_twice_in_a_sample_fails(tmp_path):
    folder = run_folder(tmp_path)
    log = folder / "spec" / "margin" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text() + "margin_mv = 80\n")
    with pytest.raises(ReportError, match="printed 2 times"):
        report(folder)


def test_figures_reads_meas_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("one_cell            =  6.590000e-01 at=  2.031000e-05\nUsing KLU as Direct Linear Solver\n")
    assert figures(log) == {"one_cell": [0.659]}
