import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import leakage  # noqa: E402
import leakage_window  # noqa: E402
from ngspice_tools import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "leakage"


def subcircuit(text, name):
    """Lines of one .subckt, continuations joined, comments dropped, in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return [line.lower().split() for line in lines[start:end + 1]]


def test_split_column_is_the_design_column_with_its_feeds_apart():
    design = subcircuit((ROOT / "design" / "column.spice").read_text(), "column")
    split = subcircuit((ROOT / "benches" / "leakage.sp").read_text(), "column_split")
    feeds = {"xgate": "vdd_ao_gate", "xsa": "vdd_ao_latch", "xtrim": "vdd_ao_trim"}
    assert design[0][3] == "vdd_ao"
    expected = [design[0][:1] + ["column_split", "vdd"] + list(feeds.values()) + design[0][4:]]
    for words in design[1:-1]:
        expected.append([feeds.get(words[0], word) if word == "vdd_ao" else word for word in words])
    expected.append([".ends", "column_split"])
    assert split == expected


def test_deck_columns_are_wired_as_in_the_sense_array():
    array = (ROOT / "design" / "sense_array.spice").read_text()
    deck = (ROOT / "benches" / "leakage.sp").read_text()
    design = {words[0]: words[1:-1] for words in (line.lower().split() for line in array.splitlines())
              if words and re.fullmatch(r"xcol\d", words[0])}
    bench = {words[0]: words[1:-1] for words in (line.lower().split() for line in deck.splitlines())
             if words and re.fullmatch(r"xcol\d", words[0])}
    assert sorted(bench) == sorted(design) == [f"xcol{c}" for c in range(8)]
    for name, nodes in design.items():
        # supplies and trim magnitudes differ: VDD_AO is split, and the deck ties every TM to one source
        expected = ["vdd", "ao_gate", "ao_latch", "ao_trim", "0"] + nodes[3:]
        expected = [("tm" if re.fullmatch(r"tm\d+", node) else node) for node in expected]
        assert bench[name] == expected
    for column in range(8):
        assert re.search(rf"(?m)^cwd{column} dout{column} 0 3\.0f$", deck)
        assert re.search(rf"(?m)^cwd{column} DOUT{column} VSS 3\.0f$", array)


def fake_run(folder_cases):
    def run(text, folder, name):
        for source, target in folder_cases[name]:
            shutil.copy(CASES / source, pathlib.Path(folder) / target)
        return "bitline_drop_mv = 0.001\n" if name == "columns" else ""
    return run


def test_bench_adds_the_logic_to_the_columns(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "trim_sar_held.spice"
    netlist.write_text("* stand-in\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd_ao=1.62\n")
    monkeypatch.setattr(leakage, "LOGIC_NETLIST", netlist)
    monkeypatch.setattr(leakage, "run", fake_run({
        "columns": [("steady.txt", leakage_window.DATA)],
        "logic": [("logic.txt", leakage_window.LOGIC_DATA), ("state_reset.txt", leakage_window.LOGIC_STATE)]}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert leakage.main(["leakage.py"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    assert figures["gated_na"] == pytest.approx(7.0)
    assert figures["logic_na"] == pytest.approx(190.0)
    assert figures["always_on_na"] == pytest.approx(2.0 + 0.5 + 4.0 + 1.5 + 190.0)


def test_bench_without_the_logic_in_its_state_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "trim_sar_held.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(leakage, "LOGIC_NETLIST", netlist)
    monkeypatch.setattr(leakage, "run", fake_run({
        "logic": [("logic.txt", leakage_window.LOGIC_DATA), ("state_coded.txt", leakage_window.LOGIC_STATE)]}))
    with pytest.raises(leakage_window.WindowError, match="not in the state"):
        leakage.logic("", tmp_path)


def test_bench_without_the_logic_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(leakage, "LOGIC_NETLIST", tmp_path / "trim_sar_held.spice")
    with pytest.raises(BenchError, match="make registers"):
        leakage.logic("", tmp_path)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert leakage.main(["leakage.py"]) == 1
    assert "always_on_na" not in capsys.readouterr().out


def test_coded_run_sets_its_parameter(monkeypatch, tmp_path):
    netlist = tmp_path / "trim_sar_held.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(leakage, "LOGIC_NETLIST", netlist)
    decks = []

    def run(text, folder, name):
        decks.append(text)
        return fake_run({"logic_coded": [("logic.txt", leakage_window.LOGIC_DATA),
                                         ("state_coded.txt", leakage_window.LOGIC_STATE)]})(text, folder, name)
    monkeypatch.setattr(leakage, "run", run)
    assert leakage.logic("", tmp_path, coded=True) == {"logic_na": pytest.approx(190.0)}
    assert ".param coded=1\n" in decks[0] and ".param coded=0" not in decks[0]
