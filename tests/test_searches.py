"""Known answers of the benches' in-deck searches, with a comparator of known trip in place of the column."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
from ngspice_tools import BenchError, deck, run, values  # noqa: E402

STAND_IN = ROOT / "tests" / "cases" / "comparator_column.spice"
STAND_IN_PARAMETERS = ".param stub_trip=0 stub_step=3m stub_stuck=0 stub_delay=300p"
SEARCH_STEP_MV = 0.0625


def stand_in(folder, trip_mv=0.0, step_mv=3.0, stuck=0, delay_ps=300):
    text = STAND_IN.read_text()
    assert STAND_IN_PARAMETERS in text
    path = folder / "column.spice"
    path.write_text(text.replace(STAND_IN_PARAMETERS, f".param stub_trip={trip_mv}m stub_step={step_mv}m "
                                                      f"stub_stuck={stuck} stub_delay={delay_ps}p"))
    return path


def header(temp=25):
    return f".param vdd=1.8\n.param vdd_ao=1.8\n.temp {temp}\n"


def netlist(folder):
    path = folder / "cells.spice"
    path.write_text("* the stand-in needs no cells\n")
    return path


def simulate(bench, folder, column, extra=""):
    text = deck(ROOT / "benches" / bench, header(), netlist(folder), folder, extra, column)
    return run(text, folder, bench.split(".")[0])


# Calibration by the logic, then the residual search about the forced split

@pytest.mark.parametrize("trip_mv, step_mv, code", [(-21.7, 3.0, 7), (13.9, 3.4, -4), (-2.9, 3.4, 1), (46.0, 3.0, -15)])
def test_calibration_takes_the_nearest_code(tmp_path, trip_mv, step_mv, code):
    found = values(simulate("trim_residual.sp", tmp_path, stand_in(tmp_path, trip_mv, step_mv)),
                   ["trim_code", "trip_mv", "residual_mv"])
    assert found["trim_code"] == code
    assert found["trip_mv"] == pytest.approx(trip_mv + code * step_mv, abs=SEARCH_STEP_MV)
    assert found["residual_mv"] == pytest.approx(abs(trip_mv + code * step_mv), abs=SEARCH_STEP_MV)


@pytest.mark.parametrize("forced_mv, code", [(40.0, 13), (-40.0, -14)])
def test_calibration_on_a_forced_split(tmp_path, forced_mv, code):
    found = values(simulate("trim_residual.sp", tmp_path, stand_in(tmp_path, 1.3),
                            f".param forced_split={forced_mv / 1000}"), ["trim_code", "trip_mv", "residual_mv"])
    assert found["trim_code"] == code
    assert found["trip_mv"] == pytest.approx(1.3 + 3.0 * code, abs=SEARCH_STEP_MV)
    assert found["residual_mv"] == pytest.approx(abs(1.3 + 3.0 * code - forced_mv), abs=SEARCH_STEP_MV)


@pytest.mark.parametrize("stuck", [1, 2])
def test_calibration_with_a_stuck_dout_gives_no_figure(tmp_path, stuck):
    with pytest.raises(BenchError, match="exited with 1"):
        simulate("trim_residual.sp", tmp_path, stand_in(tmp_path, -21.7, stuck=stuck))
    log = (tmp_path / "trim_residual.log").read_text()
    assert "one answer only" in log
    assert not re.search(r"(?m)^residual_mv", log)


def test_calibration_takes_a_late_dout(tmp_path):
    # DOUT 2.7 ns after SAE reaches the logic after the edge that should take it
    found = values(simulate("trim_residual.sp", tmp_path, stand_in(tmp_path, -21.7, delay_ps=2700)), ["trim_code"])
    assert found["trim_code"] == 7


# Held code

def test_held_code_finds_the_trip(tmp_path):
    found = values(simulate("held_code.sp", tmp_path, stand_in(tmp_path, -21.7), ".param trim_code=7"), ["held_mv"])
    assert found["held_mv"] == pytest.approx(-0.7, abs=0.05)


def test_held_code_checks_the_calibration_trip(tmp_path):
    extra = (".param trim_code=-4 search_center=0.01 search_span=0.016 search_steps=9\n"
             ".param check_split=0.0003 check_margin=0.00025")
    found = values(simulate("held_code.sp", tmp_path, stand_in(tmp_path, 13.9, 3.4), extra), ["held_mv"])
    assert found["held_mv"] == pytest.approx(0.3, abs=SEARCH_STEP_MV)


def test_held_code_refuses_another_trip(tmp_path):
    extra = ".param trim_code=-4 check_split=0.0009 check_margin=0.00025"
    with pytest.raises(BenchError, match="exited with 1"):
        simulate("held_code.sp", tmp_path, stand_in(tmp_path, 13.9, 3.4), extra)
    assert "did not simulate the same sample" in (tmp_path / "held_code.log").read_text()


@pytest.mark.parametrize("stuck", [1, 2])
def test_held_code_with_a_stuck_dout_gives_no_figure(tmp_path, stuck):
    with pytest.raises(BenchError, match="exited with 1"):
        simulate("held_code.sp", tmp_path, stand_in(tmp_path, -21.7, stuck=stuck), ".param trim_code=7")
    assert not re.search(r"(?m)^held_mv", (tmp_path / "held_code.log").read_text())


# Small-input resolve delay

@pytest.mark.parametrize("trip_mv, delay_ps", [(2.5, 300), (-12.5, 600)])
def test_small_input_delay(tmp_path, trip_mv, delay_ps):
    found = values(simulate("small_input.sp", tmp_path, stand_in(tmp_path, trip_mv, delay_ps=delay_ps)),
                   ["trip_mv", "rise_ns", "fall_ns"])
    assert found["trip_mv"] == pytest.approx(trip_mv, abs=0.01)
    assert found["rise_ns"] == pytest.approx(delay_ps / 1000, abs=0.03)
    assert found["fall_ns"] == pytest.approx(delay_ps / 1000, abs=0.03)


@pytest.mark.parametrize("stuck", [1, 2])
def test_small_input_with_a_stuck_dout_gives_no_figure(tmp_path, stuck):
    with pytest.raises(BenchError, match="exited with 1"):
        simulate("small_input.sp", tmp_path, stand_in(tmp_path, stuck=stuck))
    assert not re.search(r"(?m)^rise_ns", (tmp_path / "small_input.log").read_text())


# Drift bench end to end: calibration at 25 C whatever the row's temperature

def temperatures(folder, names):
    return {name: re.findall(r"(?m)^\.temp\s+(\S+)", (folder / f"{name}.sp").read_text()) for name in names}


def test_drift_calibrates_at_25_c(tmp_path):
    figures = drift.measure(header(105), netlist(tmp_path), tmp_path, stand_in(tmp_path, -21.7))
    assert figures["trim_code"] == 7
    assert figures["residual_mv"] == pytest.approx(0.7, abs=SEARCH_STEP_MV)
    assert temperatures(tmp_path, ["calibrate", "held"]) == {"calibrate": ["25"], "held": ["105"]}


@pytest.mark.parametrize("trip_mv, worse", [(1.3, "plus"), (-1.3, "minus")])
def test_drift_forced_takes_the_worse_sign(tmp_path, trip_mv, worse):
    figures = drift.measure_forced(header(-40), netlist(tmp_path), tmp_path, stand_in(tmp_path, trip_mv))
    better = {"plus": "minus", "minus": "plus"}[worse]
    assert abs(figures[f"forced_{worse}_mv"]) == pytest.approx(0.85 * (45 + 1.3), abs=0.1)
    assert abs(figures[f"forced_{better}_mv"]) == pytest.approx(0.85 * (45 - 1.3), abs=0.1)
    assert figures[f"trim_code_{worse}"] == (13 if worse == "plus" else -13)
    assert abs(figures[f"residual_{worse}_mv"]) == pytest.approx(40.3 - 0.85 * 46.3, abs=0.1)
    assert abs(figures[f"residual_{better}_mv"]) == pytest.approx(37.7 - 0.85 * 43.7, abs=0.1)
    assert figures["residual_mv"] == abs(figures[f"residual_{worse}_mv"])
    assert temperatures(tmp_path, ["range_plus", "range_minus", "calibrate_plus", "calibrate_minus",
                                   "held_plus", "held_minus"]) == {
        "range_plus": ["25"], "range_minus": ["25"], "calibrate_plus": ["25"], "calibrate_minus": ["25"],
        "held_plus": ["-40"], "held_minus": ["-40"]}
