# ----------------------------------------------------------------------------
# test_char_library.py    functions, arcs, pins and corners
# ----------------------------------------------------------------------------

import pytest

from char import library

# ------------------------------------------------------------- functions ---


@pytest.mark.parametrize("text, table", [
    ("!A", {(0,): 1, (1,): 0}),
    ("A'", {(0,): 1, (1,): 0}),
    ("!(A&B)", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A+B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A^B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!A&B|A&!B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
])
def test_function_truth_table(text, table):
    function = library.Function(text)
    for bits, expected in table.items():
        assert function.evaluate(dict(zip(function.inputs, bits))) == expected


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ B", "!(A&)"])
def test_garbled_function_fails(text):
    with pytest.raises(library.LibraryError):
        library.Function(text)


def test_missing_input_value_fails():
    with pytest.raises(library.LibraryError):
        library.Function("!(A&B)").evaluate({"A": 1})


# ------------------------------------------------------------------ arcs ---

def test_nand_arcs_hold_the_other_input_high():
    found = library.arcs("Y", library.Function("!(A&B)"))
    assert [(arc.pin, arc.sense, arc.side) for arc in found] == [
        ("A", "negative_unate", (("B", 1),)),
        ("B", "negative_unate", (("A", 1),)),
    ]


def test_mux_arcs_cover_every_side_state():
    found = library.arcs("X", library.Function("(A0&!S)|(A1&S)"))
    by_pin = {}
    for arc in found:
        by_pin.setdefault(arc.pin, []).append(arc)
    assert [arc.side for arc in by_pin["A0"]] == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    assert {arc.sense for arc in by_pin["A1"]} == {"positive_unate"}
    assert {arc.sense for arc in by_pin["S"]} == {"positive_unate", "negative_unate"}
    assert library.timing_sense(found, "S") == "non_unate"
    assert library.timing_sense(found, "A0") == "positive_unate"


def test_output_edge_follows_sense():
    negative = library.Arc("Y", "A", "negative_unate", ())
    positive = library.Arc("X", "A", "positive_unate", ())
    assert negative.output_edge("rise") == "fall"
    assert negative.output_edge("fall") == "rise"
    assert positive.output_edge("rise") == "rise"


def test_when_names_every_input():
    assert library.when({"A": 1, "B": 0}) == "A&!B"
    assert [library.when(vector) for vector in library.states(["A", "B"])] == [
        "!A&!B", "!A&B", "A&!B", "A&B"]


# ------------------------------------------------------------------ pins ---

def test_real_cells_read():
    cells = library.read_cells()
    inverter = cells["nelo_inv_lc_1"]
    assert inverter.inputs == ["A"] and inverter.outputs == ["Y"]
    assert inverter.twin == "nelo_inv_1"
    assert not cells["nelo_tap"].logic


def test_pininfo_with_unknown_code_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT cell Y A VDD VSS\n*.PININFO A:I Y:Q VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(library.LibraryError):
        library.read_ports(path, "cell")


def test_port_without_direction_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT cell Y A VDD VSS\n*.PININFO A:I VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(library.LibraryError):
        library.read_ports(path, "cell")


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(library.LibraryError):
        library.read_ports(tmp_path / "none.cdl", "none")


def test_function_on_unknown_pin_fails(tmp_path):
    (tmp_path / "cell.cdl").write_text(
        ".SUBCKT cell Y A VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n.ENDS\n")
    table = tmp_path / "cells.toml"
    table.write_text('[cell]\nfunction = {Y = "!(A&B)"}\n')
    with pytest.raises(library.LibraryError):
        library.read_cells(table)


# --------------------------------------------------------------- corners ---

def test_specification_corners():
    corners = library.read_corners()
    assert corners["tt"] == library.Corner("tt", "tt", 3.3, 25.0)
    assert corners["ss"] == library.Corner("ss", "ss", 3.0, 125.0)
    assert corners["tt"].library_name == "nelo_tt_3p30V_25C"
    assert corners["ss"].library_name == "nelo_ss_3p00V_125C"
    assert corners["ss"].section == "mos_ss"


def test_cold_corner_name():
    assert library.Corner("ff", "ff", 3.6, -40).library_name == "nelo_ff_3p60V_m40C"


@pytest.mark.parametrize("text", [
    "[[corner]]\nname = 'tt'\nprocess = 'nokit'\nvdd = 3.3\ntemp = 25\n",
    "[[corner]]\nname = 'tt'\nvdd = 3.3\ntemp = 25\n",
    "[[corner]\nname = 'tt'\n",
    "kind = 'cells'\n",
])
def test_bad_corner_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(library.LibraryError):
        library.read_corners(path)


# ----------------------------------------------------------------- latch ---

LATCH_CDL = """.SUBCKT nelo_dlhq_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
.ENDS
"""

LATCH_ENTRY = """[nelo_dlhq_1]
function  = {{Q = "{function}"}}

[nelo_dlhq_1.latch]
{lines}
"""

GOOD_LATCH = ['enable = "GATE"', 'data_in = "D"', 'state = "IQ"',
              'nodes = {Q_INT = "true", QN_INT = "inverted"}']


def latch_table(tmp_path, lines=GOOD_LATCH, function="IQ"):
    (tmp_path / "nelo_dlhq_1.cdl").write_text(LATCH_CDL)
    table = tmp_path / "cells.toml"
    table.write_text(LATCH_ENTRY.format(function=function, lines="\n".join(lines)))
    return library.read_cells(table)


def test_latch_entry_is_read(tmp_path):
    cell = latch_table(tmp_path)["nelo_dlhq_1"]
    assert cell.sequential and cell.latch_output == "Q"
    assert len(list(cell.states())) == 6
    with pytest.raises(library.LibraryError, match="sequential"):
        cell.arcs()


@pytest.mark.parametrize("lines, function, message", [
    (GOOD_LATCH[1:], "IQ", "exactly"),
    (GOOD_LATCH[:3] + ['nodes = {Q_INT = "high"}'], "IQ", "true or inverted"),
    (['enable = "CLK"'] + GOOD_LATCH[1:], "IQ", "enable CLK is not an input"),
    (GOOD_LATCH[:2] + ['state = "Q"'] + GOOD_LATCH[3:], "Q", "is a port name"),
    (GOOD_LATCH, "IQN", "0 outputs carry IQ"),
])
def test_garbled_latch_entry_fails(tmp_path, lines, function, message):
    with pytest.raises(library.LibraryError, match=message):
        latch_table(tmp_path, lines, function)


def test_tie_cells_are_the_logic_cells_without_inputs():
    cells = library.read_cells()
    ties = sorted(name for name, cell in cells.items() if cell.tie)
    assert ties == ["nelo_tiehi", "nelo_tielo"]
    assert not cells["nelo_buf_2"].tie and not cells["nelo_fill_1"].tie
