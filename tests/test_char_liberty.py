# ----------------------------------------------------------------------------
# test_char_liberty.py    Liberty reductions, records and rendering
# ----------------------------------------------------------------------------

import copy
import json
import pathlib
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from char import library, liberty

SIZE = (len(liberty.SLEWS), len(liberty.LOADS))
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def table(base):
    """A table whose every entry differs, so a wrong index shows."""
    return [[base + 10 * i + j for j in range(SIZE[1])] for i in range(SIZE[0])]


def arc_entry(input_edge, output_edge, base, side=None):
    names = ("delay", "transition", "settle", "energy", "capacitance")
    tables = {name: [[value * scale for value in row] for row in table(base + offset)]
              for offset, (name, scale) in enumerate(zip(names, (1e-12, 1e-12, 1e-12,
                                                                   1e-15, 1e-15)))}
    return {"output": "Y", "pin": "A", "sense": "negative_unate", "side": side or {},
            "input_edge": input_edge, "output_edge": output_edge, "tables": tables}


def record():
    return {"cell": "nelo_inv_1", "corner": "tt",
            "slews_ns": list(liberty.SLEWS), "loads_pf": list(liberty.LOADS),
            "arcs": [arc_entry("rise", "fall", 100), arc_entry("fall", "rise", 300)],
            "leakage": [{"state": {"A": 0}, "power": 1e-13},
                        {"state": {"A": 1}, "power": 3e-13}]}


def inverter():
    return library.read_cells()["nelo_inv_1"]


# ------------------------------------------------------------- greatest ---

def test_greatest_in_both_orders():
    low, high = table(0), table(1000)
    assert liberty.greatest([low, high]) == high
    assert liberty.greatest([high, low]) == high


def test_greatest_entry_by_entry():
    first = [[1, 5], [7, 2]]
    second = [[4, 3], [6, 8]]
    assert liberty.greatest([first, second]) == [[4, 5], [7, 8]]
    assert liberty.greatest([second, first]) == [[4, 5], [7, 8]]


@pytest.mark.parametrize("tables", [[], [[[1, 2]], [[1, 2], [3, 4]]], [[[1, None]]]])
def test_greatest_refuses_bad_tables(tables):
    with pytest.raises(liberty.LibertyError):
        liberty.greatest(tables)


def test_pin_capacitance_is_the_greatest_arc_in_both_orders():
    data = record()
    small = arc_entry("rise", "fall", 100, {"B": 0})
    large = arc_entry("rise", "fall", 900, {"B": 1})
    i, j = liberty.REFERENCE_SLEW, liberty.REFERENCE_LOAD
    expected = large["tables"]["capacitance"][i][j] * 1e12
    for order in ([small, large], [large, small]):
        data["arcs"] = order
        assert liberty.pin_capacitance(data, "A", "rise") == pytest.approx(expected)


def transition_table(slow_column, value):
    rows = [[0.1e-9] * SIZE[1] for _ in range(SIZE[0])]
    rows[SIZE[0] - 1][slow_column] = value
    return rows


def test_max_load_at_the_top_slew_keeps_the_top_load():
    assert liberty.max_load([transition_table(4, 3.0e-9)]) == liberty.LOADS[-1]


def test_max_load_just_past_the_top_slew():
    limit = liberty.max_load([transition_table(4, 3.001e-9)])
    assert liberty.LOADS[-1] - 2e-4 < limit < liberty.LOADS[-1]


def test_max_load_against_a_hand_interpolation():
    # 0.1 ns at 0.006 pF and 5 ns at 0.02 pF cross 3 ns at 0.01429 pF
    assert liberty.max_load([transition_table(2, 5e-9)]) == pytest.approx(0.0142)


def test_max_load_takes_the_slower_arc_in_both_orders():
    fast = transition_table(4, 4e-9)
    slow = transition_table(2, 5e-9)
    assert liberty.max_load([fast, slow]) == pytest.approx(0.0142)
    assert liberty.max_load([slow, fast]) == pytest.approx(0.0142)


def test_max_load_takes_the_slowest_row():
    table = transition_table(4, 4e-9)
    table[0][3] = 5e-9
    # row 0 crosses between 0.02 and 0.05 pF, the last row only beyond 0.05 pF
    assert liberty.max_load([table]) == pytest.approx(0.0377)


def test_max_load_with_nothing_on_the_grid_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.max_load([transition_table(0, 4e-9)])


def test_pin_without_arc_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.pin_capacitance(record(), "B", "rise")


# ------------------------------------------------------------ cell model ---

def test_cell_model_takes_edges_apart():
    model = liberty.cell_model(inverter(), record(), 7.2576)
    timing = model["outputs"][0]["timing"][0]
    tables = {entry["kind"]: entry["rows"] for entry in timing["tables"]}
    i = liberty.REFERENCE_SLEW
    # rise output comes from the falling input arc (base 300), fall from base 100
    assert tables["cell_rise"][i].split(", ")[0] == liberty.number(table(300)[i][0] * 1e-3)
    assert tables["cell_fall"][i].split(", ")[0] == liberty.number(table(100)[i][0] * 1e-3)
    assert tables["rise_transition"][i].split(", ")[0] == liberty.number(table(301)[i][0] * 1e-3)
    assert model["leakage_mean"] == liberty.number(0.2)
    assert [state["when"] for state in model["leakage"]] == ["!A", "A"]


def test_duplicate_leakage_state_fails():
    data = record()
    data["leakage"][1]["state"] = {"A": 0}
    with pytest.raises(liberty.LibertyError):
        liberty.cell_model(inverter(), data, 7.2576)


def test_missing_leakage_state_fails():
    data = record()
    del data["leakage"][1]
    with pytest.raises(liberty.LibertyError):
        liberty.cell_model(inverter(), data, 7.2576)


def test_missing_edge_fails():
    data = record()
    del data["arcs"][1]
    with pytest.raises(liberty.LibertyError):
        liberty.cell_model(inverter(), data, 7.2576)


# --------------------------------------------------------------- records ---

def write_record(tmp_path, data):
    folder = tmp_path / "tt"
    folder.mkdir(exist_ok=True)
    (folder / "nelo_inv_1.json").write_text(json.dumps(data))


def test_record_reads(tmp_path):
    write_record(tmp_path, record())
    assert liberty.read_record(tmp_path, "tt", "nelo_inv_1")["cell"] == "nelo_inv_1"


def test_missing_record_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read_record(tmp_path, "tt", "nelo_inv_1")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nelo_inv_1.json").write_text('{"cell": "nelo_inv_1", ')
    with pytest.raises(liberty.LibertyError):
        liberty.read_record(tmp_path, "tt", "nelo_inv_1")


@pytest.mark.parametrize("change", [
    {"slews_ns": [0.01, 0.1, 0.3, 1.0, 3.0]},
    {"loads_pf": [0.002, 0.006, 0.02, 0.05]},
    {"corner": "ss"},
])
def test_record_of_another_run_fails(tmp_path, change):
    data = copy.deepcopy(record())
    data.update(change)
    write_record(tmp_path, data)
    with pytest.raises(liberty.LibertyError):
        liberty.read_record(tmp_path, "tt", "nelo_inv_1")


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(liberty.LibertyError):
        liberty.lef_area(path)
    path.write_text("MACRO cell\n  SIZE 1.44 BY 5.04 ;\nEND cell\n")
    assert liberty.lef_area(path) == pytest.approx(7.2576)


# ---------------------------------------------------------------- render ---

def test_rendered_liberty_parses():
    corner = library.read_corners()["tt"]
    text = liberty.render(corner, [liberty.cell_model(inverter(), record(), 7.2576)])
    parsed = parse_liberty(text)
    assert parsed.args == ["nelo_tt_3p30V_25C"]
    cell = parsed.get_groups("cell")[0]
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.2)
    pin = [pin for pin in cell.get_groups("pin") if pin.args == ["Y"]][0]
    values = pin.get_groups("timing")[0].get_group("cell_fall").get_array("values")
    assert values[1][2] == pytest.approx(table(100)[1][2] * 1e-3)
    assert float(pin["max_capacitance"]) == liberty.LOADS[-1]


# ------------------------------------------------------------ supply pins ---

def expected(name):
    """Hand-written text of a case file, without its banner."""
    return (CASES / name).read_text().split("*/\n\n", 1)[1]


def cell_group(text, name):
    start = text.index(f"  cell ({name}) {{\n")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    return text[start:end]


def tie_record(name="nelo_tiehi", power=5.5e-17):
    return {"cell": name, "corner": "tt",
            "slews_ns": list(liberty.SLEWS), "loads_pf": list(liberty.LOADS),
            "arcs": [], "leakage": [{"state": {}, "power": power}]}


def rendered(*models, corner="tt"):
    return liberty.render(library.read_corners()[corner], list(models))


@pytest.mark.parametrize("corner, volts", [("tt", "3.3"), ("ss", "3")])
def test_voltage_map_at_the_corner_supply(corner, volts):
    text = rendered(liberty.cell_model(inverter(), record(), 7.2576), corner=corner)
    assert f"  voltage_map (VDD, {volts});\n  voltage_map (VSS, 0);\n" in text
    assert text.count("voltage_map") == 2
    supplies = [str(group["voltage_name"])
                for group in parse_liberty(text).get_groups("cell")[0].get_groups("pg_pin")]
    assert supplies == ["VDD", "VSS"]


def test_inverter_supply_groups():
    text = rendered(liberty.cell_model(inverter(), record(), 7.2576))
    assert expected("liberty_inv_pins.lib") in cell_group(text, "nelo_inv_1")


def test_every_signal_pin_names_its_supplies():
    cells = library.read_cells()
    models = [liberty.cell_model(inverter(), record(), 7.2576),
              liberty.cell_model(cells["nelo_tiehi"], tie_record(), 12.096)]
    parsed = parse_liberty(rendered(*models))
    pins = [pin for cell in parsed.get_groups("cell") for pin in cell.get_groups("pin")]
    assert len(pins) == 3
    for pin in pins:
        assert str(pin["related_power_pin"]) == "VDD"
        assert str(pin["related_ground_pin"]) == "VSS"


# ------------------------------------------------------------------- ties ---

@pytest.mark.parametrize("name, power, case", [
    ("nelo_tiehi", 5.5e-17, "liberty_tiehi.lib"),
    ("nelo_tielo", 3.4e-17, "liberty_tielo.lib"),
])
def test_tie_group(name, power, case):
    cell = library.read_cells()[name]
    text = rendered(liberty.cell_model(cell, tie_record(name, power), 12.096))
    assert cell_group(text, name) == expected(case)


def tie_refusal(change):
    data = tie_record()
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    (tie_refusal(lambda data: data["arcs"].append(arc_entry("rise", "rise", 100))),
     "a tie cell has no arcs, the record holds 1"),
    (tie_refusal(lambda data: data["leakage"].append({"state": {}, "power": 6e-17})),
     "one leakage state with an empty vector"),
    (tie_refusal(lambda data: data.update(leakage=[])),
     "one leakage state with an empty vector"),
    (tie_refusal(lambda data: data["leakage"][0].update(state={"A": 0})),
     "one leakage state with an empty vector"),
    (tie_refusal(lambda data: data["leakage"][0].update(power=None)), "None is not a number"),
    (tie_refusal(lambda data: data["leakage"][0].update(power=float("nan"))),
     "nan is not a number"),
])
def test_tie_record_refusals(data, message):
    cell = library.read_cells()["nelo_tiehi"]
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.cell_model(cell, data, 12.096)


def odd_cell(functions, ports, directions, physical=""):
    return library.Cell("nelo_odd_1", "odd", ports, directions,
                        {pin: library.Function(text) for pin, text in functions.items()},
                        physical=physical)


SUPPLY_DIRECTIONS = {"VDD": "inout", "VSS": "inout"}


def test_constant_output_beside_inputs_fails():
    cell = odd_cell({"Y": "1"}, ["Y", "A", "VDD", "VSS"],
                    {"Y": "output", "A": "input", **SUPPLY_DIRECTIONS})
    with pytest.raises(liberty.LibertyError, match="constant output Y beside the inputs A"):
        liberty.cell_model(cell, record(), 7.2576)


def test_output_without_arcs_fails():
    # A|!A reads A and never changes with it, so the record holds no arc to Z.
    cell = odd_cell({"Y": "!A", "Z": "A|!A"}, ["Y", "Z", "A", "VDD", "VSS"],
                    {"Y": "output", "Z": "output", "A": "input", **SUPPLY_DIRECTIONS})
    with pytest.raises(liberty.LibertyError, match="no arc to Z"):
        liberty.cell_model(cell, record(), 7.2576)


def test_tie_output_without_function_fails():
    cell = odd_cell({"L_HI": "1"}, ["L_HI", "L_LO", "VDD", "VSS"],
                    {"L_HI": "output", "L_LO": "output", **SUPPLY_DIRECTIONS})
    with pytest.raises(liberty.LibertyError, match="output L_LO has no function"):
        liberty.cell_model(cell, tie_record(), 12.096)


# ---------------------------------------------------------------- physical ---

def test_filler_group():
    cell = library.read_cells()["nelo_fill_2"]
    assert cell_group(rendered(liberty.cell_model(cell, None, 4.8384)),
                      "nelo_fill_2") == expected("liberty_fill_2.lib")


def test_tap_group():
    cell = library.read_cells()["nelo_tap"]
    assert cell_group(rendered(liberty.cell_model(cell, None, 7.2576)),
                      "nelo_tap") == expected("liberty_tap.lib")


def test_unknown_physical_kind_fails():
    cell = odd_cell({}, ["VDD", "VSS"], SUPPLY_DIRECTIONS, physical="endcap")
    with pytest.raises(liberty.LibertyError, match="physical kind 'endcap'"):
        liberty.cell_model(cell, None, 1.0)


def test_physical_cell_with_a_signal_pin_fails():
    cell = odd_cell({}, ["A", "VDD", "VSS"], {"A": "input", **SUPPLY_DIRECTIONS},
                    physical="fill")
    with pytest.raises(liberty.LibertyError, match="has no signal pins, it has A"):
        liberty.cell_model(cell, None, 1.0)


@pytest.mark.parametrize("ports", [["VDD"], ["VPWR", "VSS"], ["VDD", "VSS", "VNW"]])
def test_supply_ports_other_than_vdd_and_vss_fail(ports):
    cell = odd_cell({}, ports, {port: "inout" for port in ports}, physical="fill")
    with pytest.raises(liberty.LibertyError, match="expected exactly VDD, VSS"):
        liberty.cell_model(cell, None, 1.0)


# ------------------------------------------------------------- readers ---

def whole_library(corner):
    cells = library.read_cells()
    models = [liberty.cell_model(inverter(), record(), 7.2576),
              liberty.cell_model(cells["nelo_tiehi"], tie_record(), 12.096),
              liberty.cell_model(cells["nelo_tielo"], tie_record("nelo_tielo"), 12.096),
              liberty.cell_model(cells["nelo_tap"], None, 7.2576),
              liberty.cell_model(cells["nelo_fill_1"], None, 2.4192)]
    return rendered(*models, corner=corner)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_without_a_warning(tmp_path, corner):
    path = tmp_path / "nelo.lib"
    path.write_text(whole_library(corner))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      'puts "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    # OpenROAD carries the same OpenSTA where the bare sta is missing
    if shutil.which("sta"):
        command = ["sta", "-no_init", "-exit", str(script)]
    else:
        command = [tool("openroad"), "-no_init", "-threads", "1", "-exit", str(script)]
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    said = run.stdout + run.stderr
    assert run.returncode == 0, said
    assert "CELLS 5" in said
    assert not re.findall(r"(?im)^\[?(?:warning|error).*", said)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_yosys_reads_without_a_warning(tmp_path, corner):
    path = tmp_path / "nelo.lib"
    path.write_text(whole_library(corner))
    run = subprocess.run([tool("yosys"), "-q", "-p", f'read_liberty -lib "{path}"'],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "warning" not in (run.stdout + run.stderr).lower()
