# ----------------------------------------------------------------------------
# test_datasheet.py    datasheet figures, interpolation and refusals
# ----------------------------------------------------------------------------

import json
import pathlib
import re
import shutil

import pytest

from char import library
from views import datasheet
from views.datasheet import DatasheetError

CASES = pathlib.Path(__file__).resolve().parent / "cases"

CORNERS = {"tt": library.Corner("tt", "tt", 3.3, 25.0),
           "ss": library.Corner("ss", "ss", 3.0, 125.0)}

INVERTER = {"Y": library.Function("!A")}
PORTS = ["Y", "A", "VDD", "VSS"]
DIRECTIONS = {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
CELLS = {
    "nelo_inv_1": library.Cell("nelo_inv_1", "Inverter", PORTS, DIRECTIONS, INVERTER,
                               kit_cell="sg13g2_inv_1"),
    "nelo_inv_lc_1": library.Cell("nelo_inv_lc_1", "LECTOR inverter", PORTS, DIRECTIONS,
                                  INVERTER, twin="nelo_inv_1", kit_cell="sg13g2_inv_1"),
    "nelo_tap": library.Cell("nelo_tap", "Ties", ["VDD", "VSS"],
                             {"VDD": "inout", "VSS": "inout"}, {}, physical="tap"),
}

# Points of the kit table between slews 0.174 and 0.3294 and loads 0.001 and
# 0.0234, whose corners hold 0.2, 0.3 (load up), 0.4 (slew up) and 0.8.
SLEW_QUARTER = 0.174 + 0.25 * (0.3294 - 0.174)
LOAD_HALF = (0.001 + 0.0234) / 2


# --------------------------------------------------------------- helpers ---

@pytest.fixture
def tree(tmp_path):
    folders = {name: tmp_path / name for name in ("lib", "lef", "kit")}
    for folder in folders.values():
        folder.mkdir()
    shutil.copy(CASES / "datasheet_limits_tt.lib", folders["lib"] / "nelo_tt_3p30V_25C.lib")
    shutil.copy(CASES / "datasheet_limits_ss.lib", folders["lib"] / "nelo_ss_3p00V_125C.lib")
    shutil.copy(CASES / "datasheet_inv_lc_1.lef", folders["lef"] / "nelo_inv_lc_1.lef")
    shutil.copy(CASES / "datasheet_tap.lef", folders["lef"] / "nelo_tap.lef")
    kit = (CASES / "datasheet_kit.lib").read_text()
    (folders["kit"] / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(kit)
    slow = (kit.replace("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_stdcell_slow_1p08V_125C")
               .replace("nom_voltage : 1.2;", "nom_voltage : 1.08;")
               .replace("nom_temperature : 25;", "nom_temperature : 125;")
               .replace("cell_leakage_power : 63;", "cell_leakage_power : 307;"))
    (folders["kit"] / "sg13g2_stdcell_slow_1p08V_125C.lib").write_text(slow)
    return folders


def edit(path, old, new):
    source = path.read_text()
    assert source.count(old) >= 1, old
    path.write_text(source.replace(old, new))


def stage():
    return datasheet.read_stage(CASES / "datasheet_stage.json")


def sweep(name="datasheet_temperature.json"):
    return datasheet.read_sweep(CASES / name)


def levels(name="datasheet_levels.json"):
    return datasheet.read_levels(CASES / name)


def pages(tree, names=("nelo_inv_lc_1",), heat=None, held=None):
    return datasheet.build(names, tree["lib"], tree["lef"], tree["kit"],
                           cells=CELLS, corners=CORNERS, stage=stage(),
                           sweep=heat or sweep(), levels=held or levels())


def model(tree, name="nelo_inv_lc_1", record=None, heat=None):
    sources = datasheet.Sources(tree["lib"], tree["lef"], tree["kit"])
    return datasheet.sheet(CELLS[name], CELLS, CORNERS, sources, record or stage(),
                           heat or sweep(), levels())


def kit_table(kind="cell_rise"):
    liberty = datasheet.Library(CASES / "datasheet_kit.lib")
    timing = liberty.cell("sg13g2_inv_1").get_groups("pin", "Y")[0].get_groups("timing")[0]
    return liberty.table(timing.get_groups(kind)[0], kind)


# --------------------------------------------------------- interpolation ---

def test_interpolation_inner_point():
    table = kit_table()
    assert datasheet.interpolate(table, SLEW_QUARTER, LOAD_HALF) == pytest.approx(0.3375)
    assert datasheet.interpolate(table, (0.174 + 0.3294) / 2, LOAD_HALF) == pytest.approx(0.425)


def test_interpolation_grid_point():
    table = kit_table()
    assert datasheet.interpolate(table, 0.3294, 0.0234) == 0.8
    assert datasheet.interpolate(table, 0.174, 0.001) == 0.2
    assert datasheet.interpolate(table, 0.0186, 0.001) == 1.0
    assert datasheet.interpolate(table, 2.5074, 0.3) == 1.66


@pytest.mark.parametrize("slew, load", [(0.0185, 0.02), (2.5075, 0.02),
                                        (0.3, 0.0009), (0.3, 0.3001)])
def test_interpolation_outside_table_fails(slew, load):
    with pytest.raises(DatasheetError, match="outside the table"):
        datasheet.interpolate(kit_table(), slew, load)


def test_reference_point_outside_kit_table_fails(tree):
    edit(tree["kit"] / "sg13g2_stdcell_slow_1p08V_125C.lib", '"0.001, 0.0234,', '"0.021, 0.0234,')
    with pytest.raises(DatasheetError, match="sg13g2_stdcell_slow.*outside the table"):
        pages(tree)


def test_kit_figures_at_reference_point(tree):
    rows = {row["name"]: row["figures"] for row in model(tree)["kit"]["rows"]}
    # Hand value: s = 0.126 / 0.1554, t = 0.019 / 0.0224 between 0.2, 0.3, 0.4, 0.8.
    assert rows["Delay A to Y, output rise (ps)"][1] == pytest.approx(653.306, abs=0.01)
    assert rows["Delay A to Y, output fall (ps)"][1] == pytest.approx(326.653, abs=0.01)
    assert rows["Mean leakage (pW)"] == pytest.approx([0.3, 63, 20, 307])


def kit_with_second_group(tree, first, second):
    """Kit inverter with two timing groups from A, scaled by first and second."""
    path = tree["kit"] / "sg13g2_stdcell_typ_1p20V_25C.lib"
    source = path.read_text()
    start = source.index("      timing () {")
    end = source.index("\n      }\n", start) + len("\n      }\n")
    block = source[start:end]

    def scaled(factor):
        lines = []
        for line in block.splitlines(keepends=True):
            if line.strip().startswith('"') and "index" not in line:
                values = line.strip().rstrip(", \\\n").strip('"').split(", ")
                tail = line[line.rindex('"') + 1:]
                indent = line[:len(line) - len(line.lstrip())]
                line = indent + '"' + ", ".join(f"{float(value) * factor:g}"
                                                for value in values) + '"' + tail
            lines.append(line)
        return "".join(lines)

    path.write_text(source[:start] + scaled(first) + scaled(second) + source[end:])


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_kit_keeps_the_slowest_timing_group_in_both_orders(tree, first, second):
    kit_with_second_group(tree, first, second)
    rows = {row["name"]: row["figures"] for row in model(tree)["kit"]["rows"]}
    assert rows["Delay A to Y, output rise (ps)"][1] == pytest.approx(2 * 653.306, abs=0.02)


# ------------------------------------------------------------- figures ---

def test_reference_entry_is_exact(tree):
    rise, fall = model(tree)["arcs"][0]["edges"]
    assert rise["edge"] == "rise" and fall["edge"] == "fall"
    assert rise["delay"] == [0.222 * 1e3, 0.322 * 1e3]
    assert rise["slew"] == [0.622 * 1e3, 0.722 * 1e3]
    assert fall["delay"] == [0.422 * 1e3, 0.522 * 1e3]
    assert fall["slew"] == [0.822 * 1e3, 0.922 * 1e3]


@pytest.mark.parametrize("swapped", [False, True])
def test_rise_and_fall_columns(tree, swapped):
    if swapped:
        for path in [*tree["lib"].iterdir(), *tree["kit"].iterdir()]:
            edit(path, "cell_rise", "cell_was_rise")
            edit(path, "cell_fall", "cell_rise")
            edit(path, "cell_was_rise", "cell_fall")
        for path in tree["lib"].iterdir():
            edit(path, "rise_transition", "was_rise_transition")
            edit(path, "fall_transition", "rise_transition")
            edit(path, "was_rise_transition", "fall_transition")
    slow = "| 222 | 322 | 622 | 722 |"
    fast = "| 422 | 522 | 822 | 922 |"
    rise, fall = (fast, slow) if swapped else (slow, fast)
    kit_rise, kit_fall = ("327", "653") if swapped else ("653", "327")
    page = pages(tree)["nelo_inv_lc_1"]
    assert f"| A to Y | rise {rise}" in page
    assert f"| A to Y | fall {fall}" in page
    assert f"| Delay A to Y, output rise (ps) | {rise.split()[1]} | {kit_rise} |" in page
    assert f"| Delay A to Y, output fall (ps) | {fall.split()[1]} | {kit_fall} |" in page


def test_twin_ratio_is_cell_over_twin(tree):
    twin = model(tree)["twin"]
    assert twin["mean"] == pytest.approx([0.6, 80])
    assert twin["ratio"] == pytest.approx([0.5, 0.25])
    page = pages(tree)["nelo_inv_lc_1"]
    assert "| Mean of nelo_inv_1 (pW) | 0.600 | 80.0 |" in page
    assert "| Ratio | 0.500 | 0.250 |" in page


def test_leakage_rows(tree):
    page = pages(tree)["nelo_inv_lc_1"]
    assert "| A = 0 | `!A` | 0.200 | 10.0 |" in page
    assert "| A = 1 | `A` | 0.400 | 30.0 |" in page
    assert "| Mean | | 0.300 | 20.0 |" in page


def test_pins_and_size(tree):
    page = pages(tree)["nelo_inv_lc_1"]
    assert "| A | input | 5.20 | 4.90 |" in page
    assert "| 5 | 2.40 | 1 | 5.04 | 12.1 |" in page


# ---------------------------------------------------------------- limits ---

def test_limits_per_corner(tree):
    page = pages(tree)["nelo_inv_lc_1"]
    assert "| A | Max transition (ns) | 3.00 | 2.50 |" in page
    assert "| Y | Max capacitance (pF) | 0.0703 | 0.0581 |" in page
    limits = {row["pin"]: row["figures"] for row in model(tree)["limits"]}
    assert limits == {"A": [3.0, 2.5], "Y": [0.0703, 0.0581]}


@pytest.mark.parametrize("corner", ["tt_3p30V_25C", "ss_3p00V_125C"])
@pytest.mark.parametrize("line, message", [
    ("      max_capacitance : {};\n", "0 max_capacitance attributes"),
    ("      max_transition : {};\n", "0 max_transition attributes"),
])
def test_missing_limit_fails(tree, corner, line, message):
    path = tree["lib"] / f"nelo_{corner}.lib"
    value = {"tt_3p30V_25C": ("3", "0.0703"), "ss_3p00V_125C": ("2.5", "0.0581")}[corner]
    edit(path, line.format(value[0] if "transition" in line else value[1]), "")
    with pytest.raises(DatasheetError, match=f"nelo_inv_lc_1 pin .*{message}"):
        pages(tree)


@pytest.mark.parametrize("old, new, message", [
    ("max_capacitance : 0.0581;", "max_capacitance : 0.05x1;", "cannot read the number"),
    ("max_capacitance : 0.0581;", "max_capacitance : 0;", "is not above zero"),
    ("max_transition : 2.5;", "max_transition : -2.5;", "is not above zero"),
    ("max_capacitance : 0.0581;", "max_capacitance : 0.0581;\n      max_capacitance : 0.06;",
     "2 max_capacitance attributes"),
])
def test_garbled_limit_fails(tree, old, new, message):
    edit(tree["lib"] / "nelo_ss_3p00V_125C.lib", old, new)
    with pytest.raises(DatasheetError, match=message):
        pages(tree)


def test_tap_holds_size_only(tree):
    page = pages(tree, ["nelo_tap"])["nelo_tap"]
    assert "It holds no logic" in page
    assert "## 2. Size" in page
    assert "| 3 | 1.44 | 1 | 5.04 | 7.26 |" in page
    assert "## 3." not in page


@pytest.mark.parametrize("value, text", [(0.239589, "0.240"), (449.485, "449"),
                                         (1634.73, "1635"), (-38.19, "-38.2"), (0, "0"),
                                         (0.2834 * (1 + 1e-6), "0.283")])
def test_figure(value, text):
    assert datasheet.figure(value) == text


@pytest.mark.parametrize("function, words", [
    ("!A", "the inverse of A"),
    ("!(A&B)", "the inverse of (A and B)"),
    ("A&B|C", "(A and B) or C"),
    ("A&B&!C", "A and B and not C"),
])
def test_function_in_words(function, words):
    assert datasheet.phrase(library.Function(function).tree, top=True) == words


# ------------------------------------------------------------- refusals ---

@pytest.mark.parametrize("old, new, message", [
    ('value : 30;\n    }\n    pin (A)', 'value : 30;\n    }\n    pin (A', "cannot read the Liberty"),
    ('"0.32, 0.321, 0.322,', '"0.32, 0.321, 0.3x2,', "cannot read the number"),
    ('"0.32, 0.321, 0.322, 0.323, 0.324"', '"0.32, 0.321, 0.322, 0.323"', "do not match"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance",
     "axes"),
    ('index_2 ("0.002, 0.006, 0.02,', 'index_2 ("0.002, 0.006, 0.021,',
     "holds no grid point at the reference"),
])
def test_garbled_liberty_fails(tree, old, new, message):
    edit(tree["lib"] / "nelo_ss_3p00V_125C.lib", old, new)
    with pytest.raises(DatasheetError, match=message):
        pages(tree)


def test_missing_liberty_fails(tree):
    (tree["lib"] / "nelo_tt_3p30V_25C.lib").unlink()
    with pytest.raises(DatasheetError, match="nelo_tt_3p30V_25C.lib"):
        pages(tree)


@pytest.mark.parametrize("cell", ["nelo_inv_lc_1", "nelo_inv_1"])
def test_cell_missing_from_liberty_fails(tree, cell):
    edit(tree["lib"] / "nelo_ss_3p00V_125C.lib", f"cell ({cell})", "cell (nelo_other)")
    with pytest.raises(DatasheetError, match=f"nelo_ss_3p00V_125C.lib holds no cell {cell}"):
        pages(tree)


def test_kit_cell_missing_fails(tree):
    edit(tree["kit"] / "sg13g2_stdcell_typ_1p20V_25C.lib", "cell (sg13g2_inv_1)",
         "cell (sg13g2_inv_2)")
    with pytest.raises(DatasheetError, match="holds no cell sg13g2_inv_1"):
        pages(tree)


def test_missing_lef_fails(tree):
    (tree["lef"] / "nelo_inv_lc_1.lef").unlink()
    with pytest.raises(DatasheetError, match="nelo_inv_lc_1.lef"):
        pages(tree)


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 2.400 BY 5.040 ;", "", "no SIZE"),
    ("SIZE 2.400 BY", "SIZE 2.4x0 BY", "cannot read the number"),
    ("MACRO nelo_inv_lc_1", "MACRO nelo_inv_2", "no MACRO"),
    ("SIZE 2.400 BY", "SIZE 2.410 BY", "sites, expected a whole number"),
    ("BY 5.040", "BY 5.050", "rows, expected a whole number"),
])
def test_garbled_lef_fails(tree, old, new, message):
    edit(tree["lef"] / "nelo_inv_lc_1.lef", old, new)
    with pytest.raises(DatasheetError, match=message):
        pages(tree)


def test_duplicated_leakage_state_fails(tree):
    edit(tree["lib"] / "nelo_tt_3p30V_25C.lib", 'when : "A";\n      value : 0.4;',
         'when : "!A";\n      value : 0.4;')
    with pytest.raises(DatasheetError, match="listed twice"):
        pages(tree)


def test_missing_leakage_state_fails(tree):
    edit(tree["lib"] / "nelo_tt_3p30V_25C.lib",
         'leakage_power () {\n      when : "A";\n      value : 0.4;\n    }\n', "")
    with pytest.raises(DatasheetError, match="no leakage for the state A"):
        pages(tree)


@pytest.mark.parametrize("when, message", [("A|!A", "covers 2 states"),
                                           ("A&B", "no value for B")])
def test_leakage_state_not_one_input_state_fails(tree, when, message):
    edit(tree["lib"] / "nelo_tt_3p30V_25C.lib", 'when : "A";\n      value : 0.4;',
         f'when : "{when}";\n      value : 0.4;')
    with pytest.raises(DatasheetError, match=message):
        pages(tree)


# ------------------------------------------------------------- next stage ---

def test_stage_rows_take_the_worst_within_the_limits(tree):
    found = model(tree)["stage"]
    assert found["derate"] == {"fall": 5.0, "rise": -4.0}
    rows = {(row["corner"], row["edge"]): (row["error"], row["derated"])
            for row in found["rows"]}
    assert rows[("tt", "fall")] == pytest.approx((-9.0, -4.4))
    assert rows[("ss", "rise")] == pytest.approx((9.2, 4.9))


def test_stage_record_without_the_cell_derate_fails():
    record = json.loads((CASES / "datasheet_stage.json").read_text())
    record["derate"] = {"nelo_nand2_lc_1": {"fall": 0.0, "rise": -0.03}}
    with pytest.raises(DatasheetError, match="does not give nelo_inv_lc_1 a derate"):
        datasheet.stage_rows(CELLS["nelo_inv_lc_1"], CORNERS.values(), record)


def test_stage_worst_in_both_orders(tree):
    record = stage()
    record["cases"].reverse()
    rows = {(row["corner"], row["edge"]): row["error"] for row in model(tree, record=record)
            ["stage"]["rows"]}
    assert rows[("tt", "fall")] == pytest.approx(-9.0)
    assert rows[("tt", "rise")] == pytest.approx(5.3)


def test_stage_derate_is_on_the_page(tree):
    page = pages(tree)["nelo_inv_lc_1"]
    assert "is derated by +5 % after a falling edge and -4 % after a rising edge" in page
    assert "at two loads, four nelo_inv_1 inputs and this cell's max_capacitance" in page
    assert "so the derate is no bound there" in page
    assert "| tt | fall | -9.0 | -4.4 |" in page


def test_lector_sheet_without_stage_record_fails(tree):
    sources = datasheet.Sources(tree["lib"], tree["lef"], tree["kit"])
    with pytest.raises(DatasheetError, match="no two-stage record"):
        datasheet.sheet(CELLS["nelo_inv_lc_1"], CELLS, CORNERS, sources)


def test_stage_record_without_an_edge_fails(tree):
    record = stage()
    record["cases"] = [row for row in record["cases"]
                       if not (row["corner"] == "ss" and row["driver_edge"] == "fall")]
    with pytest.raises(DatasheetError, match="no fall of nelo_inv_lc_1 at ss"):
        model(tree, record=record)


def test_stage_record_with_only_the_max_load_fails(tree):
    record = stage()
    record["cases"] = [row for row in record["cases"] if row["load"] == "max"]
    with pytest.raises(DatasheetError, match="holds no"):
        model(tree, record=record)


@pytest.mark.parametrize("text", ['{"cases": [', '{"cases": []}', ""])
def test_garbled_stage_record_fails(tmp_path, text):
    path = tmp_path / "two_stage.json"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="two-stage record"):
        datasheet.read_stage(path)


# ------------------------------------------------------------ temperature ---

def test_sweep_with_a_crossing(tree):
    page = pages(tree)["nelo_inv_lc_1"]
    assert "## 6. Leakage\n" in page
    assert "## 7. Leakage over temperature" in page
    assert "## 8. Static levels" in page
    assert "## 9. Nearest kit cell" in page
    assert "at tt (3.3 V) from -40 to 125 C, in pW" in page
    assert "| Temperature (C) | nelo_inv_lc_1 (pW) | nelo_inv_1 (pW) | Ratio |" in page
    assert "| -40 | 0.0100 | 0.0400 | 0.250 |" in page
    assert "| 85 | 10.0 | 8.00 | 1.25 |" in page
    assert "| 125 | 100 | 40.0 | 2.50 |" in page
    # log ratio -0.223 at 55 C and +0.223 at 85 C, so the crossing is at 70 C
    assert ("In these runs of char/temperature.py on the netlist of `signoff extract`, "
            "the ratio crosses 1 at 70 C.") in page
    assert "the record of char/temperature.py" in page.splitlines()[2]


def test_sweep_without_a_crossing(tree):
    page = pages(tree, heat=sweep("datasheet_temperature_flat.json"))["nelo_inv_lc_1"]
    assert "| 125 | 36.0 | 40.0 | 0.900 |" in page
    assert "the ratio stays below 1 from -40 to 125 C." in page
    assert "crosses" not in page


def test_sweep_above_one_throughout(tree):
    record = sweep("datasheet_temperature_flat.json")
    for row in record["pairs"][0]["rows"]:
        row["cell"] *= 4
        row["ratio"] *= 4
    page = pages(tree, heat=record)["nelo_inv_lc_1"]
    assert "| -40 | 0.0480 | 0.0400 | 1.20 |" in page
    assert "the ratio stays above 1 from -40 to 125 C." in page


def other_lector(tree):
    """The test LECTOR inverter renamed to an Iso-LCT cell."""
    for path in tree["lib"].iterdir():
        edit(path, "cell (nelo_inv_lc_1)", "cell (nelo_inv_lci_1)")
    edit(tree["lef"] / "nelo_inv_lc_1.lef", "nelo_inv_lc_1", "nelo_inv_lci_1")
    (tree["lef"] / "nelo_inv_lc_1.lef").rename(tree["lef"] / "nelo_inv_lci_1.lef")
    record = stage()
    for row in record["cases"]:
        row["driver"] = "nelo_inv_lci_1"
    record["derate"] = {"nelo_inv_lci_1": record["derate"]["nelo_inv_lc_1"]}
    cell = CELLS["nelo_inv_lc_1"]
    cells = {**CELLS, "nelo_inv_lci_1": library.Cell("nelo_inv_lci_1", "Iso-LCT inverter",
                                                      cell.ports, cell.directions,
                                                      cell.functions, twin="nelo_inv_1",
                                                      kit_cell="sg13g2_inv_1")}
    return cells, record


def test_cells_without_a_twin_have_no_sweep(tree):
    page = datasheet.build(["nelo_tap"], tree["lib"], tree["lef"], tree["kit"], cells=CELLS,
                           corners=CORNERS, stage=stage())
    assert "over temperature" not in page["nelo_tap"]
    assert "char/temperature.py" not in page["nelo_tap"]


def test_iso_lct_sheet_without_a_sweep_fails(tree):
    cells, record = other_lector(tree)
    with pytest.raises(DatasheetError, match="nelo_inv_lci_1 is a LECTOR cell and no "
                                             "temperature record"):
        datasheet.build(["nelo_inv_lci_1"], tree["lib"], tree["lef"], tree["kit"],
                        cells=cells, corners=CORNERS, stage=record)


def test_y_lct_sheet_without_a_sweep_fails(tree):
    sources = datasheet.Sources(tree["lib"], tree["lef"], tree["kit"])
    with pytest.raises(DatasheetError, match="no temperature record"):
        datasheet.sheet(CELLS["nelo_inv_lc_1"], CELLS, CORNERS, sources, stage())


@pytest.mark.parametrize("temperature", [-40, 85, 125])
def test_sweep_missing_a_temperature_fails(tree, temperature):
    record = sweep()
    pair = record["pairs"][0]
    pair["rows"] = [row for row in pair["rows"] if row["temperature"] != temperature]
    with pytest.raises(DatasheetError, match="temperatures .* expected"):
        pages(tree, heat=record)


def test_sweep_missing_the_pair_fails(tree):
    record = sweep()
    record["pairs"][0]["cell"] = "nelo_nand2_lc_1"
    with pytest.raises(DatasheetError, match="0 pairs of nelo_inv_lc_1"):
        pages(tree, heat=record)


def change(record, key, value):
    record["pairs"][0][key] = value
    return record


@pytest.mark.parametrize("record, message", [
    (change(sweep(), "twin", "nelo_nand2_1"), "twin nelo_nand2_1, expected nelo_inv_1"),
    (change(sweep(), "crossing", None), "crossing None, its ratios give 70"),
    (change(sweep(), "crossing", 71.0), "crossing 71.0"),
    (change(sweep("datasheet_temperature_flat.json"), "crossing", 70.0), "its ratios give None"),
    (change(sweep(), "rows", [{**row, "ratio": 0.26} if row["temperature"] == -40 else row
                               for row in sweep()["pairs"][0]["rows"]]), "ratio 0.26 at -40 C"),
    (change(sweep(), "rows", [{**row, "twin": None} if row["temperature"] == 25 else row
                               for row in sweep()["pairs"][0]["rows"]]), "no positive figure"),
    (change(sweep(), "rows", [{key: value for key, value in row.items() if key != "cell"}
                              for row in sweep()["pairs"][0]["rows"]]), "no 'cell' entry"),
    (change(sweep(), "rows", 3), "cannot read the record"),
])
def test_garbled_sweep_fails(tree, record, message):
    with pytest.raises(DatasheetError, match=message):
        pages(tree, heat=record)


@pytest.mark.parametrize("text", ['{"pairs": [', '{"pairs": []}', ""])
def test_garbled_sweep_record_fails(tmp_path, text):
    path = tmp_path / "temperature.json"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="temperature record"):
        datasheet.read_sweep(path)


# ---------------------------------------------------------------- levels ---

def test_level_rows_take_the_worst_state_of_the_cell(tree):
    page = pages(tree)["nelo_inv_lc_1"]
    assert "## 8. Static levels" in page
    assert "| -40 | 0.0520 | A = 0 | 0.0910 | A = 1 |" in page
    assert "| 125 | 0.520 | A = 0 | 0.910 | A = 1 |" in page
    assert "The specification allows 50 mV for each." in page
    assert "`signoff extract` at ss (3.0 V), with no load, in every input state." in page
    assert "the record of char/levels.py" in page.splitlines()[2]


@pytest.mark.parametrize("first, second, state", [
    (2e-3, 1e-3, "D = 1, GATE = 1, Q = 1"), (1e-3, 2e-3, "D = 0, GATE = 0, Q = 1")])
def test_level_rows_in_both_orders(first, second, state):
    record = levels()
    for run in record["runs"]:
        for entry in run["outputs"]:
            if entry["cell"] == "nelo_dlhq_lc_1" and entry["rail"] == "high":
                entry["level"] = {"d1g1q1": first, "d0g0q1": second}.get(entry["state"], 0.0)
    rows = datasheet.level_rows(LATCHES["nelo_dlhq_lc_1"], record)["rows"]
    assert [row["high"]["state"] for row in rows] == [state, state]
    assert rows[0]["high"]["value"] == pytest.approx(2.0)


def test_latch_level_states_are_named(latch_tree):
    page = latch_page(latch_tree, "nelo_dlhq_lc_1")
    assert "| 125 | 1.50 | D = 1, GATE = 0, Q = 1 | 1.30 | D = 1, GATE = 0, Q = 0 |" in page
    assert "then held for more than 10 us" in page


def test_plain_cells_have_no_level_section(tree):
    page = datasheet.build(["nelo_tap"], tree["lib"], tree["lef"], tree["kit"], cells=CELLS,
                           corners=CORNERS, stage=stage())["nelo_tap"]
    assert "Static levels" not in page


def test_lector_sheet_without_a_level_record_fails(tree):
    sources = datasheet.Sources(tree["lib"], tree["lef"], tree["kit"])
    with pytest.raises(DatasheetError, match="no level record"):
        datasheet.sheet(CELLS["nelo_inv_lc_1"], CELLS, CORNERS, sources, stage(), sweep())


def test_level_record_without_the_cell_fails(tree):
    record = levels()
    for run in record["runs"]:
        run["outputs"] = [entry for entry in run["outputs"] if entry["cell"] != "nelo_inv_lc_1"]
    with pytest.raises(DatasheetError, match="no output read at the high rail at -40 C"):
        pages(tree, held=record)


@pytest.mark.parametrize("tag, message", [("a2", "cannot read the bench state 'a2'"),
                                          ("a0b1", "cannot read the bench state 'a0b1'"),
                                          ("", "cannot read the bench state ''")])
def test_garbled_level_state_fails(tree, tag, message):
    record = levels()
    record["runs"][0]["outputs"][2]["state"] = tag
    with pytest.raises(DatasheetError, match=message):
        pages(tree, held=record)


@pytest.mark.parametrize("text", ['{"runs": [', '{"runs": []}', ""])
def test_garbled_level_record_fails(tmp_path, text):
    path = tmp_path / "levels.json"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="level record"):
        datasheet.read_levels(path)


def test_level_record_with_a_garbled_output_fails(tree):
    record = levels()
    del record["runs"][1]["outputs"][2]["prior"]
    with pytest.raises(DatasheetError, match="cannot read the record"):
        pages(tree, held=record)


# ------------------------------------------------------------ command ---

def test_main_writes_pages(tree, tmp_path, capsys):
    out = tmp_path / "out"
    status = datasheet.main(["nelo_inv_lc_1", "nelo_tap", "--lib", str(tree["lib"]),
                             "--lef", str(tree["lef"]), "--kit", str(tree["kit"]),
                             "--stage", str(CASES / "datasheet_stage.json"),
                             "--temperature", str(CASES / "datasheet_temperature.json"),
                             "--levels", str(CASES / "datasheet_levels.json"),
                             "--out", str(out)])
    assert status == 0
    page = (out / "nelo_inv_lc_1.md").read_text()
    assert page.startswith("# nelo_inv_lc_1: ")
    assert "Generated by views/datasheet.py from " in page.splitlines()[2]
    assert "nelo_tt_3p30V_25C.lib" in page.splitlines()[2]
    for text in (str(tmp_path), "/opt", "/work"):
        assert text not in page
    assert (out / "nelo_tap.md").exists()


def test_main_without_the_sweep_record_fails(tree, tmp_path, capsys):
    status = datasheet.main(["nelo_inv_lc_1", "--lib", str(tree["lib"]),
                             "--lef", str(tree["lef"]), "--kit", str(tree["kit"]),
                             "--stage", str(CASES / "datasheet_stage.json"),
                             "--temperature", str(tmp_path / "none.json"),
                             "--out", str(tmp_path / "out")])
    assert status == 1
    assert "temperature record" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_main_refuses_with_message(tree, tmp_path, capsys):
    (tree["lef"] / "nelo_tap.lef").unlink()
    status = datasheet.main(["nelo_tap", "--lib", str(tree["lib"]), "--lef", str(tree["lef"]),
                             "--kit", str(tree["kit"]), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "nelo_tap.lef" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------- latch ---

LATCH_CASES = CASES / "latch_liberty"
LATCH_PORTS = ["Q", "D", "GATE", "VDD", "VSS"]
LATCH_DIRECTIONS = {"Q": "output", "D": "input", "GATE": "input", "VDD": "inout",
                    "VSS": "inout"}
LATCH_KEYS = {"enable": "GATE", "data_in": "D", "state": "IQ"}
LATCHES = {
    "nelo_dlhq_1": library.Cell("nelo_dlhq_1", "D latch", LATCH_PORTS, LATCH_DIRECTIONS,
                                {"Q": library.Function("IQ")}, kit_cell="sg13g2_dlhq_1",
                                latch=LATCH_KEYS),
    "nelo_dlhq_lc_1": library.Cell("nelo_dlhq_lc_1", "LECTOR D latch", LATCH_PORTS,
                                   LATCH_DIRECTIONS, {"Q": library.Function("IQ")},
                                   twin="nelo_dlhq_1", kit_cell="sg13g2_dlhq_1",
                                   latch=LATCH_KEYS),
}


def scaled(text, tables=1.0, leakage=1.0):
    """Every table entry times tables and every leakage figure times leakage."""
    def times(factor):
        def replace(match):
            values = ", ".join(f"{float(item) * factor:.6g}"
                               for item in match.group(2).split(","))
            return match.group(1) + values + match.group(3)
        return replace
    text = re.sub(r'^(\s+")([^"]*)(")', times(tables), text, flags=re.M)
    return re.sub(r"^(\s+(?:value|cell_leakage_power) : )(\S+)(;)", times(leakage), text,
                  flags=re.M)


def with_lector(text):
    """The latch of the file followed by a LECTOR copy, twice as slow and 0.6 times the leakage."""
    start = text.index("  cell (nelo_dlhq_1) {")
    end = text.rindex("\n}")
    copy = scaled(text[start:end], 2.0, 0.6).replace("cell (nelo_dlhq_1)",
                                                     "cell (nelo_dlhq_lc_1)")
    return text[:end] + "\n\n" + copy + text[end:]


@pytest.fixture
def latch_tree(tmp_path):
    folders = {name: tmp_path / name for name in ("lib", "lef", "kit")}
    for folder in folders.values():
        folder.mkdir()

    # ss is the tt case with every entry 1.2 times as large
    typical = (LATCH_CASES / "latch_tt.lib").read_text()
    slow = scaled(typical, 1.2, 1.2).replace("nelo_tt_3p30V_25C", "nelo_ss_3p00V_125C")
    (folders["lib"] / "nelo_tt_3p30V_25C.lib").write_text(with_lector(typical))
    (folders["lib"] / "nelo_ss_3p00V_125C.lib").write_text(with_lector(slow))

    lef = (LATCH_CASES / "nelo_dlhq_1.lef").read_text()
    (folders["lef"] / "nelo_dlhq_1.lef").write_text(lef)
    (folders["lef"] / "nelo_dlhq_lc_1.lef").write_text(lef.replace("nelo_dlhq_1",
                                                                   "nelo_dlhq_lc_1"))
    kit = (LATCH_CASES / "kit_dlhq.lib").read_text()
    (folders["kit"] / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(kit)
    (folders["kit"] / "sg13g2_stdcell_slow_1p08V_125C.lib").write_text(
        kit.replace("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_stdcell_slow_1p08V_125C")
           .replace("nom_voltage : 1.2;", "nom_voltage : 1.08;")
           .replace("nom_temperature : 25;", "nom_temperature : 125;"))
    return folders


def latch_sweep():
    record = sweep()
    record["pairs"][0].update(cell="nelo_dlhq_lc_1", twin="nelo_dlhq_1")
    return record


def latch_page(tree, name="nelo_dlhq_1", heat=None, cells=LATCHES):
    return datasheet.build([name], tree["lib"], tree["lef"], tree["kit"], cells=cells,
                           corners=CORNERS, sweep=heat or latch_sweep(),
                           levels=levels())[name]


def test_latch_table(latch_tree):
    page = latch_page(latch_tree)
    assert ("Output Q follows D while GATE is high and holds its value while GATE is low."
            in page)
    table = page[page.index("| GATE | D | Q |"):page.index("## 3. Pins")].split("\n")
    assert table[:5] == ["| GATE | D | Q |", "|---|---|---|", "| 1 | 0 | 0 |", "| 1 | 1 | 1 |",
                         "| 0 | X | no change |"]
    assert "truth table" not in page


def test_latch_delays_at_the_reference_point(latch_tree):
    page = latch_page(latch_tree)
    assert "| D to Q | rise | 387 | 464 | 207 | 248 |" in page
    assert "| GATE to Q | fall | 322 | 386 | 168 | 202 |" in page
    assert "The arc from GATE starts at its rising edge." in page


@pytest.mark.parametrize("row", [
    "| Setup | D rise | 0.03 | 182 | 218 |",
    "| Setup | D fall | 3 | 571 | 685 |",
    "| Hold | D rise | 0.03 | -121 | -145 |",
    "| Hold | D fall | 3 | -449 | -539 |",
    "| Least pulse | GATE high | 0.03 | 412 | 494 |",
    "| Least pulse | GATE high | 3 | 2386 | 2863 |",
])
def test_latch_constraint_rows(latch_tree, row):
    assert row in latch_page(latch_tree)


def test_latch_constraint_rows_in_order(latch_tree):
    page = latch_page(latch_tree)
    names = [line.split(" | ")[0:3] for line in page.splitlines()
             if line.startswith(("| Setup |", "| Hold |", "| Least pulse |"))]
    assert names == [[f"| {check}", f"{pin} {edge}", slew]
                     for check, pin, edges in (("Setup", "D", ("rise", "fall")),
                                               ("Hold", "D", ("rise", "fall")),
                                               ("Least pulse", "GATE", ("high",)))
                     for edge in edges for slew in ("0.03", "3")]


def test_latch_leakage_by_state(latch_tree):
    page = latch_page(latch_tree)
    assert "| D = 0, GATE = 0, Q = 1 | `!D&!GATE&Q` | 2.67 | 3.20 |" in page
    assert "| D = 1, GATE = 1, Q = 1 | `D&GATE&Q` | 2.35 | 2.82 |" in page
    assert "| Mean | | 2.49 | 2.99 |" in page
    assert sum(line.startswith("| D = ") for line in page.splitlines()) == 6


def test_latch_kit_comparison(latch_tree):
    page = latch_page(latch_tree)
    # the kit tables are linear in each slew and load, so interpolation is exact
    assert "| Delay D to Q, output rise (ps) | 387 | 220 | 464 | 220 |" in page
    assert "| Setup, D rise, slews 0.03 ns (ps) | 182 | 104 | 218 | 104 |" in page
    # 3 ns lies past the kit's index, which ends at 2.5074 ns
    assert "| Setup, D rise, slews 3 ns (ps) | 528 | 401 | 634 | 401 |" in page
    assert "| Least pulse, GATE high, slews 3 ns (ps) | 2386 | 4092 | 2863 | 4092 |" in page
    assert ("The slew of 3 ns lies outside that index, so the kit's entries at 2.51 ns, the "
            "end of its index, are taken there.") in page


def test_plain_latch_has_no_twin_or_stage(latch_tree):
    page = latch_page(latch_tree)
    assert "twin" not in page
    assert "two-stage" not in page
    assert "over temperature" not in page


def test_lector_latch_against_its_twin(latch_tree):
    page = latch_page(latch_tree, "nelo_dlhq_lc_1")
    assert "| Leakage ratio | 0.600 | 0.600 |" in page
    assert "| Delay ratio D to Q, output rise | 2.00 | 2.00 |" in page
    assert "| Delay ratio GATE to Q, output fall | 2.00 | 2.00 |" in page
    assert "covers combinational drivers only" in page
    assert "is derated by" not in page
    assert "## 7. Leakage over temperature" in page
    assert "The mean leakage over the static states of nelo_dlhq_lc_1" in page
    assert "| nelo_dlhq_lc_1 (pW) | nelo_dlhq_1 (pW) |" in page


def test_lector_latch_twin_delay_of_zero_fails(latch_tree):
    path = latch_tree["lib"] / "nelo_ss_3p00V_125C.lib"
    edit(path, '"0.3612, 0.4644, 0.996"', '"0.3612, 0, 0.996"')
    with pytest.raises(DatasheetError, match="nelo_dlhq_1 D to Q: cell_rise 0 ps is not above "
                                             "zero"):
        latch_page(latch_tree, "nelo_dlhq_lc_1")


def test_lector_latch_twin_delay_just_above_zero_passes(latch_tree):
    path = latch_tree["lib"] / "nelo_ss_3p00V_125C.lib"
    edit(path, '"0.3612, 0.4644, 0.996"', '"0.3612, 0.0009288, 0.996"')
    assert "| Delay ratio D to Q, output rise | 2.00 | 1000 |" in latch_page(latch_tree,
                                                                         "nelo_dlhq_lc_1")


def test_lector_latch_twin_that_is_no_latch_fails(latch_tree):
    cells = {**LATCHES, "nelo_dlhq_lc_1": library.Cell(
        "nelo_dlhq_lc_1", "LECTOR D latch", LATCH_PORTS, LATCH_DIRECTIONS,
        {"Q": library.Function("IQ")}, twin="nelo_inv_1", kit_cell="sg13g2_dlhq_1",
        latch=LATCH_KEYS), "nelo_inv_1": CELLS["nelo_inv_1"]}
    with pytest.raises(DatasheetError, match="nelo_inv_1 does not have the arcs of "
                                             "nelo_dlhq_lc_1"):
        latch_page(latch_tree, "nelo_dlhq_lc_1", cells=cells)


def test_lector_latch_without_its_sweep_pair_fails(latch_tree):
    with pytest.raises(DatasheetError, match="0 pairs of nelo_dlhq_lc_1"):
        latch_page(latch_tree, "nelo_dlhq_lc_1", heat=sweep())


def test_lector_latch_without_a_sweep_fails(latch_tree):
    sources = datasheet.Sources(latch_tree["lib"], latch_tree["lef"], latch_tree["kit"])
    with pytest.raises(DatasheetError, match="nelo_dlhq_lc_1 is a LECTOR cell and no "
                                             "temperature record"):
        datasheet.sheet(LATCHES["nelo_dlhq_lc_1"], LATCHES, CORNERS, sources)


EXTRA_LEAKAGE = """    leakage_power () {
      when : "D&GATE&!Q";
      value : 2.5;
    }
    latch (IQ, IQN) {"""


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : setup_falling;", "timing_type : setup_rising;",
     "no setup_falling timing group from GATE"),
    ("timing_type : hold_falling;", "", "no hold_falling timing group from GATE"),
    ("timing_type : min_pulse_width;", "timing_type : minimum_period;",
     "no min_pulse_width timing group from GATE"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;",
     "no rising_edge timing group from GATE"),
    ("rise_constraint (width_2)", "rise_off (width_2)", "0 rise_constraint tables"),
    ("latch (IQ, IQN) {", "latch_off (IQ, IQN) {", "0 latch groups"),
    ('data_in : "D";', 'data_in : "GATE";', "latch data_in is 'GATE'"),
    ('index_1 ("0.03, 3");\n    index_2 ("0.03, 3");', 'index_1 ("0.03, 3.1");\n    '
     'index_2 ("0.03, 3");', "constrained_pin_transition index holds no point at 3 ns"),
    ('index_1 ("0.03, 3");\n  }', 'index_1 ("0.1, 3");\n  }',
     "related_pin_transition index holds no point at 0.03 ns"),
    ('when : "D&GATE&Q";', 'when : "D&GATE&!Q";', "covers 0 states"),
    ('    latch (IQ, IQN) {', EXTRA_LEAKAGE, "covers 0 states"),
    ('    leakage_power () {\n      when : "D&GATE&Q";\n      value : 2.35;\n    }\n', "",
     "no leakage for the state D&GATE&Q"),
])
def test_latch_fault_fails(latch_tree, old, new, message):
    # the first match lies in the templates or in nelo_dlhq_1, ahead of its LECTOR copy
    path = latch_tree["lib"] / "nelo_tt_3p30V_25C.lib"
    source = path.read_text()
    assert old in source, old
    path.write_text(source.replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        latch_page(latch_tree)


def test_kit_latch_without_a_pulse_width_fails(latch_tree):
    edit(latch_tree["kit"] / "sg13g2_stdcell_slow_1p08V_125C.lib",
         "timing_type : min_pulse_width;", "timing_type : minimum_period;")
    with pytest.raises(DatasheetError, match="sg13g2_stdcell_slow_1p08V_125C.lib, "
                                             "sg13g2_dlhq_1 pin GATE: no min_pulse_width"):
        latch_page(latch_tree)


def kit_width():
    liberty = datasheet.Library(LATCH_CASES / "kit_dlhq.lib")
    return datasheet.read_latch(liberty, LATCHES["nelo_dlhq_1"], "sg13g2_dlhq_1").width


@pytest.mark.parametrize("slew, held, expected", [
    (0.0186, 0.0186, 0.10976),
    (0.03, 0.03, 0.128),
    (2.5074, 2.5074, 4.09184),
    (3.0, 2.5074, 4.09184),
    (0.001, 0.0186, 0.10976),
])
def test_kit_constraint_holds_slews_within_its_index(slew, held, expected):
    value, taken = datasheet.kit_constraint(kit_width(), (slew,), "kit")
    assert value == pytest.approx(expected * 1e3)
    assert taken == (held,)


def test_main_writes_a_lector_latch_without_the_stage_record(latch_tree, tmp_path, capsys):
    record = tmp_path / "temperature.json"
    record.write_text(json.dumps(latch_sweep()))
    out = tmp_path / "out"
    status = datasheet.main(["nelo_dlhq_lc_1", "--lib", str(latch_tree["lib"]),
                             "--lef", str(latch_tree["lef"]), "--kit", str(latch_tree["kit"]),
                             "--stage", str(tmp_path / "none.json"),
                             "--temperature", str(record),
                             "--levels", str(CASES / "datasheet_levels.json"),
                             "--out", str(out)])
    assert status == 0, capsys.readouterr().err
    assert "covers combinational drivers only" in (out / "nelo_dlhq_lc_1.md").read_text()


# ------------------------------------------------- buffer, ties and fillers ---

SUPPLY_PORTS = {"VDD": "inout", "VSS": "inout"}
NEW_CELLS = {
    "nelo_buf_2": library.Cell("nelo_buf_2", "Buffer, drive 2", ["X", "A", "VDD", "VSS"],
                               {"X": "output", "A": "input", **SUPPLY_PORTS},
                               {"X": library.Function("A")}, kit_cell="sg13g2_buf_2"),
    "nelo_tiehi": library.Cell("nelo_tiehi", "Tie-high", ["L_HI", "VDD", "VSS"],
                               {"L_HI": "output", **SUPPLY_PORTS},
                               {"L_HI": library.Function("1")}, kit_cell="sg13g2_tiehi"),
    "nelo_tielo": library.Cell("nelo_tielo", "Tie-low", ["L_LO", "VDD", "VSS"],
                               {"L_LO": "output", **SUPPLY_PORTS},
                               {"L_LO": library.Function("0")}, kit_cell="sg13g2_tielo"),
    "nelo_fill_2": library.Cell("nelo_fill_2", "Filler, two sites", ["VDD", "VSS"],
                                SUPPLY_PORTS, {}, kit_cell="sg13g2_fill_2", physical="fill"),
}


@pytest.fixture
def new_tree(tmp_path):
    folders = {name: tmp_path / name for name in ("lib", "lef", "kit")}
    for folder in folders.values():
        folder.mkdir()

    # ss is the tt case with tables 1.2 and leakage 100 times as large
    typical = (CASES / "datasheet_new_tt.lib").read_text()
    slow = (scaled(typical, 1.2, 100.0).replace("nelo_tt_3p30V_25C", "nelo_ss_3p00V_125C")
            .replace("nom_voltage : 3.3;", "nom_voltage : 3;").replace("(VDD, 3.3)", "(VDD, 3)")
            .replace("nom_temperature : 25;", "nom_temperature : 125;"))
    (folders["lib"] / "nelo_tt_3p30V_25C.lib").write_text(typical)
    (folders["lib"] / "nelo_ss_3p00V_125C.lib").write_text(slow)

    for name in NEW_CELLS:
        shutil.copy(CASES / "datasheet_new.lef", folders["lef"] / f"{name}.lef")
    kit = (CASES / "datasheet_kit_new.lib").read_text()
    (folders["kit"] / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(kit)
    slow_kit = kit.replace("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_stdcell_slow_1p08V_125C")
    for old, new in (("nom_voltage : 1.2;", "nom_voltage : 1.08;"),
                     ("nom_temperature : 25;", "nom_temperature : 125;"),
                     ("cell_leakage_power : 181;", "cell_leakage_power : 880;"),
                     ("cell_leakage_power : 58;", "cell_leakage_power : 14;"),
                     ("cell_leakage_power : 57;", "cell_leakage_power : 13;")):
        assert slow_kit.count(old) == 1, old
        slow_kit = slow_kit.replace(old, new)
    (folders["kit"] / "sg13g2_stdcell_slow_1p08V_125C.lib").write_text(slow_kit)
    return folders


def new_page(tree, name, cells=NEW_CELLS):
    return datasheet.build([name], tree["lib"], tree["lef"], tree["kit"], cells=cells,
                           corners=CORNERS)[name]


@pytest.mark.parametrize("row", [
    "| A to X | rise | 122 | 146 | 322 | 386 |",
    "| A to X | fall | 522 | 626 | 722 | 866 |",
    "| A = 0 | `!A` | 1.50 | 150 |",
    "| A = 1 | `A` | 1.30 | 130 |",
    "| Mean | | 1.40 | 140 |",
    "| A | input | 5.40 | 5.40 |",
    "| X | Max capacitance (pF) | 0.120 | 0.120 |",
    "| 7 | 3.36 | 1 | 5.04 | 16.9 |",
    # Hand value: s = 0.126 / 0.1554, t = 0.019 / 0.0224 between 0.2, 0.3, 0.4 and 0.8.
    "| Delay A to X, output rise (ps) | 122 | 653 | 146 | 653 |",
    "| Output slew A to X, output rise (ps) | 322 | 335 | 386 | 335 |",
    "| Delay A to X, output fall (ps) | 522 | 327 | 626 | 327 |",
    "| Mean leakage (pW) | 1.40 | 181 | 140 | 880 |",
])
def test_buffer_sheet_rows(new_tree, row):
    assert row in new_page(new_tree, "nelo_buf_2")


def test_buffer_sheet_sections(new_tree):
    page = new_page(new_tree, "nelo_buf_2")
    headings = [line for line in page.splitlines() if line.startswith("## ")]
    assert headings == ["## 1. Description", "## 2. Function", "## 3. Pins", "## 4. Size",
                        "## 5. Timing", "## 6. Leakage", "## 7. Nearest kit cell"]
    assert "Output X is A (`A` in Liberty syntax)." in page
    assert "twin" not in page and "two-stage" not in page


@pytest.mark.parametrize("name, pin, level, kit", [
    ("nelo_tiehi", "L_HI", 1, "| Leakage (pW) | 0.0000550 | 58.0 | 0.00550 | 14.0 |"),
    ("nelo_tielo", "L_LO", 0, "| Leakage (pW) | 0.0000550 | 57.0 | 0.00550 | 13.0 |"),
])
def test_tie_sheet(new_tree, name, pin, level, kit):
    page = new_page(new_tree, name)
    headings = [line for line in page.splitlines() if line.startswith("## ")]
    assert headings == ["## 1. Description", "## 2. Function", "## 3. Pins", "## 4. Size",
                        "## 5. Leakage", "## 6. Nearest kit cell"]
    assert f"Output {pin} is constant {level} (`{level}` in Liberty syntax)." in page
    assert f"| {pin} | output |" in page
    assert "| 5 | 2.40 | 1 | 5.04 | 12.1 |" in page
    assert "| Leakage | 0.0000550 | 0.00550 |" in page
    assert "| Area (um2) | 12.1 | 7.26 | 12.1 | 7.26 |" in page
    assert kit in page
    assert "sg13g2_stdcell_slow_1p08V_125C.lib" in page.splitlines()[2]


def test_filler_sheet(new_tree):
    # the sheet reads no nelo Liberty, as in the central stage before the fillers exist
    for path in new_tree["lib"].iterdir():
        path.unlink()
    page = new_page(new_tree, "nelo_fill_2")
    assert page.splitlines()[2] == ("Generated by views/datasheet.py from cells/cells.toml, "
                                    "tech/template.toml, nelo_fill_2.lef and "
                                    "sg13g2_stdcell_typ_1p20V_25C.lib. Do not edit.")
    assert "It carries only the frame layers of the row" in page
    assert "| 2 | 0.960 | 1 | 5.04 | 4.84 |" in page
    assert "| Area (um2) | 4.84 | 3.63 |" in page
    headings = [line for line in page.splitlines() if line.startswith("## ")]
    assert headings == ["## 1. Description", "## 2. Size", "## 3. Nearest kit cell"]


def test_tie_leakage_of_zero_passes(new_tree):
    edit(new_tree["lib"] / "nelo_ss_3p00V_125C.lib", "cell_leakage_power : 0.0055;",
         "cell_leakage_power : 0;")
    assert "| Leakage | 0.0000550 | 0 |" in new_page(new_tree, "nelo_tiehi")


TIE_TIMING = """      function : "1";
      timing () {
        related_pin : "A";
      }"""

TIE_LEAKAGE = """    cell_leakage_power : 5.5e-05;
    leakage_power () {
      value : 5.5e-05;
    }"""


@pytest.mark.parametrize("old, new, message", [
    ('function : "1";', 'function : "0";', "pin L_HI: function '0', nelo_tiehi ties L_HI to 1"),
    ('function : "1";', 'function : "A";', "pin L_HI: function 'A', nelo_tiehi ties"),
    ('function : "1";', 'function : "(1";', r"pin L_HI: function '\(1' ends too early"),
    ('function : "1";', TIE_TIMING, "a tie output has no timing group"),
    ("    cell_leakage_power : 5.5e-05;\n    pg_pin (VDD)",
     "    cell_leakage_power : -1e-09;\n    pg_pin (VDD)",
     "cell_leakage_power -1e-09 is below zero"),
    ("    cell_leakage_power : 5.5e-05;\n    pg_pin (VDD)", "    pg_pin (VDD)",
     "nelo_tiehi: 0 cell_leakage_power attributes"),
    ("    pin (L_HI) {", "    pin (L_H) {", "0 pin groups named L_HI"),
    ("cell (nelo_tiehi)", "cell (nelo_tie)", "holds no cell nelo_tiehi"),
])
def test_tie_fault_fails(new_tree, old, new, message):
    path = new_tree["lib"] / "nelo_tt_3p30V_25C.lib"
    source = path.read_text()
    assert old in source, old
    path.write_text(source.replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        new_page(new_tree, "nelo_tiehi")


def test_tie_with_a_leakage_group_fails(new_tree):
    path = new_tree["lib"] / "nelo_tt_3p30V_25C.lib"
    edit(path, "    cell_leakage_power : 5.5e-05;\n", TIE_LEAKAGE + "\n")
    with pytest.raises(DatasheetError, match="takes no leakage_power group"):
        new_page(new_tree, "nelo_tiehi")


@pytest.mark.parametrize("old, new, message", [
    ('      function : "1";', '      function : "0";', "sg13g2_tiehi pin L_HI: function '0'"),
    ("    pin (L_HI) {", "    pin (Y) {", "sg13g2_tiehi: 0 pin groups named L_HI"),
    ("cell (sg13g2_tiehi)", "cell (sg13g2_tie)", "holds no cell sg13g2_tiehi"),
])
def test_kit_tie_fault_fails(new_tree, old, new, message):
    edit(new_tree["kit"] / "sg13g2_stdcell_slow_1p08V_125C.lib", old, new)
    with pytest.raises(DatasheetError, match=message):
        new_page(new_tree, "nelo_tiehi")


@pytest.mark.parametrize("old, new, message", [
    ("    is_filler_cell : true;\n  }\n}", "  }\n}", "0 is_filler_cell attributes"),
    ("    is_filler_cell : true;\n  }\n}", "    is_filler_cell : false;\n  }\n}",
     "is_filler_cell is not true"),
    ("cell (sg13g2_fill_2)", "cell (sg13g2_fill_3)", "holds no cell sg13g2_fill_2"),
    ("    area : 3.6288;\n", "", "0 area attributes"),
])
def test_kit_filler_fault_fails(new_tree, old, new, message):
    edit(new_tree["kit"] / "sg13g2_stdcell_typ_1p20V_25C.lib", old, new)
    with pytest.raises(DatasheetError, match=message):
        new_page(new_tree, "nelo_fill_2")


def test_tap_beside_a_kit_cell_fails(new_tree):
    cells = {"nelo_tap": library.Cell("nelo_tap", "Ties", ["VDD", "VSS"], SUPPLY_PORTS, {},
                                      kit_cell="sg13g2_fill_2", physical="tap")}
    shutil.copy(CASES / "datasheet_tap.lef", new_tree["lef"] / "nelo_tap.lef")
    with pytest.raises(DatasheetError, match="nelo_tap is a tap cell and only a filler"):
        new_page(new_tree, "nelo_tap", cells=cells)


def test_main_writes_the_new_sheets(new_tree, tmp_path, capsys):
    out = tmp_path / "out"
    names = ["nelo_buf_2", "nelo_tiehi", "nelo_tielo", "nelo_fill_2"]
    status = datasheet.main([*names, "--lib", str(new_tree["lib"]),
                             "--lef", str(new_tree["lef"]), "--kit", str(new_tree["kit"]),
                             "--stage", str(tmp_path / "none.json"),
                             "--temperature", str(tmp_path / "none.json"),
                             "--out", str(out)])
    assert status == 0, capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.md"
                                                                 for name in names)


def test_pages_do_not_depend_on_the_liberty_folder(tree, tmp_path):
    central = tmp_path / "central"
    shutil.copytree(tree["lib"], central)
    names = ("nelo_inv_lc_1", "nelo_tap")
    assert pages(tree, names) == pages({**tree, "lib": central}, names)
