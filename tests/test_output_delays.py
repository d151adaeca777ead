from pathlib import Path

import pytest

from tools.output_delays import ReportError, check_complete, read_report, receiver

REPORT = Path(__file__).resolve().parent / "cases/output_delays/report.log"


def test_delays_count_from_the_launching_edge():
    period, arrivals = read_report(REPORT.read_text())
    assert period == 125.0
    late = arrivals[("derated", "dout[3]", "max")]
    assert late.delay == pytest.approx(1.9814)
    assert late.launch == "rise"
    assert late.bound == 10.0
    early = arrivals[("derated", "dout[3]", "min")]
    assert early.delay == pytest.approx(1.7000)
    assert early.bound is None


def test_done_counts_from_the_falling_edge():
    _, arrivals = read_report(REPORT.read_text())
    late = arrivals[("derated", "done_rise", "max")]
    early = arrivals[("derated", "done_rise", "min")]
    assert (late.launch, early.launch) == ("fall", "fall")
    assert late.delay == pytest.approx(2.1000)
    assert early.delay == pytest.approx(1.9000)


def test_an_output_without_a_path_has_no_delay():
    _, arrivals = read_report(REPORT.read_text())
    assert arrivals[("derated", "up_dummy", "max")] is None
    assert arrivals[("derated", "up_dummy", "min")] is None


def test_a_truncated_report_fails():
    text = REPORT.read_text().replace("             1.7000   data arrival time\n", "")
    with pytest.raises(ReportError, match=r"dout\[3\] min: no data arrival time"):
        read_report(text)


def test_a_report_without_the_period_fails():
    text = REPORT.read_text().replace("clock_period 125.000000\n", "")
    with pytest.raises(ReportError, match="clock period"):
        read_report(text)


def test_a_missing_label_fails():
    _, arrivals = read_report(REPORT.read_text())
    with pytest.raises(ReportError, match="nominal"):
        check_complete({"slow": arrivals, "fast": arrivals})


def test_receiver_setup_and_hold():
    setup, hold = receiver(125.0, 0.45, dout=(1.7, 1.9814), done=(1.9, 2.1))
    assert setup == pytest.approx(56.1686)
    assert hold == pytest.approx(1943.35)


def test_receiver_within_the_bound():
    setup, hold = receiver(125.0, 0.55, dout=(0.0, 10.0), done=(0.0, 10.0))
    assert setup == pytest.approx(58.75)
    assert hold == pytest.approx(1921.25)
