# ----------------------------------------------------------------------------
# test_flow_synth.py    Yosys synthesis of nelo_ctrl on a case Liberty
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from flow import netlist_check
from flow.netlist_check import CheckError

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "flow" / "rtl" / "nelo_ctrl.v"
SCRIPT = ROOT / "flow" / "synth.tcl"
LIBERTY = ROOT / "tests" / "cases" / "flow_cells.lib"
CELLS = ["nelo_inv_1", "nelo_inv_lc_1", "nelo_inv_lci_1", "nelo_nand2_1", "nelo_nand2_lc_1",
         "nelo_nand2_lci_1", "nelo_dlhq_1", "nelo_dlhq_lc_1", "nelo_tap", "nelo_buf_2",
         "nelo_tiehi", "nelo_tielo", "nelo_fill_1", "nelo_fill_2", "nelo_fill_4"]
ROW_CELLS = set(CELLS) - {"nelo_tap", "nelo_fill_1", "nelo_fill_2", "nelo_fill_4"}


def synthesise(tmp_path, rtl=RTL, liberty=LIBERTY, cells=CELLS):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    netlist = tmp_path / "nelo_ctrl.v"
    environment = dict(os.environ, DESIGN="nelo_ctrl", RTL=str(rtl), LIBERTY=str(liberty),
                       CELLS=" ".join(cells), NETLIST=str(netlist))
    result = subprocess.run(["yosys", "-q", "-c", str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    return result, netlist


def check(netlist, cells=CELLS):
    netlist_check.main(["synth", "--netlist", str(netlist), "--rtl", str(RTL),
                        "--top", "nelo_ctrl", "--liberty", str(LIBERTY), "--cells", *cells])


# ------------------------------------------------------------- synthesis ---

def test_nelo_ctrl_maps_onto_every_logic_cell_and_passes_its_check(tmp_path):
    result, netlist = synthesise(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    check(netlist)
    masters = set(netlist_check.read_netlist(netlist, "nelo_ctrl").values())
    assert masters == ROW_CELLS


def test_constants_go_to_tie_cells(tmp_path):
    result, netlist = synthesise(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    masters = list(netlist_check.read_netlist(netlist, "nelo_ctrl").values())
    assert masters.count("nelo_tiehi") == 2
    assert masters.count("nelo_tielo") == 2
    assert not re.search(r"1'h|1'b|assign", netlist.read_text())


def test_abc_takes_the_cheaper_lector_cells_unless_they_are_barred(tmp_path):
    # The case Liberty gives the LECTOR cells less area than their twins, so
    # leaving them out of the barred list lets them into the netlist.
    plain = [cell for cell in CELLS if "_lc_" not in cell]
    result, netlist = synthesise(tmp_path, cells=plain)
    assert result.returncode == 0, result.stdout + result.stderr
    with pytest.raises(CheckError, match=r"_\d+_ is nelo_(inv|nand2|dlhq)_lc_1, a LECTOR cell"):
        check(netlist)


# -------------------------------------------------------- broken inputs ---

def test_missing_rtl_fails_naming_the_file(tmp_path):
    missing = tmp_path / "nelo_ctrl.v.missing"
    result, netlist = synthesise(tmp_path, rtl=missing)
    assert result.returncode == 1
    assert f"synth: RTL file {missing} not found" in result.stderr
    assert not netlist.exists()


@pytest.mark.parametrize("damage", ["truncated", "unbalanced", "binary"])
def test_garbled_rtl_fails_naming_the_file(tmp_path, damage):
    text = RTL.read_text()
    garbled = tmp_path / "nelo_ctrl_garbled.v"
    if damage == "truncated":
        garbled.write_text(text[:len(text) // 2])
    elif damage == "unbalanced":
        garbled.write_text(text.replace("assign match    = enable & (word == match_value);",
                                        "assign match    = enable & (word == match_value;"))
    else:
        garbled.write_bytes(bytes(range(256)) * 4)
    result, netlist = synthesise(tmp_path, rtl=garbled)
    assert result.returncode == 1
    assert f"synth: RTL file {garbled} " in result.stderr
    assert not netlist.exists()


def test_rtl_without_the_top_module_fails(tmp_path):
    renamed = tmp_path / "renamed.v"
    renamed.write_text(RTL.read_text().replace("module nelo_ctrl ", "module nelo_other "))
    result, netlist = synthesise(tmp_path, rtl=renamed)
    assert result.returncode == 1
    assert f"synth: RTL file {renamed} lacks module nelo_ctrl" in result.stderr


def test_a_hand_placed_cell_missing_from_the_liberty_fails(tmp_path):
    text = LIBERTY.read_text()
    start = text.index("  cell (nelo_buf_2)")
    end = text.index("  cell (nelo_tiehi)")
    liberty = tmp_path / "no_buffer.lib"
    liberty.write_text(text[:start] + text[end:])
    result, netlist = synthesise(tmp_path, liberty=liberty)
    assert result.returncode == 1
    assert "Module `\\nelo_buf_2' referenced in module `\\nelo_ctrl' in cell `\\flag_buffer' " \
        "is not part of the design" in result.stderr


def test_missing_liberty_fails_naming_the_file(tmp_path):
    missing = tmp_path / "nelo_tt.lib"
    result, netlist = synthesise(tmp_path, liberty=missing)
    assert result.returncode == 1
    assert f"synth: Liberty file {missing} not found" in result.stderr


def test_garbled_liberty_fails_naming_the_file(tmp_path):
    garbled = tmp_path / "cut.lib"
    garbled.write_text(LIBERTY.read_text()[:500])
    result, netlist = synthesise(tmp_path, liberty=garbled)
    assert result.returncode == 1
    assert f"synth: Liberty file {garbled} could not be read" in result.stderr


def test_an_empty_cell_list_fails(tmp_path):
    result, netlist = synthesise(tmp_path, cells=[])
    assert result.returncode == 1
    assert "synth: CELLS names no cell" in result.stderr
