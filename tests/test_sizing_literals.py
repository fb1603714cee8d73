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


# Listed miss: sa_latch and power_gate keep their hand-verified sizes until the sizing flow's
# equations cover the input pair's kickback onto the bitlines and the column's precharge energy.
# strict=True makes the test fail once the files hold sizes.json, so the mark must then go.
NOT_ADOPTED = {"sa_latch", "power_gate"}


@pytest.mark.parametrize("block", [pytest.param(block, marks=pytest.mark.xfail(
    strict=True, reason="hand-verified sizes kept; see signoff/pending, sizes_adopted")) if block in NOT_ADOPTED
    else block for block in BLOCKS])
def test_block_holds_sizes(block):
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
