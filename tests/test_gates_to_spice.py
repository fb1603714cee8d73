import copy
import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gates_to_spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "registers"
HD = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = HD / "spice" / "sky130_fd_sc_hd.spice"
LIBERTY = HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """two_cells.v through Yosys, as make registers reads the logic's gate netlist."""
    out = tmp_path_factory.mktemp("registers") / "two_cells.json"
    subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {LIBERTY}; read_verilog {CASES / 'two_cells.v'}; "
                    f"hierarchy -check -top pair; write_json {out}"], check=True)
    return json.loads(out.read_text())


@pytest.fixture(scope="module")
def kit():
    return KIT_SPICE.read_text()


def convert(netlist, kit, **options):
    settings = {"drive": ["CLK", "RST_N"], "low": ["A"], "high": ["B"]} | options
    return gates_to_spice.convert(netlist, kit, "pair", "pair_held", source="two_cells.json", **settings)


def body(text, name):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start:lines.index(f".ends {name}") + 1]


def test_two_cells_give_the_known_subcircuit(netlist, kit):
    expected = body((CASES / "two_cells.spice").read_text(), "pair_held")
    assert body(convert(netlist, kit), "pair_held") == expected


def test_yosys_order_is_not_the_spice_order(netlist):
    flop = netlist["modules"]["pair"]["cells"]["flop"]
    assert list(flop["connections"]) != ["CLK", "D", "RESET_B", "Q"]


def test_kit_cells_follow_as_the_kit_has_them(netlist, kit):
    text = convert(netlist, kit)
    subcircuits = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert subcircuits == ["pair_held", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1"]
    for cell in subcircuits[1:]:
        start = kit.index(f".subckt {cell} ")
        assert kit[start:kit.index(".ends", start)] in text


def test_a_constant_input_goes_to_its_rail(netlist, kit):
    tied = copy.deepcopy(netlist)
    tied["modules"]["pair"]["cells"]["gate"]["connections"]["B"] = ["1"]
    lines = body(convert(tied, kit), "pair_held")
    assert "xgate A VDD_AO VSS VSS VDD_AO VDD_AO mid sky130_fd_sc_hd__nand2_1" in lines


def test_a_cell_that_the_kit_lacks_fails(netlist, kit):
    foreign = copy.deepcopy(netlist)
    foreign["modules"]["pair"]["cells"]["gate"]["type"] = "nokit_nand2"
    with pytest.raises(gates_to_spice.ConvertError, match="nokit_nand2"):
        convert(foreign, kit)


def test_a_pin_that_cannot_be_mapped_fails(netlist, kit):
    kapwr = copy.deepcopy(netlist)
    gate = kapwr["modules"]["pair"]["cells"]["gate"]
    gate["type"] = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
    gate["connections"] = {"A": gate["connections"]["A"], "X": gate["connections"]["Y"]}
    gate["port_directions"] = {"A": "input", "X": "output"}
    with pytest.raises(gates_to_spice.ConvertError, match="KAPWR"):
        convert(kapwr, kit)


def test_a_pin_that_the_cell_lacks_fails(netlist, kit):
    extra = copy.deepcopy(netlist)
    extra["modules"]["pair"]["cells"]["gate"]["connections"]["C"] = [2]
    extra["modules"]["pair"]["cells"]["gate"]["port_directions"]["C"] = "input"
    with pytest.raises(gates_to_spice.ConvertError, match="does not have"):
        convert(extra, kit)


def test_an_input_with_no_level_fails(netlist, kit):
    with pytest.raises(gates_to_spice.ConvertError, match="input A of pair is neither driven nor held"):
        convert(netlist, kit, low=[])


def test_a_driven_port_that_is_missing_fails(netlist, kit):
    with pytest.raises(gates_to_spice.ConvertError, match="TRIM_SHIFT"):
        convert(netlist, kit, drive=["CLK", "RST_N", "TRIM_SHIFT"])


def test_an_undriven_net_fails(netlist, kit):
    cut = copy.deepcopy(netlist)
    cut["modules"]["pair"]["cells"]["gate"]["connections"]["Y"] = [999]
    with pytest.raises(gates_to_spice.ConvertError, match="nothing drives"):
        convert(cut, kit)


def test_ports_that_differ_only_in_case_fail(netlist, kit):
    clash = copy.deepcopy(netlist)
    ports = clash["modules"]["pair"]["ports"]
    ports["a"] = ports.pop("B")
    with pytest.raises(gates_to_spice.ConvertError, match="taken"):
        convert(clash, kit, high=["a"])


def test_subcircuits_that_a_cell_uses_come_along():
    kit = "\n".join([
        ".subckt outer A VGND VNB VPB VPWR Y",
        "X0 A VGND VNB VPB VPWR",
        "+ Y inner",
        ".ends",
        ".subckt inner A VGND VNB VPB VPWR Y",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        ".ends",
        ".subckt unused A Y",
        ".ends"])
    netlist = {"modules": {"top": {
        "ports": {"IN": {"direction": "input", "bits": [2]}, "OUT": {"direction": "output", "bits": [3]}},
        "cells": {"u1": {"type": "outer", "connections": {"A": [2], "Y": [3]},
                         "port_directions": {"A": "input", "Y": "output"}}},
        "netnames": {}}}}
    text = gates_to_spice.convert(netlist, kit, "top", "top_held", ["IN"])
    assert [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")] == ["top_held", "inner", "outer"]
    assert "xu1 IN VSS VSS VDD_AO VDD_AO OUT outer" in text


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(gates_to_spice.ConvertError, match="no .ends"):
        gates_to_spice.kit_subcircuits(".subckt cut A Y\nX0 A Y inner\n")


def run_main(tmp_path, netlist_text, *options):
    source = tmp_path / "gates.json"
    source.write_text(netlist_text)
    out = tmp_path / "held.spice"
    code = gates_to_spice.main(["gates_to_spice.py", str(source), str(out), "--cells", str(KIT_SPICE),
                                "--top", "pair", "--subckt", "pair_held", "--drive", "CLK,RST_N", *options])
    return code, out


def test_main_writes_the_subcircuit_and_skips_absent_held_ports(netlist, tmp_path, capsys):
    code, out = run_main(tmp_path, json.dumps(netlist), "--low", "A,TRIM_DI", "--high", "B")
    assert code == 0
    assert body(out.read_text(), "pair_held") == body((CASES / "two_cells.spice").read_text(), "pair_held")
    assert "no port TRIM_DI" in capsys.readouterr().err


def test_main_on_a_garbled_netlist_fails(netlist, tmp_path):
    code, out = run_main(tmp_path, json.dumps(netlist)[:-40], "--low", "A", "--high", "B")
    assert code == 1 and not out.exists()


def test_main_on_a_missing_netlist_fails(tmp_path):
    out = tmp_path / "held.spice"
    code = gates_to_spice.main(["gates_to_spice.py", str(tmp_path / "gates.json"), str(out), "--cells", str(KIT_SPICE),
                                "--top", "pair", "--subckt", "pair_held"])
    assert code == 1 and not out.exists()
