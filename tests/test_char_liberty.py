# ----------------------------------------------------------------------------
# test_char_liberty.py    Liberty reductions, records and rendering
# ----------------------------------------------------------------------------

import copy
import json

import pytest
from liberty.parser import parse_liberty

from char import library, liberty

SIZE = (len(liberty.SLEWS), len(liberty.LOADS))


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
