import re

import pytest

import stand_in

RESOLUTION_MV = 200 / 2**12
STEP_MV = 3
SLOW_NS = 0.69 * 10e3 * 30e-15 * 1e9


def resolve(tmp_path, params):
    return stand_in.run("resolve.sp", tmp_path, params)


def trips(log):
    return {int(match[1]): float(match[2]) for match in re.finditer(r"(?m)^code (-?\d+) trip (\S+) mV", log)}


def test_trip_at_each_code(tmp_path):
    run = resolve(tmp_path, "stub_trip=12.3m")
    expected = {code: 12.3 + STEP_MV * code for code in (-15, 0, 15)}
    assert trips(run.log) == pytest.approx(expected, abs=RESOLUTION_MV)
    assert run.figures["wrong_reads"] == 0


@pytest.mark.parametrize("delay_ns", [0.3, 0.6])
def test_known_delay(tmp_path, delay_ns):
    run = resolve(tmp_path, f"stub_trip=12.3m stub_delay={delay_ns}n")
    assert run.figures["delay_ns"] == pytest.approx(delay_ns, abs=0.015)


@pytest.mark.parametrize("params", ["slow_code=-15", "slow_code=0", "slow_code=15", "slow_edge=1", "slow_edge=2"])
def test_worst_of_codes_and_edges(tmp_path, params):
    run = resolve(tmp_path, f"stub_trip=-7m {params}")
    assert run.figures["delay_ns"] == pytest.approx(0.3 + SLOW_NS, abs=0.015)


def test_trip_beyond_the_range_at_one_code_gives_no_delay(tmp_path):
    run = resolve(tmp_path, "stub_trip=70m")
    assert "delay_ns" not in run.figures
    assert "code 15: no trip inside -100 to +100 mV: 0 reads at 1, 12 at 0" in run.log
    assert "code 0: no trip" not in run.log
    assert run.errors() == []


@pytest.mark.parametrize("stuck", [1, 2])
def test_stuck_dout_gives_no_delay(tmp_path, stuck):
    run = resolve(tmp_path, f"stub_stuck={stuck}")
    assert "delay_ns" not in run.figures
    assert run.figures["wrong_reads"] > 0
    assert run.errors() == []
