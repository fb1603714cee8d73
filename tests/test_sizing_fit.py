"""Coefficient fits of the sizing flow against ngspice."""

from pathlib import Path

import numpy as np
import pytest

from sizing import devices, kit, spice

CASES = Path(__file__).parent / "cases" / "sizing"
LEVEL1_K = 60.0      # uA/V^2, kp/2 of the case deck
LEVEL1_LD = 0.05     # um
LEVEL1_VT = 0.5


def test_level1_current_factor(tmp_path):
    body = (CASES / "level1_nmos.sp").read_text()
    deck = spice.Deck("level1", body, ["dc vg 0.7 1.2 0.1", "wrdata level1.dat i(vd1) i(vd2) i(vd3) i(vd4)"],
                      [], {"level1.dat": 4})
    _, tables = spice.run_one(deck, tmp_path)
    vgs, rows = tables["level1.dat"]
    currents = np.abs(np.array(rows)) * 1e6
    lengths = [0.5, 1.0, 2.0, 4.0]

    thresholds = [devices.threshold(vgs, currents[:, index]) for index in range(len(lengths))]
    assert thresholds == pytest.approx([LEVEL1_VT] * 4, abs=1e-3)

    row = int(np.argmin(np.abs(np.array(vgs) - 0.9)))
    overdrives = [vgs[row] - vt for vt in thresholds]
    k, ld, error = devices.square_law(10.0, lengths, overdrives, currents[row])
    assert k == pytest.approx(LEVEL1_K, rel=0.01)
    assert ld == pytest.approx(LEVEL1_LD, rel=0.05)
    assert error < 0.01


def test_square_law_catches_a_doubled_current():
    lengths = [0.5, 1.0, 2.0]
    currents = [LEVEL1_K * 10 / (length - 2 * LEVEL1_LD) * 0.04 for length in lengths]
    k, _, _ = devices.square_law(10.0, lengths, [0.2] * 3, [2 * current for current in currents])
    assert k == pytest.approx(2 * LEVEL1_K, rel=1e-6)


def test_header_off_current_against_ngspice(tmp_path):
    fits = devices.fit_leakage(tmp_path / "fit")
    checks = (0.175, 0.27)
    deck = devices.leakage_deck(lengths=checks, width=20.0, name="leak_check")
    [(values, _)] = spice.run([deck], tmp_path / "check")
    for index, length in enumerate(checks):
        for stacked, prefix in ((False, "single"), (True, "stack")):
            measured = values[f"{prefix}{index}"] * 1e9
            predicted = fits[stacked].current(20.0, length)
            assert predicted == pytest.approx(measured, rel=0.2), (prefix, length)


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
