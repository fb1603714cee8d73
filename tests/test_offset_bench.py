import pytest

import stand_in

RESOLUTION_MV = 160 / 2**11


def offset(tmp_path, params):
    return stand_in.run("offset.sp", tmp_path, params, shell=False)


@pytest.mark.parametrize("trip_mv", [23.4, -61.7, 79.0, -79.0])
def test_search_finds_a_known_trip(tmp_path, trip_mv):
    run = offset(tmp_path, f"stub_trip={trip_mv}m")
    assert run.code == 0
    assert run.figures["untrimmed_mv"] == pytest.approx(trip_mv, abs=RESOLUTION_MV)


@pytest.mark.parametrize("params", ["stub_trip=85m", "stub_trip=-85m", "stub_trip=79.99m"])
def test_trip_outside_the_range_gives_no_figure(tmp_path, params):
    run = offset(tmp_path, params)
    assert "untrimmed_mv" not in run.figures
    assert "no trip inside -80 to +80 mV" in run.log
    assert run.errors() == []


@pytest.mark.parametrize("stuck", [1, 2])
def test_stuck_dout_gives_no_figure(tmp_path, stuck):
    run = offset(tmp_path, f"stub_stuck={stuck}")
    assert "untrimmed_mv" not in run.figures
    assert "no trip inside -80 to +80 mV" in run.log
    assert run.errors() == []
