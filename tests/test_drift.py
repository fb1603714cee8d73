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
    found = ngspice_tools.values(log("calibrate_good.log"), ["trim_code", "trip_mv"])
    assert found == {"trim_code": -3.0, "trip_mv": pytest.approx(-0.125)}


def test_garbled_value_fails():
    with pytest.raises(drift.BenchError, match="cannot read trim_code"):
        ngspice_tools.values(log("garbled.log"), ["trim_code", "trip_mv"])


def test_missing_value_fails():
    with pytest.raises(drift.BenchError, match="no trim_code"):
        ngspice_tools.values(log("no_code.log"), ["trim_code", "trip_mv"])


def test_error_line_fails():
    with pytest.raises(drift.BenchError, match="calibration did not finish"):
        ngspice_tools.check_log(log("no_code.log"))


def fake_runs(monkeypatch, *names):
    decks, logs = [], iter(names)
    monkeypatch.setattr(drift, "deck", lambda source, header, *args: decks.append((source.name, header)) or "")
    monkeypatch.setattr(drift, "run", lambda text, folder, name: log(next(logs)))
    return decks


def test_measure_takes_the_row_temperature_figure(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, "calibrate_good.log", "held_good.log")
    figures = drift.measure(".temp 105\n", "cells.spice", tmp_path)
    assert figures == {"trim_code": -3, "residual_25_mv": pytest.approx(0.125), "residual_mv": pytest.approx(2.4375)}
    assert decks == [("trim_residual.sp", ".temp 25\n"), ("held_code.sp", ".temp 105\n")]


def test_measure_needs_a_temperature(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "calibrate_good.log", "held_good.log")
    with pytest.raises(drift.BenchError, match="no temperature"):
        drift.measure(".param vdd=1.8\n", "cells.spice", tmp_path)


def test_every_temperature_line_goes_to_25_c():
    assert drift.at_25(".temp -40\n.param vdd=1.62\n.temp -40.0\n") == ".temp 25\n.param vdd=1.62\n.temp 25\n"
