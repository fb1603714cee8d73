"""Corner picking, log reading and unreachable targets of the sizing flow."""

from pathlib import Path

import pytest

from sizing import __main__ as command
from sizing import flow, geometry, kit, spice
from sizing.solve import SizingError

CASES = Path(__file__).parent / "cases" / "sizing"


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_corner_in_both_orders(order):
    delays = {"tt": 0.61, "ss": 0.93, "ff": 0.47}
    results = {name: delays[name] for name in order}
    assert flow.worst(results, "max") == "ss"
    assert flow.worst(results, "min") == "ff"
    assert flow.miss(results, "max", 0.80) == ("ss", pytest.approx(0.13))
    assert flow.miss(results, "min", 0.50) == ("ff", pytest.approx(0.03))


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        flow.worst({}, "max")


def test_good_log_reads():
    values = spice.parse_log((CASES / "good.log").read_text(), ["vgs_in", "vth_in", "id_in"])
    assert values["vth_in"] == pytest.approx(0.837985)


@pytest.mark.parametrize("case", ["garbled.log", "truncated.log", "failed_measure.log"])
def test_bad_log_fails(case):
    with pytest.raises(spice.SpiceError):
        spice.parse_log((CASES / case).read_text(), ["vgs_in"])


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError):
        spice.parse_log((CASES / "good.log").read_text(), ["vgs_in", "gm_in"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.parse_log(None, ["vgs_in"])
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "absent.dat", 2)


def test_deck_that_ngspice_rejects_fails(tmp_path):
    deck = spice.Deck("broken", ".include /nonexistent/models.spice\nr1 a 0 1k", ["op"], ["x"])
    with pytest.raises(spice.SpiceError):
        spice.run_one(deck, tmp_path)


def test_unreachable_overdrive_stops(tmp_path):
    budgets = dict(flow.BUDGETS, overdrive_min_v=0.9, overdrive_max_v=1.0)
    sizing = flow.Flow("ss", tmp_path, budgets=budgets, log=lambda line: None)
    with pytest.raises(SizingError, match="unreachable"):
        sizing.adjust_overdrive(geometry.START, "adjust")


def test_unreachable_step_window_stops(tmp_path):
    sizing = flow.Flow("ss", tmp_path, log=lambda line: None)
    steps = {condition.name: 3.0 for condition in kit.all_conditions()}
    steps["ff_105"] = 5.4
    steps["ss_m40"] = 2.1
    with pytest.raises(SizingError, match="trim step target unreachable"):
        sizing.check_step_reach(steps)
    steps.update(ff_105=3.3, ss_m40=2.7)
    sizing.check_step_reach(steps)


def test_command_exits_non_zero_on_an_unreachable_target(monkeypatch, tmp_path, capsys):
    def unreachable(self):
        raise SizingError("target unreachable: test")

    monkeypatch.setattr(flow.Flow, "run", unreachable)
    code = command.main(["--build", str(tmp_path), "--out", str(tmp_path / "sizes.json")])
    assert code == 1
    assert "target unreachable" in capsys.readouterr().err
    assert not (tmp_path / "sizes.json").exists()
