import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import leakage_window  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "leakage"


# VDDV charging its decap through the header: 7 nA steady with a 1 uA, 10 ns tail
def settling(time):
    return 7e-9 + 1e-6 * np.exp(-time / 10e-9)


def uneven_time():
    fine = np.linspace(0, 20e-9, 401)
    coarse = np.geomspace(20.5e-9, 300e-9, 60)
    return np.concatenate((fine, coarse))


def test_constant_current_is_its_mean():
    time = uneven_time()
    assert leakage_window.steady_current(time, np.full_like(time, 2e-9)) == pytest.approx(2e-9, rel=1e-9)


def test_trapezoid_on_uneven_steps():
    time = uneven_time()
    ramp = 1e-9 * time / 100e-9
    assert leakage_window.window_mean(time, ramp, 100e-9, 200e-9) == pytest.approx(1.5e-9, rel=1e-9)


def test_settled_window_gives_the_steady_current():
    time = np.linspace(0, 300e-9, 3001)
    exact = 7e-9 + 1e-6 * 10e-9 / 100e-9 * (math.exp(-20) - math.exp(-30))
    assert leakage_window.steady_current(time, settling(time)) == pytest.approx(exact, rel=1e-4)


def test_window_placed_too_early_fails():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(leakage_window.WindowError, match="not steady"):
        leakage_window.steady_current(time, settling(time), windows=((10e-9, 20e-9), (20e-9, 30e-9)))


def test_window_beyond_the_run_fails():
    time = np.linspace(0, 250e-9, 251)
    with pytest.raises(leakage_window.WindowError, match="outside the run"):
        leakage_window.steady_current(time, settling(time))


def test_wrong_sign_fails():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(leakage_window.WindowError, match="wrong sign"):
        leakage_window.steady_current(time, -settling(time))


def test_figures_from_a_written_file():
    found = leakage_window.figures(leakage_window.read_currents(CASES / "steady.txt"))
    assert found == {"gated_na": pytest.approx(7.0, rel=1e-6), "keepers_na": pytest.approx(2.0, rel=1e-6),
                     "pd_inverters_na": pytest.approx(0.5, rel=1e-6), "dout_drivers_na": pytest.approx(4.0, rel=1e-6),
                     "trim_drivers_na": pytest.approx(1.5, rel=1e-6)}


def flat(**currents):
    time = np.linspace(0, 300e-9, 301)
    return {"time": time} | {name: np.full_like(time, value) for name, value in currents.items()}


def test_keeper_current_is_taken_from_vdd_and_counted_as_always_on():
    currents = flat(**{"i(vsupply)": -9e-9, "i(vsupply_ao)": -6e-9, "i(vcells)": 2e-9,
                       "i(vao_gate)": 1e-9, "i(vao_latch)": 2e-9, "i(vao_trim)": 3e-9})
    found = leakage_window.figures(currents)
    assert found["gated_na"] == pytest.approx(7.0)
    assert found["keepers_na"] == pytest.approx(2.0)
    assert (found["pd_inverters_na"], found["dout_drivers_na"], found["trim_drivers_na"]) == pytest.approx((1.0, 2.0, 3.0))


def test_feeds_are_told_apart():
    first = flat(**{"i(vsupply)": -9e-9, "i(vsupply_ao)": -6e-9, "i(vcells)": 2e-9,
                    "i(vao_gate)": 1e-9, "i(vao_latch)": 2e-9, "i(vao_trim)": 3e-9})
    second = first | {"i(vao_gate)": first["i(vao_trim)"], "i(vao_trim)": first["i(vao_gate)"]}
    assert leakage_window.figures(first)["pd_inverters_na"] == pytest.approx(1.0)
    assert leakage_window.figures(second)["pd_inverters_na"] == pytest.approx(3.0)
    assert leakage_window.figures(second)["trim_drivers_na"] == pytest.approx(1.0)


def test_a_load_on_no_feed_fails():
    with pytest.raises(leakage_window.WindowError, match="not on any feed"):
        leakage_window.figures(leakage_window.read_currents(CASES / "unfed_load.txt"))


def test_a_feed_of_the_wrong_sign_fails():
    currents = flat(**{"i(vsupply)": -9e-9, "i(vsupply_ao)": -2e-9, "i(vcells)": 2e-9,
                       "i(vao_gate)": -1e-9, "i(vao_latch)": 2e-9, "i(vao_trim)": 1e-9})
    with pytest.raises(leakage_window.WindowError, match="wrong sign"):
        leakage_window.figures(currents)


def test_logic_figure_from_a_written_file():
    currents = leakage_window.read_currents(CASES / "logic.txt", leakage_window.LOGIC_COLUMNS)
    assert leakage_window.logic_figure(currents) == {"logic_na": pytest.approx(190.0, rel=1e-6)}


def test_logic_figure_takes_the_late_windows():
    time = np.linspace(0, 600e-9, 601)
    # 1 uA while the logic is clocked, up to 350 ns, then 200 nA
    current = np.where(time < 350e-9, -1e-6, -200e-9)
    found = leakage_window.logic_figure({"time": time, "i(vsupply_ao)": current})
    assert found["logic_na"] == pytest.approx(200.0)


def test_logic_run_too_short_fails():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(leakage_window.WindowError, match="outside the run"):
        leakage_window.logic_figure({"time": time, "i(vsupply_ao)": np.full_like(time, -2e-7)})


@pytest.mark.parametrize("coded, case", [(False, "state_reset.txt"), (True, "state_coded.txt")])
def test_state_as_expected_passes(coded, case):
    table = leakage_window.read_currents(CASES / case, leakage_window.LOGIC_STATE_COLUMNS)
    leakage_window.check_state(table, leakage_window.expected_state(coded))


@pytest.mark.parametrize("coded, case", [(True, "state_reset.txt"), (False, "state_coded.txt")])
def test_state_of_the_other_run_fails(coded, case):
    table = leakage_window.read_currents(CASES / case, leakage_window.LOGIC_STATE_COLUMNS)
    with pytest.raises(leakage_window.WindowError, match="not in the state"):
        leakage_window.check_state(table, leakage_window.expected_state(coded))


def test_coded_state_is_minus_15_on_even_and_plus_15_on_odd_columns():
    levels = leakage_window.expected_state(True)
    assert [levels[f"ts{c}"] for c in range(8)] == [1, 0, 1, 0, 1, 0, 1, 0]
    assert all(levels[f"tm{b}"] == 1 for b in range(32))
    assert levels["cal_done"] == 1 and levels["cal"] == 0


@pytest.mark.parametrize("name, level", [("reset_n", 0.0), ("tm7", 1.62), ("ts3", 0.81)])
def test_one_register_off_its_level_fails(name, level):
    table = leakage_window.read_currents(CASES / "state_reset.txt", leakage_window.LOGIC_STATE_COLUMNS)
    table[f"v(xlogic.{name})"] = np.full(2, level)
    with pytest.raises(leakage_window.WindowError, match=name):
        leakage_window.check_state(table, leakage_window.expected_state(False))


def test_state_without_an_output_fails():
    table = leakage_window.read_currents(CASES / "state_reset.txt", leakage_window.LOGIC_STATE_COLUMNS)
    del table["v(xlogic.cal_done)"]
    with pytest.raises(leakage_window.WindowError, match="cal_done"):
        leakage_window.check_state(table, leakage_window.expected_state(False))


def test_currents_file_read_as_a_state_file_fails():
    with pytest.raises(leakage_window.WindowError, match="columns"):
        leakage_window.read_currents(CASES / "logic.txt", leakage_window.LOGIC_STATE_COLUMNS)


def test_always_on_is_the_sum_of_the_groups():
    found = {"keepers_na": 1.0, "pd_inverters_na": 2.0, "dout_drivers_na": 4.0, "trim_drivers_na": 8.0, "logic_na": 16.0}
    assert leakage_window.always_on(found) == pytest.approx(31.0)


def test_always_on_without_the_logic_fails():
    with pytest.raises(leakage_window.WindowError, match="logic_na"):
        leakage_window.always_on({"keepers_na": 1.0, "pd_inverters_na": 2.0, "dout_drivers_na": 4.0, "trim_drivers_na": 8.0})


@pytest.mark.parametrize("case", ["garbled.txt", "not_a_number.txt", "short_row.txt", "no_header.txt", "time_backwards.txt"])
def test_bad_file_fails(case):
    with pytest.raises(leakage_window.WindowError):
        leakage_window.read_currents(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(leakage_window.WindowError, match="missing"):
        leakage_window.read_currents(tmp_path / "leakage_currents.txt")


def test_main_fails_without_its_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert leakage_window.main(["leakage_window.py", "awake"]) == 1
    assert "awake_ao_na" not in capsys.readouterr().out


def test_awake_figures_from_a_written_file():
    currents = leakage_window.read_currents(CASES / "awake.txt", leakage_window.AWAKE_COLUMNS)
    assert leakage_window.awake_figures(currents) == {"awake_ao_na": pytest.approx(50.0), "awake_vdd_na": pytest.approx(1500.0)}


def test_awake_file_read_as_a_leakage_file_fails():
    with pytest.raises(leakage_window.WindowError, match="columns"):
        leakage_window.read_currents(CASES / "awake.txt")


def test_main_prints_the_awake_figures(monkeypatch, tmp_path, capsys):
    (tmp_path / "awake_currents.txt").write_text((CASES / "awake.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert leakage_window.main(["leakage_window.py", "awake"]) == 0
    out = capsys.readouterr().out
    assert "awake_ao_na = 50" in out and "awake_vdd_na = 1500" in out


def test_main_without_the_awake_file_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "leakage_currents.txt").write_text((CASES / "steady.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert leakage_window.main(["leakage_window.py", "awake"]) == 1
    assert "awake_ao_na" not in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [["asleep"], []])
def test_main_refuses_an_unknown_mode(monkeypatch, tmp_path, arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "awake_currents.txt").write_text((CASES / "awake.txt").read_text())
    assert leakage_window.main(["leakage_window.py", *arguments]) == 1
