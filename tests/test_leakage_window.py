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
    assert found["gated_na"] == pytest.approx(7.0, rel=1e-6)
    assert found["always_on_na"] == pytest.approx(8.0, rel=1e-6)


def test_keeper_current_is_taken_from_vdd_and_given_to_vdd_ao():
    time = np.linspace(0, 300e-9, 301)
    currents = {"time": time, "i(vsupply)": np.full_like(time, -9e-9),
                "i(vsupply_ao)": np.full_like(time, -6e-9), "i(vcells)": np.full_like(time, 2e-9)}
    found = leakage_window.figures(currents)
    assert found == {"gated_na": pytest.approx(7.0), "always_on_na": pytest.approx(8.0),
                     "keeper_na": pytest.approx(2.0)}


@pytest.mark.parametrize("case", ["garbled.txt", "not_a_number.txt", "short_row.txt", "no_header.txt", "time_backwards.txt"])
def test_bad_file_fails(case):
    with pytest.raises(leakage_window.WindowError):
        leakage_window.read_currents(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(leakage_window.WindowError, match="missing"):
        leakage_window.read_currents(tmp_path / "leakage_currents.txt")


def test_main_fails_without_its_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert leakage_window.main(["leakage_window.py"]) == 1
    assert "gated_na" not in capsys.readouterr().out


def test_main_prints_both_figures(monkeypatch, tmp_path, capsys):
    (tmp_path / "leakage_currents.txt").write_text((CASES / "steady.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert leakage_window.main(["leakage_window.py"]) == 0
    out = capsys.readouterr().out
    assert "gated_na = 7" in out and "always_on_na = 8" in out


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


def test_main_refuses_an_unknown_mode(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert leakage_window.main(["leakage_window.py", "asleep"]) == 1
