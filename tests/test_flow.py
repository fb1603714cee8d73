import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_slow_corner_takes_the_setup_slack():
    assert figures.worst_slack(case("slow.log"), "slow") == pytest.approx(-2.4043)


def test_fast_corner_takes_the_hold_slack():
    assert figures.worst_slack(case("fast.log"), "fast") == pytest.approx(0.1032)


@pytest.mark.parametrize("name, worst", [("slow.log", -2.4043), ("fast.log", 0.1032)])
def test_worst_slack_in_either_line_order(name, worst):
    lines = case(name).splitlines()
    assert lines[-2].startswith("worst slack max") and lines[-1].startswith("worst slack min")
    swapped = "\n".join(lines[:-2] + [lines[-1], lines[-2]]) + "\n"
    assert figures.worst_slack(swapped, name) == pytest.approx(worst)


def test_garbled_slack_fails():
    with pytest.raises(figures.FlowError, match="cannot read worst max slack"):
        figures.worst_slack(case("garbled.log"), "garbled")


def test_unconstrained_design_fails():
    with pytest.raises(figures.FlowError, match="no path is timed"):
        figures.worst_slack(case("unconstrained.log"), "unconstrained")


def test_crashed_timing_run_fails():
    with pytest.raises(figures.FlowError, match="STA-0164"):
        figures.worst_slack(case("crashed.log"), "crashed")


def test_missing_hold_slack_fails():
    text = "".join(line for line in case("fast.log").splitlines(True) if "slack min" not in line)
    with pytest.raises(figures.FlowError, match="no worst min slack"):
        figures.worst_slack(text, "fast")


def test_repeated_slack_line_fails():
    text = case("fast.log") + "worst slack min 0.5000\n"
    with pytest.raises(figures.FlowError, match="more than one worst min slack"):
        figures.worst_slack(text, "fast")


def test_clean_route():
    assert figures.route_violations(case("route_clean.log"), case("drc_clean.rpt"), "route") == 0


def test_moved_cell_counts_every_violation():
    assert figures.route_violations(case("route_moved_cell.log"), case("drc_moved_cell.rpt"), "route") == 4


def test_markers_and_report_must_agree():
    with pytest.raises(figures.FlowError, match="0 markers but 4 violations"):
        figures.route_violations(case("route_clean.log"), case("drc_moved_cell.rpt"), "route")


def test_route_check_that_stopped_early_fails():
    with pytest.raises(figures.FlowError, match="found 0"):
        figures.route_violations(case("route_truncated.log"), case("drc_clean.rpt"), "route")


def arguments(**names):
    files = {"slow": "slow.log", "fast": "fast.log", "route": "route_clean.log", "drc": "drc_clean.rpt"}
    files.update(names)
    return [item for key, name in files.items() for item in (f"--{key}", str(CASES / name))]


def test_main_prints_the_three_figures(capsys):
    assert figures.main(arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "slack_slow_ns = -2.4043",
        "slack_fast_ns = 0.1032",
    ]


def test_main_fails_without_a_report(capsys):
    assert figures.main(arguments(fast="no_such.log")) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_main_prints_nothing_on_a_crash(capsys):
    assert figures.main(arguments(slow="crashed.log")) == 1
    assert capsys.readouterr().out == ""
