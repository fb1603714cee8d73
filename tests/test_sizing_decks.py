"""The flow's netlists from the block files, and the trip search of its decks."""

import importlib.util
from pathlib import Path

import pytest

from sizing import decks, flow, geometry, kit, netlist, spice

ROOT = Path(__file__).resolve().parent.parent


def trim_script():
    spec = importlib.util.spec_from_file_location("trim_array_script", ROOT / "design" / "trim_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_weight_law_is_the_one_trim_array_draws():
    script = trim_script()
    lengths, half_p, half_q = netlist.weight_lengths(script.UNIT_L, script.SHORT_L)
    assert lengths == script.WEIGHT_L[:3]
    assert script.WEIGHT_L[3] == lengths[2]
    assert (half_p, half_q) == (script.HALF_L, script.UNIT_L)


def test_weight_law_known_answer():
    lengths, half_p, half_q = netlist.weight_lengths(0.2, 0.04)
    assert lengths == [0.2, 0.36, 0.68]
    assert (half_p, half_q) == (0.28, 0.2)


def test_every_sized_device_is_in_the_block_files():
    texts = netlist.blocks(geometry.START)
    assert "xtail tail saei VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29" in texts["sa_latch"]
    assert "xwp2 dp2 TP dp2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5" in texts["trim_array"]


def test_resize_puts_in_sizes_and_junctions():
    text = "xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reason\n"
    out = netlist.resize(text, {"xa": {"w": 2.0, "l": 0.3}})
    assert "w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reason" in out


def test_resize_stops_on_a_missing_or_repeated_device():
    text = "xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    with pytest.raises(netlist.NetlistError):
        netlist.resize(text, {"xb": {"w": 2.0, "l": 0.3}})
    with pytest.raises(netlist.NetlistError):
        netlist.resize(text + text, {"xa": {"w": 2.0, "l": 0.3}})
    with pytest.raises(netlist.NetlistError):
        netlist.resize("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", {"xa": {"w": 2.0, "l": 0.3}})


def test_flattened_latch_has_its_probes():
    text = netlist.latch_flat(geometry.START, [("xcnp", 1)])
    assert ".subckt sa_latch" not in text
    assert "vshift_xcnp xcnp_probe Y 0\nxcnp X xcnp_probe TP " in text
    with pytest.raises(netlist.NetlistError):
        netlist.flattened("r1 a b 1k\n", "sa_latch")


def test_code_levels():
    assert decks.code_levels(15, 1.8) == (0.0, [1.8] * 4)
    assert decks.code_levels(-5, 1.8) == (1.8, [1.8, 0.0, 1.8, 0.0])
    assert decks.code_levels(0, 1.8) == (0.0, [0.0] * 4)
    with pytest.raises(ValueError):
        decks.code_levels(16, 1.8)


CASES = ROOT / "tests" / "cases" / "sizing"


@pytest.fixture
def standin(monkeypatch):
    text = (CASES / "trip_standin.spice").read_text()
    monkeypatch.setattr(decks, "_sense_path", lambda sizes, condition, probes: text)


@pytest.mark.parametrize("guesses", [(0.4e-3, 40e-3, -5e-3), (10e-3, 20e-3, 3e-3)])
def test_trip_search_finds_a_known_trip(tmp_path, standin, guesses):
    zero, full, shifted = guesses
    deck = decks.trip(geometry.START, kit.nominal("tt"), [
        ("zero", 0, False, {}, zero), ("full", 15, False, {}, full), ("minus", -3, False, {}, full),
        ("shifted_cn", 0, False, {"xcnp": 0.01}, shifted), ("shifted_in", 0, False, {"xinp": 0.01}, shifted)])
    [(values, _)] = spice.run([deck], tmp_path)
    assert values["fails"] == 0
    assert values["zero"] == pytest.approx(3.7, abs=0.02)
    assert values["full"] == pytest.approx(3.7 + 37.5, abs=0.05)
    assert values["minus"] == pytest.approx(3.7 - 7.5, abs=0.05)
    weights = flow.weights_from_trips(values)
    assert weights == pytest.approx({"weight_in": 1.0, "weight_cn": 0.5}, abs=0.005)


def test_trip_search_reports_a_lost_bracket(tmp_path, standin):
    # the search walks its bracket outward twice by three spans and then gives up
    deck = decks.trip(geometry.START, kit.nominal("tt"), [("far", 0, False, {"xinp": 0.5}, 40e-3)])
    [(values, _)] = spice.run([deck], tmp_path)
    assert values["fails"] >= 100


def test_trip_search_on_the_kit(tmp_path):
    # the real sense path: code +15 (units on TP) needs a positive split, and the pair's weight is
    # a little below one because the mux passes part of the kickback
    deck = decks.trip(geometry.START, kit.nominal("tt"), [
        ("zero", 0, False, {}, 0.4e-3), ("shifted_in", 0, False, {"xinp": 0.01}, -9.6e-3),
        ("full", 15, False, {}, 40e-3)])
    [(values, _)] = spice.run([deck], tmp_path)
    assert values["fails"] == 0
    assert 0.85 < -(values["shifted_in"] - values["zero"]) / 10 < 1.0
    assert 20.0 < values["full"] - values["zero"] < 80.0
