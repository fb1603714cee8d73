"""Corner picking, deck readers, log reading and stops of the sizing flow."""

from pathlib import Path

import pytest

from sizing import __main__ as command
from sizing import flow, geometry, kit, solve, spice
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


def test_weights_from_gate_shifts():
    # +10 mV on the gate of xinp must be undone by -10 mV of split; xcnp's moves it 6.6 mV
    values = {"zero": 0.4, "shifted_in": -9.6, "shifted_cn": -6.2}
    weights = flow.weights_from_trips(values)
    assert weights["weight_in"] == pytest.approx(1.0)
    assert weights["weight_cn"] == pytest.approx(0.66)
    swapped = flow.weights_from_trips({"zero": 0.4, "shifted_in": 10.4, "shifted_cn": 7.0})
    assert swapped["weight_in"] == pytest.approx(-1.0)


def reads(delays):
    values = {}
    for index, delay in enumerate(delays, 1):
        values.update({f"delay_r{index}": delay, f"buffer_r{index}": 0.1e-9, f"core_r{index}": delay / 2,
                       f"output_r{index}": delay / 2 - 0.1e-9, f"reset_r{index}": 0.5e-9 * index,
                       f"tail_r{index}": 1e-9, f"dip_r{index}": 0.01 * index})
    return values


@pytest.mark.parametrize("delays", [[0.7e-9, 0.8e-9, 0.75e-9, 0.9e-9], [0.9e-9, 0.75e-9, 0.8e-9, 0.7e-9]])
def test_read_figures_take_the_worst_read_in_both_orders(delays):
    figures = flow.read_figures(reads(delays), len(delays) + 1)
    assert figures["delay_ns"] == pytest.approx(0.9)
    assert figures["core_ns"] == pytest.approx(0.45)
    assert figures["delay_zero_ns"] == pytest.approx(max(delays[:2]) * 1e9)
    assert figures["reset_ns"] == pytest.approx(2.0)
    assert figures["dip_mv"] == pytest.approx(40.0)


def test_a_read_that_did_not_move_dout_fails():
    with pytest.raises(SizingError, match="did not move DOUT"):
        flow.read_figures(reads([0.7e-9, 5.3e-9]), 3)


def test_a_missing_read_fails():
    values = reads([0.7e-9, 0.8e-9])
    del values["reset_r2"]
    with pytest.raises(KeyError):
        flow.read_figures(values, 3)


class Fixed:
    """A stand-in Column with fixed figures."""

    def __init__(self, **figures):
        self.values = figures

    def figures(self, sizes):
        return self.values


def column(step, full, pair, cross, weight_in, weight_cn):
    return Fixed(step_mv=step, range_mv=full, offset_pair_mv=pair, offset_cn_mv=cross, offset_rest_mv=2.0,
                 weight_in=weight_in, weight_cn=weight_cn)


def test_drift_known_answer():
    columns = {}
    for corner in solve.CORNERS:
        columns[f"{corner}_25"] = column(4.0, 40.0, 4.0, 4.0, 1.0, 0.6)
        columns[f"{corner}_m40"] = column(3.6, 36.0, 4.0, 4.0, 1.0, 0.54)
        columns[f"{corner}_105"] = column(4.2, 42.0, 4.0, 4.0, 1.0, 0.63)
    found = solve.drift_figures(columns, None, 1.0)
    # 2 + 1 + 4 mV of trim drift + 40 mV x 16/36 of the variance x 10 % of weight drift
    assert found["tt"] == pytest.approx(2 + 1 + 4 + 40 * 16 / 36 * 0.1)


def test_stall_needs_infeasible_solves_without_progress():
    assert not flow.stalled([(False, 0.5), (False, 0.5), (False, 0.5)])
    assert flow.stalled([(False, 0.5), (False, 0.5), (False, 0.49), (False, 0.5)])
    assert not flow.stalled([(False, 0.5), (False, 0.4), (False, 0.49), (False, 0.5)])
    assert not flow.stalled([(False, 0.5), (True, 0.5), (False, 0.5), (False, 0.5)])


def test_misses_against_the_budgets(tmp_path):
    sizing = flow.Flow("ss", tmp_path, log=lambda line: None)
    budgets = solve.constraints(sizing.budgets, "ss_m40")
    figures = {}
    for name, where, figure, kind, limit in budgets:
        figures.setdefault(where, {})[figure] = limit * (0.9 if kind == "max" else 1.1)
    assert sizing.misses(figures) == []
    figures["ss_105"]["delay_ns"] = 0.95
    figures["tt_25"]["energy_fj"] = 365.0      # within the 2 % tolerance
    assert [miss[0] for miss in sizing.misses(figures)] == ["delay hot"]


def test_good_log_reads():
    values = spice.parse_log((CASES / "good.log").read_text(), ["vgs_in", "vth_in", "id_in"])
    assert values["vth_in"] == pytest.approx(0.837985)


@pytest.mark.parametrize("case", ["garbled.log", "truncated.log", "failed_measure.log"])
def test_bad_log_fails(case):
    with pytest.raises(spice.SpiceError):
        spice.parse_log((CASES / case).read_text(), ["vgs_in"])


def test_only_a_listed_measure_may_fail():
    text = (CASES / "allowed_failure.log").read_text()
    values = spice.parse_log(text, ["delay_above"], may_fail=["dout_above"])
    assert values["delay_above"] == pytest.approx(5e-9)
    with pytest.raises(spice.SpiceError):
        spice.parse_log(text, ["delay_above"], may_fail=["dout_below"])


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


def test_command_exits_non_zero_on_a_conflict(monkeypatch, tmp_path, capsys):
    def conflicting(self):
        raise SizingError("budgets conflict: test")

    monkeypatch.setattr(flow.Flow, "run", conflicting)
    code = command.main(["--build", str(tmp_path), "--out", str(tmp_path / "sizes.json")])
    assert code == 1
    assert "budgets conflict" in capsys.readouterr().err
    assert not (tmp_path / "sizes.json").exists()


def test_unknown_corner_stops(tmp_path):
    with pytest.raises(SizingError):
        flow.Flow("nocorner", tmp_path)
    assert kit.nominal("ss").name == "ss_m40"
    assert kit.Condition(kit.CORNERS["ff"], 105.0, 1.62).name == "ff_105_1p62v"
