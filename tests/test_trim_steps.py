import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import trim_steps  # noqa: E402
from ngspice_tools import BenchError  # noqa: E402


# A column with a 3 mV step, an offset of +0.5 mV at code 0 and 20 % compression at the ends
def trips():
    return {code: 0.5 + 3.0 * code * (1 - 0.2 * abs(code) / 15) for code in trim_steps.CODES}


def test_steps_from_code_zero():
    step = trim_steps.steps(trips())
    assert step[1] == pytest.approx(3.0 * (1 - 0.2 / 15))
    assert step[-1] == pytest.approx(step[1])
    assert step[15] == pytest.approx(2.4)


def test_swapped_sign_gives_a_negative_step():
    inverted = {code: -value for code, value in trips().items()}
    assert trim_steps.steps(inverted)[8] < 0


def test_table_reads_back():
    results = {condition: trips() for condition in trim_steps.CONDITIONS}
    text = trim_steps.table(results)
    again = trim_steps.read_table(text)
    assert again[("ss", 1.62, -40)][15] == pytest.approx(trips()[15], abs=0.005)
    assert "| 2.96 | 2.40 | no |" in text


def test_table_missing_a_condition_fails():
    results = {condition: trips() for condition in trim_steps.CONDITIONS[:-1]}
    with pytest.raises(BenchError):
        trim_steps.read_table(trim_steps.table(results))


def test_garbled_table_fails():
    text = trim_steps.table({condition: trips() for condition in trim_steps.CONDITIONS})
    with pytest.raises(ValueError):
        trim_steps.read_table(text.replace("+36.50", "+3x.50"))
