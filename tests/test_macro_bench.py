import re
import sys

import pytest

import stand_in

sys.path.insert(0, str(stand_in.ROOT / "benches"))
import macro  # noqa: E402


def run_macro(folder, params="stub_step=3m stub_trip=10m", edit=None):
    return stand_in.run("macro.sp", folder, params, edit=edit)


def test_committed_deck_is_the_script_output():
    first, rest = macro.deck().split("\n", 1)
    assert (stand_in.ROOT / "benches" / "macro.sp").read_text().split("\n", 2)[2] == rest


def test_data_alternates_on_every_column():
    for column in range(macro.COLUMNS):
        bits = [macro.bit(column, cycle % 4) for cycle in range(macro.READ_CYCLE, macro.READ_CYCLE + 9)]
        assert all(a != b for a, b in zip(bits, bits[1:]))
    assert [macro.bit(column, 0) for column in range(4)] == [0, 1, 0, 1]


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return run_macro(tmp_path_factory.mktemp("good"))


def test_reads_at_the_set_split(good):
    assert good.figures["correct_reads"] == macro.READS
    assert good.figures["split_low_mv"] == pytest.approx(macro.SPLIT_MV, abs=1)
    assert good.figures["split_high_mv"] == pytest.approx(macro.SPLIT_MV, abs=1)
    assert good.errors() == []


def dead_column(name, text):
    """Column 3's SAE on VSS, as a strap left out."""
    if name != "sense_array.spice":
        return text
    return re.sub(r"(?m)^(xcol3 VDD VDD_AO VSS PD PRE_B) SAE ", r"\1 VSS ", text)


def test_dead_column_fails_every_read(tmp_path):
    run = run_macro(tmp_path, edit=dead_column)
    assert run.figures["correct_reads"] == 0
    assert run.errors() == []


def test_split_out_of_reach_and_late_search_give_no_count(tmp_path):
    def weak_cells_late_request(name, text):
        if name != "macro.sp":
            return text
        text = text.replace("w=0.42 l=4 ", "w=0.42 l=25 ")
        return text.replace("pwl(0 0 3n 0 3.05n {vdd_ao})", "pwl(0 0 90n 0 90.05n {vdd_ao})")
    run = run_macro(tmp_path, edit=weak_cells_late_request)
    assert "correct_reads" not in run.figures
    assert "the trial reads gave no word-line pulse" in run.log
    assert "the search did not lie between" in run.log
    assert run.errors() == []


@pytest.mark.parametrize("column", [0, 7])
def test_weak_column_sets_the_low_split(tmp_path, column):
    def weak_cells(name, text):
        if name != "macro.sp":
            return text
        text = text.replace(".ends bitcell", ".ends bitcell\n.subckt weakcell bl wl data vss\n"
                            "xaccess bl wl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42\n"
                            "xdata mid data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42\n"
                            ".ends weakcell")
        for pair in range(4 * column, 4 * column + 4):
            text = re.sub(rf"(?m)^(xc[lr]{pair} .*) bitcell$", r"\1 weakcell", text)
        return text
    run = run_macro(tmp_path, edit=weak_cells)
    strong = macro.SPLIT_MV * 8 / (7 + 4 / 6)
    assert run.figures["split_low_mv"] == pytest.approx(strong * 4 / 6, abs=1.5)
    assert run.figures["split_high_mv"] == pytest.approx(strong, abs=1.5)
    assert "correct_reads" not in run.figures
    assert "the split at SAE is not within 3 mV of 50 mV" in run.log
