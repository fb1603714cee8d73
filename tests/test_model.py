"""Known answers of the column's model: its laws, trim transfer, delay, fits, noise and the resolve reads."""

import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

import stand_in
from model import column, decks, resolve
from model.column import ModelError, Parameters
from sizing import equations, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import column_model  # noqa: E402

UNIT = 0.33      # fF of one trim unit, about the drawn one
SLOW_NS = 0.69 * 10e3 * 30e-15 * 1e9


def parameters(**changes):
    """A column of round numbers, binary weights of UNIT on both sides, a half unit on CAL."""
    values = dict(vdd=1.8, i_tail=250.0, current_per_gm=0.12, c_tail=20.0, c_x=10.0, c_tp=10.0, c_tq=10.0,
                  steps_tp=[UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT], steps_tq=[UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT],
                  cal_tp=1.5 * UNIT, cal_tq=UNIT, tail_drop=0.6, tp_drop=0.9, x_drop=0.8, tau=0.075,
                  buffer={"rise": 0.1, "fall": 0.1}, output={"rise": 0.2, "fall": 0.3})
    values.update(changes)
    return Parameters(**values)


# laws shared with the sizing flow

def test_integration_takes_half_the_tail_current_a_side():
    # tail: 20 fF x 0.6 V / 250 uA; sides: (10 x 0.9 + 20 x 0.8) fC / 125 uA
    assert equations.integration_time(20, 0.6, 250, 10, 10, 0.9, 0.8) == pytest.approx(0.048 + 0.2)


def test_imbalance_and_its_limit():
    # 1000 uA/V x 50 mV x 0.2 ns over 20 fF
    assert equations.imbalance(1000, 0.05, 0.2, 10, 10, 0.9) == pytest.approx(0.5)
    assert equations.imbalance(1000, 0.5, 0.2, 10, 10, 0.9) == 0.9


def test_regeneration_grows_from_the_imbalance_and_slews_on_the_whole_tail():
    # 75 ps x ln(1.8 / 0.18) plus 20 fF x (0.9 - 0.8) V / 250 uA
    expected = 0.075 * math.log(10) + 0.008
    assert equations.regeneration_time(0.075, 0.18, 1.8, 10, 10, 0.8, 250) == pytest.approx(expected)


def test_trim_shift_and_its_sign():
    assert equations.trim_shift(0.12, 11, 10) == pytest.approx(2 * 0.12 / 21)
    assert equations.trim_shift(0.12, 10, 11) == pytest.approx(-2 * 0.12 / 21)


def test_trim_shift_counts_the_charge_of_x():
    # charges 11 x 1.7 + 10 x 0.8 = 26.7 and 10 x 1.7 + 8 = 25 fC
    assert equations.trim_shift(0.12, 11, 10, 10, 0.9, 0.8) == pytest.approx(2 * 0.12 * 1.7 / 51.7)
    assert equations.trim_shift(0.12, 10, 11, 10, 0.9, 0.8) == pytest.approx(-2 * 0.12 * 1.7 / 51.7)


# trim transfer

def test_transfer_rises_with_the_code_and_is_zero_at_zero():
    rows = column.transfer(parameters())
    assert [code for code, _, _ in rows] == list(range(-15, 16))
    trims = {code: trim for code, trim, _ in rows}
    assert trims[0] == 0
    # charges (10 + 15 UNIT) x 1.7 + 10 x 0.8 and 10 x 1.7 + 10 x 0.8
    assert trims[15] == pytest.approx(2 * 0.12 * 15 * UNIT * 1.7 / (50 + 15 * UNIT * 1.7) * 1e3)
    assert trims[-15] == pytest.approx(-trims[15])
    assert all(b > a for a, b in zip(list(trims.values()), list(trims.values())[1:]))


def test_cal_adds_half_a_step():
    rows = column.transfer(parameters())
    step = rows[16][1] - rows[15][1]
    assert rows[15][2] == pytest.approx(step / 2, rel=0.03)
    swapped = column.transfer(parameters(cal_tp=UNIT, cal_tq=1.5 * UNIT))
    assert swapped[15][2] == pytest.approx(-step / 2, rel=0.03)


def test_steps_of_a_binary_trim():
    # A unit far below the node keeps the law's compression at the ends under 0.1 %.
    small = 0.01
    weights = [small, 2 * small, 4 * small, 8 * small]
    figures = column.step_figures(column.transfer(parameters(steps_tp=weights, steps_tq=weights)))
    assert figures["largest_step_steps"] == pytest.approx(1.0, abs=0.01)
    assert figures["smallest_step_steps"] == pytest.approx(1.0, abs=0.01)
    assert figures["step_mv"] == pytest.approx(2 * 0.12 * small * 1.7 / 50 * 1e3, rel=0.01)


def test_compression_at_the_ends_of_the_range():
    figures = column.step_figures(column.transfer(parameters()))
    # the step at code 0 against the mean of codes -15 to 15
    middle = 2 * 0.12 * UNIT * 1.7 / (50 + UNIT * 1.7)
    mean = 2 * 2 * 0.12 * 15 * UNIT * 1.7 / (50 + 15 * UNIT * 1.7) / 30
    assert figures["largest_step_steps"] == pytest.approx(middle / mean, rel=1e-6)


def test_bit_one_a_unit_short_gives_a_double_and_a_missing_step():
    small = 0.01
    weights = [small, small, 4 * small, 8 * small]
    figures = column.step_figures(column.transfer(parameters(steps_tp=weights, steps_tq=weights)))
    assert figures["largest_step_steps"] == pytest.approx(2 / (14 / 15), abs=0.01)
    assert figures["smallest_step_steps"] == pytest.approx(0, abs=1e-9)


def test_residual_is_half_the_largest_step():
    rows = [(0, 0.0, 0.0), (1, 3.0, 1.5), (2, 8.0, 1.5), (3, 10.0, 1.5)]
    assert column.residual_mv(rows) == pytest.approx(2.5)
    assert column.residual_mv(list(reversed(rows))) == pytest.approx(2.5)


def test_a_falling_transfer_fails():
    rows = [(code, -3.0 * code, 1.5) for code in range(-15, 16)]
    with pytest.raises(ModelError):
        column.step_figures(rows)


def test_codes_beyond_the_range_fail():
    with pytest.raises(ModelError):
        column.trip_mv(parameters(), 16)


# delay

def test_delay_of_one_read_by_hand():
    p = parameters()
    t_int = 0.048 + (10 * 0.9 + 20 * 0.8) / 125
    gm = 125 / 0.12
    start = min(gm * 0.05 * t_int / 20, 0.9)
    regen = 0.075 * math.log(1.8 / start) + 20 * 0.1 / 250
    assert column.delay(p, 0, 1) == pytest.approx(0.1 + t_int + regen + 0.2)
    assert column.delay(p, 0, 0) == pytest.approx(0.1 + t_int + regen + 0.3)


def test_the_weighted_side_is_slower_only_when_it_wins():
    p = parameters()
    assert column.delay(p, 15, 1) > column.delay(p, 0, 1)
    assert column.delay(p, 15, 0) == pytest.approx(column.delay(p, 0, 0))
    assert column.delay(p, -15, 0) > column.delay(p, 0, 0)
    assert column.delay(p, -15, 1) == pytest.approx(column.delay(p, 0, 1))


@pytest.mark.parametrize("order", [1, -1])
def test_delay_error_takes_the_worst_case_in_either_order(order):
    transistor = {(-15, 0): 1.0, (-15, 1): 0.8, (0, 0): 0.9, (0, 1): 0.7, (15, 0): 1.0, (15, 1): 0.8}
    model = dict(transistor)
    model[(0, 1)] = 0.7 * 0.88
    model[(15, 0)] = 1.0 * 1.05
    model = dict(sorted(model.items(), reverse=order < 0))
    error, worst, errors = column.delay_error_pct(model, transistor)
    assert error == pytest.approx(12.0)
    assert worst == (0, 1)
    assert errors[(15, 0)] == pytest.approx(5.0)


def test_delay_error_needs_the_same_cases():
    transistor = {(0, 0): 1.0, (0, 1): 0.8}
    with pytest.raises(ModelError):
        column.delay_error_pct({(0, 0): 1.0}, transistor)
    with pytest.raises(ModelError):
        column.delay_error_pct({}, {})


# regeneration time constant

def growth(tau=0.075, start=1e-4):
    times = np.arange(0, 1.5, 0.002)
    wiggle = 0.01 * np.sin(times * 60) * (times < 0.3)
    return times, start * np.exp(times / tau) * np.sign(np.sin(1.0)) + wiggle


def test_tau_of_an_exponential_behind_wiggles():
    times, difference = growth()
    assert column.fit_tau(times, difference) == pytest.approx(0.075, rel=0.01)
    assert column.fit_tau(times, -difference) == pytest.approx(0.075, rel=0.01)


def test_tau_of_a_difference_that_never_grows_fails():
    times = np.arange(0, 1, 0.01)
    with pytest.raises(ModelError):
        column.fit_tau(times, 0.01 * np.ones_like(times))
    with pytest.raises(ModelError):
        column.fit_tau(times, 0.5 * np.exp(-times / 0.1))


# noise, an estimate

def test_white_noise_through_the_integrator():
    frequencies = np.logspace(3, 13, 4001)
    density = np.full_like(frequencies, 7e-9)
    window = 0.2e-9
    assert column.noise_rms(frequencies, density, window) == pytest.approx(7e-9 * math.sqrt(1 / (2 * window)),
                                                                            rel=0.02)


def test_a_garbled_spectrum_fails():
    with pytest.raises(ModelError):
        column.noise_rms([1e3, 1e3, 1e4], [1e-8, 1e-8, 1e-8], 1e-9)
    with pytest.raises(ModelError):
        column.noise_rms([1e3], [1e-8], 1e-9)


def test_error_rate_at_three_sigma():
    assert column.error_rate_log10(3e-3, 1e-3) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    with pytest.raises(ModelError):
        column.error_rate_log10(3e-3, 0)


# the block runs: devices found by their connections, strict logs

CELLS = """* sa_latch, extracted by Magic
.subckt sa_latch VDDV VDD_AO VSS PD SAE INP INN TP TQ DOUT
X1 tail INN TQ VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3
X6 tail INP TP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3
X29 TP INP tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3
X40 TQ INN tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3
X11 tail saei VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35
X20 x y TP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25
X9 VDDV y x VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends sa_latch
* trim_array, extracted by Magic
.subckt trim_array VDD_AO VSS TS TM0 TM1 TM2 TM3 CAL TP TQ
.ends trim_array
"""


def test_fingers_in_either_order():
    body = CELLS.split(".subckt sa_latch")[1]
    assert [item[0] for item in decks.fingers(body, ("TP", "tail"), "INP")] == ["x6", "x29"]
    assert [item[0] for item in decks.fingers(body, ("x", "VDDV"), "y", "p")] == ["x9"]
    with pytest.raises(decks.DeckError):
        decks.fingers(body, ("TP", "tail"), "INN")


def test_source_of_the_cells():
    assert column_model.source_of(CELLS) == "extracted core"
    assert column_model.source_of(CELLS.replace(", extracted by Magic", "")) == "schematic"
    with pytest.raises(ModelError):
        column_model.source_of(CELLS.replace("* trim_array, extracted by Magic", "* trim_array"))


def test_start_deck_log_missing_or_garbled_fails():
    deck = decks.nodes(".param vdd=1.8", CELLS, 1.8, 1.8)
    lines = [f"{spice.MARK} {key} 1e-15" for key in deck.keys]
    good = "\n".join(lines + [f"{spice.MARK} end"])
    assert spice.parse_log(good, deck.keys)["c_x"] == 1e-15
    with pytest.raises(spice.SpiceError):
        spice.parse_log("\n".join(lines[1:] + [f"{spice.MARK} end"]), deck.keys)
    with pytest.raises(spice.SpiceError):
        spice.parse_log(good.replace(f"{deck.keys[0]} 1e-15", f"{deck.keys[0]} nan"), deck.keys)
    with pytest.raises(spice.SpiceError):
        spice.parse_log("\n".join(lines), deck.keys)
    with pytest.raises(spice.SpiceError):
        spice.parse_log(None, deck.keys)


# the resolve bench's reads

def case_log(delays, worst=None):
    lines = [f"case {index} {phase} {delay}" for (index, phase), delay in delays.items()]
    lines.append(f"delay_ns = {worst if worst is not None else max(delays.values()) * 1e9}")
    return "\n".join(lines)


SIX = {(0, 13): 7.2e-10, (0, 14): 6.1e-10, (1, 13): 6.0e-10, (1, 14): 7.0e-10, (2, 13): 6.2e-10, (2, 14): 7.5e-10}
DECK = "let searches = 12\n"


def test_reads_are_named_by_code_and_data():
    found = resolve.cases(DECK, case_log(SIX))
    assert found[(-15, 1)] == pytest.approx(0.72)
    assert found[(-15, 0)] == pytest.approx(0.61)
    assert found[(15, 0)] == pytest.approx(0.75)


@pytest.mark.parametrize("broken", ["missing", "twice", "garbled", "worst", "phase"])
def test_reads_missing_or_garbled_fail(broken):
    delays = dict(SIX)
    log = case_log(delays)
    if broken == "missing":
        del delays[(2, 14)]
        log = case_log(delays, 0.75)
    elif broken == "twice":
        log += "\ncase 1 13 6.0e-10"
    elif broken == "garbled":
        log = log.replace("case 1 14 7e-10", "case 1 14 seven")
    elif broken == "worst":
        log = case_log(delays, 0.80)
    else:
        log = log.replace("case 1 14", "case 1 15")
    with pytest.raises(ModelError):
        resolve.cases(DECK, log)


def test_resolve_without_its_worst_test_fails():
    with pytest.raises(ModelError):
        resolve.with_cases("* resolve\n.end\n")


def run_resolve(tmp_path, params):
    def edit(name, text):
        return resolve.with_cases(text) if name == "resolve.sp" else text
    run = stand_in.run("resolve.sp", tmp_path, params, edit=edit)
    text = stand_in.deck("resolve.sp", tmp_path, params, edit=edit)
    return resolve.cases(text, run.log)


def test_resolve_reads_of_the_stand_in(tmp_path):
    found = run_resolve(tmp_path, "stub_trip=12.3m stub_delay=0.4n")
    assert set(found) == {(code, data) for code in (-15, 0, 15) for data in (0, 1)}
    assert all(value == pytest.approx(0.4, abs=0.015) for value in found.values())


def test_resolve_reads_name_the_slow_code(tmp_path):
    found = run_resolve(tmp_path, "stub_trip=-7m slow_code=15")
    for (code, data), value in found.items():
        assert value == pytest.approx(0.3 + SLOW_NS if code == 15 else 0.3, abs=0.015), (code, data)


# A listed miss: the stand-in's slow_edge slows both DOUT edges in this bench, so the reads of
# one data cannot yet be told from the other's in a run; the logs above hold the mapping.
@pytest.mark.xfail(strict=True, reason="the stand-in's slow_edge slows both DOUT edges in the resolve bench")
@pytest.mark.parametrize("edge, data", [(1, 1), (2, 0)])
def test_resolve_reads_name_the_slow_edge(tmp_path, edge, data):
    found = run_resolve(tmp_path, f"stub_trip=-7m slow_edge={edge}")
    for case, value in found.items():
        assert value == pytest.approx(0.3 + SLOW_NS if case[1] == data else 0.3, abs=0.015), case


# the transfer tables

def test_transfer_text_format():
    text = column_model.transfer_text(column.transfer(parameters()), "tt", "extracted core")
    lines = text.splitlines()
    assert lines[0].startswith("# Trim transfer of one column at tt, extracted core, from the model; generated by ")
    assert lines[1] == "# code trim_mv cal_mv"
    assert [int(line.split()[0]) for line in lines[2:]] == list(range(-15, 16))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_tables(corner):
    lines = (ROOT / "tests" / "cases" / "logic" / f"trim_transfer_{corner}.txt").read_text().splitlines()
    assert lines[0].startswith(f"# Trim transfer of one column at {corner}, ")
    assert "generated by make transfer-tables, do not edit" in lines[0]
    assert lines[1] == "# code trim_mv cal_mv"
    rows = [line.split() for line in lines[2:]]
    assert [int(row[0]) for row in rows] == list(range(-15, 16))
    trims = [float(row[1]) for row in rows]
    assert trims[15] == 0
    assert all(b > a for a, b in zip(trims, trims[1:]))
    # CAL adds about half a step at code 0; towards the ends of the range its common unit
    # weakens the trim, and the model has it fall to nothing at ff's code +15
    step = float(rows[16][1]) - float(rows[15][1])
    assert 0.25 * step < float(rows[15][2]) < 0.75 * step


def test_parameters_are_a_dataclass_of_the_runs():
    names = {field.name for field in dataclasses.fields(Parameters)}
    assert {"tau", "buffer", "output", "steps_tp", "steps_tq"} <= names
