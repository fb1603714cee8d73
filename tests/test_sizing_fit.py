"""Coefficient fits of the sizing flow against ngspice."""

from pathlib import Path

import numpy as np
import pytest

from sizing import devices, flow, kit, spice

CASES = Path(__file__).parent / "cases" / "sizing"

# the level-1 cards of tests/cases/sizing/level1_card.spice
LEVEL1 = {"n": (60.0, 0.05, 0.5), "p": (20.0, 0.04, 0.6)}   # K in uA/V^2, Ld in um, |Vt| in V


@pytest.fixture(scope="module")
def level1_fits(tmp_path_factory):
    tech = devices.card_technology((CASES / "level1_card.spice").read_text(), "nlevel1", "plevel1", "level1")
    condition = kit.nominal("tt")
    deck = devices.current_deck(condition, tech)
    [(_, tables)] = spice.run([deck], tmp_path_factory.mktemp("level1"))
    return devices.fit_currents(condition, tables)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_level1_current_factor_through_the_flows_fit(level1_fits, kind):
    fit = level1_fits[kind]
    k, ld, vt = LEVEL1[kind]
    assert fit.k == pytest.approx(k, rel=0.01)
    assert fit.ld == pytest.approx(ld, rel=0.05)
    assert fit.vt == pytest.approx([vt] * len(fit.vt), abs=1e-3)
    assert fit.single_k_error < 0.01
    assert fit.law_error(0.15, 4.0) < 0.01
    # the table the equations use gives the card's current at an unfitted length
    current = fit.current(3.0, 0.6, 0.2)
    assert current == pytest.approx(k * 3.0 / (0.6 - 2 * ld) * 0.04, rel=0.01)


def test_square_law_catches_a_doubled_current():
    lengths = [0.5, 1.0, 2.0]
    currents = [60.0 * 10 / (length - 2 * 0.05) * 0.04 for length in lengths]
    k, ld, error = devices.square_law(10.0, lengths, [0.2] * 3, [2 * current for current in currents])
    assert k == pytest.approx(120.0, rel=1e-6)
    assert ld == pytest.approx(0.05, rel=1e-6)
    assert error < 1e-9


def law_fit(errors):
    fit = devices.DeviceFit("n", 1.8, [0.15, 1.0], [0.5, 0.5], 100.0, 0.0, [[100.0] * 9] * 2)
    fit.law_errors = errors
    return fit


@pytest.mark.parametrize("errors", [{0.165: 0.02, 0.62: -0.12, 3.5: 0.3}, {3.5: 0.3, 0.62: -0.12, 0.165: 0.02}])
def test_law_error_is_the_worst_inside_the_lengths(errors):
    fit = law_fit(errors)
    assert fit.law_error(0.15, 2.0) == pytest.approx(0.12)
    assert fit.law_error(0.15, 0.5) == pytest.approx(0.02)


def test_a_law_off_by_more_than_its_bound_stops_the_flow(tmp_path, monkeypatch):
    bad = law_fit({0.2: 0.15})

    class Fit:
        n = bad
        p = law_fit({})
        short_l = 0.038

    monkeypatch.setattr(devices, "fit_conditions", lambda conditions, folder, jobs: {"tt_25": Fit()})
    sizing = flow.Flow("ss", tmp_path, log=lambda line: None)
    with pytest.raises(flow.SizingError, match="off by 15.0 %"):
        sizing.fit_devices()


def test_short_length_known_answer():
    lengths = [0.15, 0.3, 0.5]
    charges = [2.5 * (length - 0.034) for length in lengths]
    slope, short = devices.short_length(lengths, charges)
    assert slope == pytest.approx(2.5)
    assert short == pytest.approx(0.034)
    with pytest.raises(ValueError):
        devices.short_length(lengths, list(reversed(charges)))


def test_header_off_current_against_ngspice(tmp_path):
    fit = devices.fit_leakage(tmp_path / "fit")
    checks = (0.175, 0.27)
    deck = devices.leakage_deck(lengths=checks, width=20.0, name="leak_check")
    [(values, _)] = spice.run([deck], tmp_path / "check")
    for index, length in enumerate(checks):
        measured = values[f"single{index}"] * 1e9
        assert fit.current(20.0, length) == pytest.approx(measured, rel=0.2), length


def test_mismatch_law_is_the_kits():
    nfet = kit.mismatch_law(kit.NFET)
    pfet = kit.mismatch_law(kit.PFET)
    assert nfet.scaled and not pfet.scaled
    # 3.356 mV um over sqrt(1 x 0.15), times the nfet's three geometry factors
    plain = 3.356e-3 / np.sqrt(0.15)
    factors = (0.064 / 0.15 + 0.992) * (0.245 / 1.0 + 0.965) * (0.056 / 0.15 + 0.999)
    assert nfet.sigma_vt(1.0, 0.15) == pytest.approx(plain * factors, rel=1e-3)
    assert pfet.sigma_vt(1.0, 0.15) == pytest.approx(5.856e-3 / np.sqrt(0.15), rel=1e-3)


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError):
        kit.combined("nokit")
