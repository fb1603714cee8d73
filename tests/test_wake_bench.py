import math
import re

import pytest

import stand_in

STUB_DELAY_NS = 0.3
BRIDGES_NS = 0.02
BISECTION_NS = 4.9 / 2**8
SLOW_RISE_NS = 10e3 * 33e-15 * math.log(10) * 1e9


def wake(tmp_path, params, edit=None):
    return stand_in.run("wake.sp", tmp_path, params, edit=edit)


def slow_column(column):
    """Column's TM0 pin on VDD_AO, so that it alone sits at code +1."""
    def edit(name, text):
        if name != "sense_array.spice":
            return text
        return re.sub(rf"(?m)^(xcol{column} .* TS{column}) TM{4 * column} ", r"\1 VDD_AO ", text)
    return edit


@pytest.mark.parametrize("tau_ns", [0.6, 1.0])
def test_worst_release_of_a_known_header(tmp_path, tau_ns):
    run = wake(tmp_path, f"header_tau={tau_ns}n")
    expected = 5 + STUB_DELAY_NS + tau_ns * math.log(10) + BRIDGES_NS
    assert run.figures["wake_ns"] == pytest.approx(expected - BISECTION_NS / 2, abs=BISECTION_NS)
    assert run.errors() == []


@pytest.mark.parametrize("column", [0, 6])
def test_slowest_column_sets_the_read(tmp_path, column):
    base = wake(tmp_path / "base", "header_tau=1n").figures["wake_ns"]
    slow = wake(tmp_path / "slow", "header_tau=1n slow_code=1", slow_column(column)).figures["wake_ns"]
    assert slow - base == pytest.approx(SLOW_RISE_NS, abs=0.02)


def test_column_that_keeps_its_level_is_not_timed(tmp_path):
    base = wake(tmp_path / "base", "header_tau=1n").figures["wake_ns"]
    odd = wake(tmp_path / "odd", "header_tau=1n slow_code=1", slow_column(3)).figures["wake_ns"]
    assert odd == pytest.approx(base, abs=1e-3)


@pytest.mark.parametrize("params, message", [
    ("header_tau=1n wake_glitch=1", "rises to"),
    ("header_tau=1n header_leak=1", "is not low at release"),
    ("header_tau=1n stub_stuck=1", "read 1 is wrong even when released"),
    ("header_tau=1n stub_stuck=2", "read 1 is wrong even when released"),
    ("header_tau=3n", "read 1 is wrong even when released"),
])
def test_no_figure(tmp_path, params, message):
    run = wake(tmp_path, params)
    assert "wake_ns" not in run.figures
    assert message in run.log
    assert run.errors() == []


def test_first_read_inverted_on_every_column(tmp_path):
    base = wake(tmp_path / "base", "header_tau=1n").figures["wake_ns"]
    inverted = wake(tmp_path / "inverted", "header_tau=1n unready_swaps=1")
    assert inverted.figures["wake_ns"] == pytest.approx(base, abs=1e-3)
