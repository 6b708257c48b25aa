# ----------------------------------------------------------------------------
# test_flow_netlist.py    cell rules of synthesised and routed netlists
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from flow import netlist_check
from flow.netlist_check import CheckError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "flow_small_netlist.v"
RTL = CASES / "flow_small_rtl.v"
LIBERTY = CASES / "flow_cells.lib"
ROUTED = CASES / "flow_small_routed_def.txt"
TOP = "flow_small"
CELLS = ["nelo_inv_1", "nelo_inv_lc_1", "nelo_inv_lci_1", "nelo_nand2_1", "nelo_nand2_lc_1",
         "nelo_nand2_lci_1", "nelo_dlhq_1", "nelo_dlhq_lc_1", "nelo_tap", "nelo_buf_2",
         "nelo_tiehi", "nelo_tielo", "nelo_fill_1", "nelo_fill_2", "nelo_fill_4"]


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    return write(tmp_path, name or source.name, text.replace(old, new, 1))


def synthesised(netlist=NETLIST, rtl=RTL, liberty=LIBERTY, cells=CELLS, keep=None):
    argv = ["synth", "--netlist", str(netlist), "--rtl", str(rtl), "--top", TOP,
            "--liberty", str(liberty), "--cells", *cells]
    if keep is not None:
        argv += ["--keep", str(keep)]
    netlist_check.main(argv)


def routed(netlist=NETLIST, def_path=ROUTED):
    netlist_check.main(["routed", "--netlist", str(netlist), "--top", TOP,
                        "--def", str(def_path)])


# ------------------------------------------------------------- synthesis ---

def test_synthesised_case_passes_and_lists_the_hand_placed_cells(tmp_path, capsys):
    keep = tmp_path / "flow_small.keep"
    synthesised(keep=keep)
    assert "holds 6 cells, 4 of them placed by hand" in capsys.readouterr().out
    lines = [line for line in keep.read_text().splitlines() if not line.startswith("#")]
    assert lines == ["combine nelo_nand2_lci_1", "drive nelo_inv_lc_1",
                     "hold nelo_dlhq_lc_1", "repeat_held nelo_buf_2"]


@pytest.mark.parametrize("master", ["nelo_nand2_lc_1", "nelo_nand2_lci_1"])
def test_one_lector_cell_from_synthesis_fails(tmp_path, master):
    netlist = edited(tmp_path, NETLIST, "nelo_nand2_1 _0_", f"{master} _0_")
    with pytest.raises(CheckError, match=f"_0_ is {master}, a LECTOR cell"):
        synthesised(netlist=netlist)


def test_a_lector_cell_under_a_hand_placed_name_passes(tmp_path):
    rtl = edited(tmp_path, RTL, "nelo_buf_2       repeat_held", "nelo_inv_lc_1    repeat_held")
    netlist = edited(tmp_path, NETLIST, "nelo_buf_2 repeat_held", "nelo_inv_lc_1 repeat_held")
    text = netlist.read_text().replace(".X(x)", ".Y(x)")
    netlist.write_text(text)
    synthesised(netlist=netlist, rtl=rtl)


def test_a_cell_that_the_liberty_marks_dont_use_fails(tmp_path):
    netlist = edited(tmp_path, NETLIST, "nelo_tiehi _1_", "nelo_fill_1 _1_")
    with pytest.raises(CheckError, match="_1_ is nelo_fill_1, which the Liberty marks dont_use"):
        synthesised(netlist=netlist)


def test_a_cell_outside_the_library_fails(tmp_path):
    netlist = edited(tmp_path, NETLIST, "nelo_nand2_1 _0_", "sg13g2_nand2_1 _0_")
    with pytest.raises(CheckError, match="_0_ is sg13g2_nand2_1, which is no library cell"):
        synthesised(netlist=netlist)


def test_a_library_cell_without_liberty_entry_fails(tmp_path):
    liberty = tmp_path / "cells.lib"
    text = LIBERTY.read_text()
    start = text.index("  cell (nelo_nand2_1)")
    end = text.index("  cell (nelo_nand2_lc_1)")
    liberty.write_text(text[:start] + text[end:])
    with pytest.raises(CheckError, match="_0_ is nelo_nand2_1, which has no Liberty entry"):
        synthesised(liberty=liberty)


def test_a_hand_placed_lector_cell_swapped_to_its_twin_fails(tmp_path):
    netlist = edited(tmp_path, NETLIST, "nelo_inv_lc_1 drive", "nelo_inv_1 drive")
    with pytest.raises(CheckError, match="drive is placed by hand as nelo_inv_lc_1 but is "
                                         "nelo_inv_1"):
        synthesised(netlist=netlist)


def test_a_missing_hand_placed_cell_fails(tmp_path):
    text = NETLIST.read_text()
    start = text.index("  nelo_buf_2 repeat_held")
    end = text.index("endmodule")
    netlist = write(tmp_path, "small.v", text[:start] + text[end:])
    with pytest.raises(CheckError, match=r"repeat_held \(nelo_buf_2\), placed by hand, is missing"):
        synthesised(netlist=netlist)


# ---------------------------------------------------------------- routed ---

def test_routed_case_keeps_every_lector_instance(capsys):
    routed()
    assert "keeps all 3 lc and lci instances" in capsys.readouterr().out


def test_a_missing_lector_instance_fails(tmp_path):
    text = ROUTED.read_text()
    text = text.replace("    - drive nelo_inv_lc_1 + PLACED ( 22080 0 ) N ;\n", "")
    text = text.replace("COMPONENTS 9 ;", "COMPONENTS 8 ;")
    def_path = write(tmp_path, "routed.def", text)
    with pytest.raises(CheckError, match=r"drive \(nelo_inv_lc_1\) is missing"):
        routed(def_path=def_path)


@pytest.mark.parametrize("name, given, twin", [
    ("drive", "nelo_inv_lc_1", "nelo_inv_1"),
    ("drive", "nelo_inv_lc_1", "nelo_inv_lci_1"),
    ("combine", "nelo_nand2_lci_1", "nelo_nand2_lc_1"),
    ("hold", "nelo_dlhq_lc_1", "nelo_dlhq_1"),
])
def test_a_lector_instance_swapped_to_its_twin_fails(tmp_path, name, given, twin):
    def_path = edited(tmp_path, ROUTED, f"- {name} {given}", f"- {name} {twin}")
    with pytest.raises(CheckError, match=f"{name} was {given} and is {twin}"):
        routed(def_path=def_path)


def test_a_lector_instance_that_was_not_given_fails(tmp_path):
    def_path = edited(tmp_path, ROUTED, "- _0_ nelo_nand2_1", "- _0_ nelo_nand2_lc_1")
    with pytest.raises(CheckError, match="_0_ is nelo_nand2_lc_1, which the given netlist "
                                         "does not hold"):
        routed(def_path=def_path)


def test_a_given_netlist_without_lector_instances_fails(tmp_path):
    text = NETLIST.read_text()
    for old, new in (("nelo_nand2_lci_1 combine", "nelo_nand2_1 combine"),
                     ("nelo_inv_lc_1 drive", "nelo_inv_1 drive"),
                     ("nelo_dlhq_lc_1 hold", "nelo_dlhq_1 hold")):
        text = text.replace(old, new)
    netlist = write(tmp_path, "plain.v", text)
    with pytest.raises(CheckError, match="holds no lc or lci instance"):
        routed(netlist=netlist)


def test_escaped_names_match_across_verilog_and_def(tmp_path):
    netlist = edited(tmp_path, NETLIST, "nelo_inv_lc_1 drive (", "nelo_inv_lc_1 \\drive[0]  (")
    def_path = edited(tmp_path, ROUTED, "- drive nelo_inv_lc_1", "- drive\\[0\\] nelo_inv_lc_1")
    routed(netlist=netlist, def_path=def_path)


# -------------------------------------------------------- broken inputs ---

@pytest.mark.parametrize("cut", [0.3, 0.7, 0.95])
def test_a_truncated_netlist_fails(tmp_path, cut):
    text = NETLIST.read_text()
    netlist = write(tmp_path, "cut.v", text[:int(len(text) * cut)])
    with pytest.raises(CheckError):
        synthesised(netlist=netlist)


def test_a_netlist_with_an_unparsed_statement_fails(tmp_path):
    netlist = edited(tmp_path, NETLIST, "  wire held;\n", "  wire held;\n  always @(a) y = b;\n")
    with pytest.raises(CheckError, match="line"):
        synthesised(netlist=netlist)


def test_a_netlist_without_the_top_module_fails(tmp_path):
    netlist = edited(tmp_path, NETLIST, "module flow_small(", "module other(")
    with pytest.raises(CheckError, match="holds no module flow_small"):
        synthesised(netlist=netlist)


def test_garbled_liberty_fails(tmp_path):
    text = LIBERTY.read_text()
    liberty = write(tmp_path, "cut.lib", text[:len(text) // 2])
    with pytest.raises(CheckError, match="cannot read the Liberty"):
        synthesised(liberty=liberty)


def test_rtl_without_the_top_module_fails(tmp_path):
    rtl = edited(tmp_path, RTL, "endmodule", "")
    with pytest.raises(CheckError, match="holds no complete module flow_small"):
        synthesised(rtl=rtl)


@pytest.mark.parametrize("cut", [0.2, 0.5])
def test_a_truncated_def_fails(tmp_path, cut):
    text = ROUTED.read_text()
    def_path = write(tmp_path, "cut.def", text[:int(len(text) * cut)])
    with pytest.raises(CheckError):
        routed(def_path=def_path)


def test_a_def_with_fewer_components_than_declared_fails(tmp_path):
    def_path = edited(tmp_path, ROUTED, "COMPONENTS 9 ;", "COMPONENTS 10 ;")
    with pytest.raises(CheckError, match="declares 10 components and holds 9"):
        routed(def_path=def_path)


def test_a_def_component_that_cannot_be_read_fails(tmp_path):
    def_path = edited(tmp_path, ROUTED, "    - _1_ nelo_tiehi", "    _1_ nelo_tiehi")
    with pytest.raises(CheckError, match="cannot read the placed component"):
        routed(def_path=def_path)


@pytest.mark.parametrize("step, option", [("synth", "--netlist"), ("synth", "--rtl"),
                                          ("synth", "--liberty"), ("routed", "--netlist"),
                                          ("routed", "--def")])
def test_a_missing_file_fails_from_the_command_line(tmp_path, step, option):
    inputs = {"--netlist": NETLIST, "--rtl": RTL, "--liberty": LIBERTY, "--def": ROUTED}
    missing = tmp_path / "missing.txt"
    command = [sys.executable, str(ROOT / "flow" / "netlist_check.py"), step, "--top", TOP]
    for name in (("--netlist", "--rtl", "--liberty") if step == "synth"
                 else ("--netlist", "--def")):
        command += [name, str(missing if name == option else inputs[name])]
    if step == "synth":
        command += ["--cells", *CELLS]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "netlist_check: cannot read the" in result.stderr
    assert str(missing) in result.stderr


def test_a_forbidden_cell_fails_from_the_command_line(tmp_path):
    netlist = edited(tmp_path, NETLIST, "nelo_nand2_1 _0_", "nelo_nand2_lc_1 _0_")
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "netlist_check.py"), "synth",
                             "--netlist", str(netlist), "--rtl", str(RTL), "--top", TOP,
                             "--liberty", str(LIBERTY), "--cells", *CELLS],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "_0_ is nelo_nand2_lc_1" in result.stderr
