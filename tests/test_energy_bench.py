import pytest

import stand_in

VDD = 1.8
READ_S = 5e-9


def energy(tmp_path, params):
    # level-1 bitline cells give about 70 mV at SAE with their gate at 0.7 V
    return stand_in.run("energy.sp", tmp_path, f"stub_step=1m cell_on=0.7 {params}")


@pytest.fixture(scope="module")
def unloaded(tmp_path_factory):
    return energy(tmp_path_factory.mktemp("unloaded"), "").figures


def test_known_loads(tmp_path, unloaded):
    figures = energy(tmp_path, "vdd_current=100u ao_current=10u sae_load=100k").figures
    assert figures["vdd_fj"] - unloaded["vdd_fj"] == pytest.approx(VDD * 100e-6 * READ_S * 1e15, rel=0.01)
    assert figures["ao_fj"] - unloaded["ao_fj"] == pytest.approx(VDD * 10e-6 * READ_S * 1e15, rel=0.01)
    sae_high_s = 2.15e-9 + 2 * 50e-12 / 3
    assert figures["inputs_fj"] - unloaded["inputs_fj"] == pytest.approx(VDD**2 / 101e3 * sae_high_s * 1e15, rel=0.01)
    assert figures["read_fj"] == pytest.approx(figures["vdd_fj"] + figures["ao_fj"] + figures["inputs_fj"], rel=1e-4)


@pytest.mark.parametrize("code", [-15, 0, 15])
def test_worst_of_the_three_codes(tmp_path, unloaded, code):
    figures = energy(tmp_path, f"heavy_code={code} heavy_current=50u").figures
    assert figures["read_fj"] - unloaded["read_fj"] == pytest.approx(VDD * 50e-6 * READ_S * 1e15, rel=0.01)


@pytest.mark.parametrize("params", ["stub_trip=0.2", "stub_trip=-0.2", "stub_stuck=1", "stub_stuck=2"])
def test_wrong_reads_give_no_figure(tmp_path, params):
    run = energy(tmp_path, params)
    assert "read_fj" not in run.figures
    assert "wrong read: code" in run.log
    assert run.errors() == []


@pytest.mark.parametrize("level", ["0.6", "0.9"])
def test_split_far_from_its_aim_gives_no_figure(tmp_path, level):
    run = stand_in.run("energy.sp", tmp_path, f"stub_step=1m cell_on={level}")
    assert "read_fj" not in run.figures
    assert "is not near 70 mV" in run.log
