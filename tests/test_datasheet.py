# ----------------------------------------------------------------------------
# test_datasheet.py    datasheet figures, interpolation and refusals
# ----------------------------------------------------------------------------

import json
import pathlib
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


def pages(tree, names=("nelo_inv_lc_1",), heat=None):
    return datasheet.build(names, tree["lib"], tree["lef"], tree["kit"],
                           cells=CELLS, corners=CORNERS, stage=stage(),
                           sweep=heat or sweep())


def model(tree, name="nelo_inv_lc_1", record=None, heat=None):
    sources = datasheet.Sources(tree["lib"], tree["lef"], tree["kit"])
    return datasheet.sheet(CELLS[name], CELLS, CORNERS, sources, record or stage(),
                           heat or sweep())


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
     "nelo slew and load grid"),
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


@pytest.mark.parametrize("when, message", [("A|!A", "covers 2 input states"),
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
    assert "derated by +5 % after a falling edge and -4 % after a rising edge" in page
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
    assert "## 8. Nearest kit cell" in page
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


# ------------------------------------------------------------ command ---

def test_main_writes_pages(tree, tmp_path, capsys):
    out = tmp_path / "out"
    status = datasheet.main(["nelo_inv_lc_1", "nelo_tap", "--lib", str(tree["lib"]),
                             "--lef", str(tree["lef"]), "--kit", str(tree["kit"]),
                             "--stage", str(CASES / "datasheet_stage.json"),
                             "--temperature", str(CASES / "datasheet_temperature.json"),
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
