"""The block files carry the sizes of sizing/sizes.json as literals."""

import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizing" / "sizes.json"
BLOCKS = ("sa_latch", "trim_array", "power_gate")
TOLERANCE = 0.005


def device_lines(path):
    """(instance, {param: text}) of every x line, continuation lines joined."""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    devices = []
    for line in joined:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        devices.append((words[0], params))
    return devices


def matches(instance, key):
    return instance == key or instance.startswith(key + "_")


# Listed miss: `make size CORNER=ss` stops on budgets that conflict (energy against the reset,
# the drift, the trim range and the decision time), so it writes no sizes.json and the block
# files keep their hand sizes. strict=True makes the test fail once a converged run has written
# sizes.json and the files carry it, so the mark must then go.
NOT_ADOPTED = {"sa_latch", "trim_array", "power_gate"}


@pytest.mark.parametrize("block", [pytest.param(block, marks=pytest.mark.xfail(
    strict=True, reason="no converged sizing run; see doc/failures/sizing-budget-conflict.md"))
    if block in NOT_ADOPTED else block for block in BLOCKS])
def test_block_holds_sizes(block):
    assert SIZES.is_file(), f"{SIZES} is missing: no sizing run has converged"
    sizes = json.loads(SIZES.read_text())
    path = ROOT / "design" / f"{block}.spice"
    assert path.is_file(), f"{path} is missing"
    devices = device_lines(path)
    wrong = []
    for key, wanted in sizes[block].items():
        found = [(name, params) for name, params in devices if matches(name, key)]
        assert found, f"{block}: no instance named {key} or {key}_*"
        for name, params in found:
            for dimension in ("w", "l"):
                text = params.get(dimension)
                try:
                    value = float(text)
                except (TypeError, ValueError):
                    wrong.append(f"{name} {dimension}={text} is not a literal")
                    continue
                if abs(value - wanted[dimension]) > TOLERANCE:
                    wrong.append(f"{name} {dimension}={value} against {wanted[dimension]}")
    assert not wrong, f"{block}: " + "; ".join(wrong)
