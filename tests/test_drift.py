import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import drift  # noqa: E402
import ngspice_tools  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "drift"


def log(name):
    return (CASES / name).read_text()


def test_values_reads_the_printed_figures():
    found = ngspice_tools.values(log("calibrate_good.log"), ["trim_code", "residual_mv"])
    assert found == {"trim_code": -3.0, "residual_mv": pytest.approx(0.1220703125)}


def test_garbled_value_fails():
    with pytest.raises(drift.BenchError, match="cannot read trim_code"):
        ngspice_tools.values(log("garbled.log"), ["trim_code", "residual_mv"])


def test_missing_value_fails():
    with pytest.raises(drift.BenchError, match="no trim_code"):
        ngspice_tools.values(log("no_code.log"), ["trim_code", "residual_mv"])


def test_error_line_fails():
    with pytest.raises(drift.BenchError, match="calibration did not finish"):
        ngspice_tools.check_log(log("no_code.log"))


def fake_runs(monkeypatch, calibrate, held):
    logs = iter([log(calibrate), log(held)])
    monkeypatch.setattr(drift, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(drift, "run", lambda text, folder, name: next(logs))


def test_measure_takes_the_row_temperature_figure(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "calibrate_good.log", "held_good.log")
    figures = drift.measure(".temp 105\n", "cells.spice", tmp_path)
    assert figures == {"trim_code": -3, "residual_25_mv": pytest.approx(0.1220703125), "residual_mv": pytest.approx(2.44140625)}


def test_measure_refuses_another_sample(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "calibrate_good.log", "held_other_sample.log")
    with pytest.raises(drift.BenchError, match="same sample"):
        drift.measure(".temp 105\n", "cells.spice", tmp_path)


def test_measure_needs_a_temperature(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "calibrate_good.log", "held_good.log")
    with pytest.raises(drift.BenchError, match="no temperature"):
        drift.measure(".param vdd=1.8\n", "cells.spice", tmp_path)
