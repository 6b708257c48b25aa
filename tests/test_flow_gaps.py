# ----------------------------------------------------------------------------
# test_flow_gaps.py    filler gaps of routed blocks
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from flow import gaps, netlist_check
from flow.gaps import GapError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow_gaps_def.txt"
CASE_LEF = ROOT / "tests" / "cases" / "flow_gaps.lef"
BLOCK = ROOT / "build" / "block"
FILLERS = ["nelo_fill_4", "nelo_fill_2", "nelo_fill_1"]
TAP = "nelo_tap"
WANTED = [1, 2, 3, 4]
CLOSED = {1: ["nelo_fill_1"], 2: ["nelo_fill_2"], 3: ["nelo_fill_1", "nelo_fill_2"],
          4: ["nelo_fill_4"]}


def found(def_path=CASE, lef=(CASE_LEF,)):
    units, result, problems = gaps.check(def_path, gaps.read_widths(lef), FILLERS, TAP, WANTED)
    return units, result, problems


def edited(tmp_path, replacements):
    text = CASE.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "gaps.def"
    path.write_text(text)
    return path


# ----------------------------------------------------------------- cases ---

def test_case_holds_the_four_gaps_each_closed_exactly():
    units, result, problems = found()
    assert problems == []
    assert [gap.sites for gap in result] == WANTED
    assert [gap.x for gap in result] == [5760, 9600, 12960, 15840]
    assert {gap.sites: sorted(gap.fillers) for gap in result} == CLOSED
    assert {gap.row for gap in result} == {"ROW_0"}


def test_closing_is_widest_first():
    sizes = {"nelo_fill_1": 1, "nelo_fill_2": 2, "nelo_fill_4": 4}
    assert [gaps.closing(sites, FILLERS, sizes) for sites in (1, 2, 3, 4, 7)] == [
        ("nelo_fill_1",), ("nelo_fill_2",), ("nelo_fill_2", "nelo_fill_1"), ("nelo_fill_4",),
        ("nelo_fill_4", "nelo_fill_2", "nelo_fill_1")]


def test_three_sites_closed_by_three_single_fillers_fail(tmp_path):
    path = edited(tmp_path, [
        ("    - FILLER_0_27 nelo_fill_2 + SOURCE DIST + PLACED ( 12960 0 ) N ;\n",
         "    - FILLER_0_27 nelo_fill_1 + SOURCE DIST + PLACED ( 12960 0 ) N ;\n"
         "    - FILLER_0_28 nelo_fill_1 + SOURCE DIST + PLACED ( 13440 0 ) N ;\n"),
        ("COMPONENTS 20 ;", "COMPONENTS 21 ;")])
    units, result, problems = found(path)
    assert problems == ["gap of 3 sites at x = 12.96 um is closed by nelo_fill_1 nelo_fill_1 "
                        "nelo_fill_1, not nelo_fill_2 nelo_fill_1"]


def test_four_sites_closed_by_two_double_fillers_fail(tmp_path):
    path = edited(tmp_path, [
        ("    - FILLER_0_33 nelo_fill_4 + SOURCE DIST + PLACED ( 15840 0 ) N ;\n",
         "    - FILLER_0_33 nelo_fill_2 + SOURCE DIST + PLACED ( 15840 0 ) N ;\n"
         "    - FILLER_0_35 nelo_fill_2 + SOURCE DIST + PLACED ( 16800 0 ) N ;\n"),
        ("COMPONENTS 20 ;", "COMPONENTS 21 ;")])
    units, result, problems = found(path)
    assert problems == ["gap of 4 sites at x = 15.84 um is closed by nelo_fill_2 nelo_fill_2, "
                        "not nelo_fill_4"]


def test_a_bare_gap_fails(tmp_path):
    path = edited(tmp_path, [
        ("    - FILLER_0_33 nelo_fill_4 + SOURCE DIST + PLACED ( 15840 0 ) N ;\n", ""),
        ("COMPONENTS 20 ;", "COMPONENTS 19 ;")])
    units, result, problems = found(path)
    assert "ROW_0: 4 bare sites at x = 15840" in problems
    assert any("no row holds gaps of 1, 2, 3, 4 sites" in problem for problem in problems)


def test_a_gap_of_five_sites_instead_of_four_fails(tmp_path):
    path = edited(tmp_path, [
        ("ROW ROW_0 nelo_site 0 0 N DO 47", "ROW ROW_0 nelo_site 0 0 N DO 48"),
        ("flag_buffer nelo_buf_2 + FIXED ( 17760 0 )",
         "flag_buffer nelo_buf_2 + FIXED ( 18240 0 )"),
        ("nelo_tap + SOURCE DIST + FIXED ( 21120 0 )",
         "nelo_tap + SOURCE DIST + FIXED ( 21600 0 )"),
        ("    - flag_buffer",
         "    - FILLER_0_37 nelo_fill_1 + SOURCE DIST + PLACED ( 17760 0 ) N ;\n"
         "    - flag_buffer"),
        ("COMPONENTS 20 ;", "COMPONENTS 21 ;")])
    units, result, problems = found(path)
    assert problems == ["no row holds gaps of 1, 2, 3, 4 sites between fixed cells "
                        "(found: ROW_0 1, 2, 3)"]


def test_a_gap_beside_a_placed_cell_does_not_count(tmp_path):
    path = edited(tmp_path, [("flag_buffer nelo_buf_2 + FIXED", "flag_buffer nelo_buf_2 + PLACED")])
    units, result, problems = found(path)
    assert problems == ["no row holds gaps of 1, 2, 3, 4 sites between fixed cells "
                        "(found: ROW_0 1, 2, 3)"]


def test_overlapping_cells_fail(tmp_path):
    path = edited(tmp_path, [("_3_ nelo_dlhq_1 + PLACED ( 5280 5040 )",
                              "_3_ nelo_dlhq_1 + PLACED ( 4800 5040 )")])
    units, result, problems = found(path)
    assert "_3_ overlaps its left neighbour in ROW_1" in problems


def test_a_cell_off_the_sites_fails(tmp_path):
    path = edited(tmp_path, [("_1_ nelo_inv_1 + PLACED ( 1440 5040 )",
                              "_1_ nelo_inv_1 + PLACED ( 1450 5040 )")])
    units, result, problems = found(path)
    assert "_1_ lies off the sites of ROW_1" in problems


def test_a_cell_outside_every_row_fails(tmp_path):
    path = edited(tmp_path, [("_1_ nelo_inv_1 + PLACED ( 1440 5040 )",
                              "_1_ nelo_inv_1 + PLACED ( 1440 10080 )")])
    units, result, problems = found(path)
    assert "_1_ lies in no row" in problems


# -------------------------------------------------------- broken inputs ---

def test_a_master_without_lef_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(CASE_LEF.read_text().replace("MACRO nelo_buf_2", "MACRO nelo_buf_4")
                   .replace("END nelo_buf_2", "END nelo_buf_4"))
    units, result, problems = found(lef=(lef,))
    assert "flag_buffer: master nelo_buf_2 has no LEF size" in problems


def test_a_macro_without_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(CASE_LEF.read_text().replace("  SIZE 1.440 BY 5.040 ;\n", "", 1))
    with pytest.raises(GapError, match="macro nelo_tap has no SIZE"):
        gaps.read_widths([lef])


@pytest.mark.parametrize("cut", [0.1, 0.5, 0.9])
def test_a_truncated_def_fails(tmp_path, cut):
    text = CASE.read_text()
    path = tmp_path / "cut.def"
    path.write_text(text[:int(len(text) * cut)])
    with pytest.raises(GapError):
        found(path)


def test_an_unplaced_component_fails(tmp_path):
    path = edited(tmp_path, [("_2_ nelo_nand2_1 + PLACED ( 2880 5040 ) FS",
                              "_2_ nelo_nand2_1 + UNPLACED")])
    with pytest.raises(GapError, match="cannot read the placed component '- _2_ nelo_nand2_1"):
        found(path)


@pytest.mark.parametrize("option", ["--def", "--lef"])
def test_a_missing_file_fails_from_the_command_line(tmp_path, option):
    missing = tmp_path / "missing.txt"
    files = {"--def": CASE, "--lef": CASE_LEF}
    files[option] = missing
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gaps.py"),
                             "--def", str(files["--def"]), "--lef", str(files["--lef"]),
                             "--fillers", *FILLERS, "--tap", TAP],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert f"gaps: cannot read the {option[2:].upper()} file {missing}" in result.stderr


# ----------------------------------------------------------------- block ---

def built(name):
    path = BLOCK / name
    if not path.is_file():
        pytest.fail(f"{path} is not built (make block_nelo)")
    return path


def test_nelo_ctrl_holds_the_four_gaps_in_one_row():
    lef = sorted((ROOT / "build" / "lef").glob("nelo_*.lef"))
    units, result, problems = found(built("nelo_ctrl.def"), lef)
    assert problems == []
    assert {gap.sites: sorted(gap.fillers) for gap in result} == CLOSED
    assert len({gap.row for gap in result}) == 1


def test_nelo_ctrl_keeps_every_lector_instance():
    given = netlist_check.read_netlist(built("nelo_ctrl.v"), "nelo_ctrl")
    routed = netlist_check.read_def(built("nelo_ctrl.def"))
    assert netlist_check.check_routed(given, routed) == []
    lector = sorted(master for master in given.values() if netlist_check.is_lector(master))
    assert lector == ["nelo_dlhq_lc_1", "nelo_inv_lc_1", "nelo_inv_lci_1", "nelo_nand2_lc_1",
                      "nelo_nand2_lci_1"]
