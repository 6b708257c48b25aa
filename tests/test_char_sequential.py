# ----------------------------------------------------------------------------
# test_char_sequential.py    latch benches, stored states and Liberty
# ----------------------------------------------------------------------------

import copy
import pathlib

import pytest
from liberty.parser import parse_liberty

from char import liberty, library, sequential, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "build" / "lib" / "nelo_tt_3p30V_25C.lib"


@pytest.fixture(scope="module")
def cells():
    return library.read_cells()


@pytest.fixture(scope="module")
def corner():
    return library.read_corners()["tt"]


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extract writes it")
    return path


def case_deck(name, corner, cell):
    return (CASES / name).read_text().format(section=corner.section, netlist=netlist(cell),
                                              temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                                              half=f"{corner.vdd / 2:g}")


# ---------------------------------------------------------------- states ---

def test_latch_states_hold_the_stored_value(cells):
    states = [library.when(state) for state in cells["nelo_dlhq_lc_1"].states()]
    assert states == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q",
                      "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]


def held(cell, corner, stored, **changes):
    values = {"v_q": stored * corner.vdd, "s_q_int": stored * corner.vdd,
              "s_qn_int": (1 - stored) * corner.vdd}
    values.update(changes)
    return values


@pytest.mark.parametrize("stored", [0, 1])
def test_state_check_passes_the_intended_state(cells, corner, stored):
    cell = cells["nelo_dlhq_1"]
    state = {"D": 1 - stored, "GATE": 0, "Q": stored}
    sequential.check_state(cell, corner, state, held(cell, corner, stored))


@pytest.mark.parametrize("net, value, message", [
    ("s_q_int", 3.3, "q_int at 3.3"),
    ("s_qn_int", 0.0, "qn_int at 0"),
    ("s_q_int", 0.34, "q_int at 0.34"),
])
def test_state_check_refuses_an_inverted_node(cells, corner, net, value, message):
    cell = cells["nelo_dlhq_1"]
    state = {"D": 1, "GATE": 0, "Q": 0}
    with pytest.raises(sequential.SequentialError, match=message):
        sequential.check_state(cell, corner, state, held(cell, corner, 0, **{net: value}))


def test_state_check_passes_just_inside_the_share(cells, corner):
    cell = cells["nelo_dlhq_1"]
    state = {"D": 1, "GATE": 0, "Q": 0}
    sequential.check_state(cell, corner, state, held(cell, corner, 0, s_q_int=0.32))


def test_state_check_refuses_a_missing_node(cells, corner):
    cell = cells["nelo_dlhq_1"]
    values = held(cell, corner, 1)
    del values["s_qn_int"]
    with pytest.raises(sequential.SequentialError, match="not printed"):
        sequential.check_state(cell, corner, {"D": 0, "GATE": 0, "Q": 1}, values)


def test_six_latch_deck_fails_only_through_the_state_check(cells, corner, tmp_path):
    """Design review N3: the log is clean and latch 2's output sits on a rail."""
    cell = cells["nelo_dlhq_1"]
    names = [name.format(index) for name in ("v(q{})", "v(x{}.q_int)", "v(x{}.qn_int)")
             for index in range(1, 5)]
    deck = case_deck("char_six_latches.sp", corner, cell.name)
    _, log, _ = spice.run(tmp_path, deck)
    spice.check_log(log)
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            values[parts[0].strip()] = float(parts[1])
    assert sorted(values) == sorted(names)

    stored = {1: 1, 2: 0, 3: 0, 4: 1}
    assert abs(values["v(q2)"] - corner.vdd) < 0.01 * corner.vdd
    failed = []
    for index, value in stored.items():
        found = {"v_q": values[f"v(q{index})"], "s_q_int": values[f"v(x{index}.q_int)"],
                 "s_qn_int": values[f"v(x{index}.qn_int)"]}
        state = {"D": 1 - value, "GATE": 0, "Q": value}
        try:
            sequential.check_state(cell, corner, state, found)
        except sequential.SequentialError:
            failed.append(index)
    assert failed == [1, 2, 3]


def test_every_stored_state_of_the_plain_latch_settles(cells, corner, tmp_path):
    cell = cells["nelo_dlhq_1"]
    powers = {library.when(state): sequential.run_state(tmp_path, cell, netlist(cell.name),
                                                        corner, state)[0]
              for state in cell.states()}
    assert all(0 < power < 1e-9 for power in powers.values())

    # the two open states mirror each other through the cross-coupled pair
    assert powers["!D&GATE&!Q"] == pytest.approx(powers["D&GATE&Q"], rel=1e-3)


@pytest.mark.parametrize("degrees, stored", [(-40.0, 0), (85.0, 1)])
def test_lector_latch_keeps_its_state_where_transient_nodesets_flipped_it(
        cells, corner, tmp_path, degrees, stored):
    cell = cells["nelo_dlhq_lc_1"]
    hot = library.Corner(corner.name, corner.process, corner.vdd, degrees)
    power, _ = sequential.run_state(tmp_path, cell, netlist(cell.name), hot,
                                    {"D": 0, "GATE": 0, "Q": stored})
    assert 0 < power < 1e-9


def test_inner_nets_of_the_extracted_latch(cells):
    nets = sequential.internal_nets(netlist("nelo_dlhq_lc_1"), cells["nelo_dlhq_lc_1"])
    assert {"q_int", "qn_int", "n1q", "n2q", "d_n"} <= set(nets)
    assert not {"q", "d", "gate", "vdd", "vss", "Q", "D"} & set(nets)


@pytest.mark.parametrize("text, message", [
    (".subckt nelo_dlhq_2 Q D GATE VDD VSS\nX0 q_int qn_int VSS VSS m\n.ends\n", "no subcircuit"),
    (".subckt nelo_dlhq_1 Q D GATE VDD VSS\nX0 q_int D VSS VSS m\n.ends\n", "QN_INT"),
    ("", "no subcircuit"),
])
def test_inner_nets_refuse_a_wrong_netlist(cells, tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(sequential.SequentialError, match=message):
        sequential.internal_nets(path, cells["nelo_dlhq_1"])


def test_held_deck_holds_each_storage_net(cells, corner):
    cell = cells["nelo_dlhq_1"]
    deck, names = sequential.held_deck(cell, "cell.spice", corner,
                                       {"D": 0, "GATE": 0, "Q": 1}, ["q_int", "s_n"])
    assert "VHOLD0 x0.q_int 0 3.3" in deck.splitlines()
    assert "VHOLD1 x0.qn_int 0 0" in deck.splitlines()
    assert names == ["n_0", "n_1"]


# ----------------------------------------------------------------- edges ---

def test_overlapping_edges_meet_in_a_triangle():
    text = sequential.pwl(0, [(3e-9, 1, 5e-9), (4e-9, 0, 5e-9)], 3.3)
    assert text == "PWL(0 0 5e-10 0 3.5e-09 1.98 6.5e-09 0)"


def test_separate_edges_keep_their_ramps():
    text = sequential.pwl(0, [(3e-9, 1, 1e-9), (9e-9, 0, 1e-9)], 3.3)
    assert text == "PWL(0 0 2.5e-09 0 3.5e-09 3.3 8.5e-09 3.3 9.5e-09 0)"


def test_edges_that_touch_make_a_full_pulse():
    text = sequential.pwl(0, [(3e-9, 1, 1e-9), (4e-9, 0, 1e-9)], 3.3)
    assert text == "PWL(0 0 2.5e-09 0 3.5e-09 3.3 4.5e-09 0)"


def test_edges_out_of_order_fail():
    with pytest.raises(sequential.SequentialError, match="out of order"):
        sequential.pwl(0, [(3e-9, 1, 1e-9), (1e-9, 0, 1e-9)], 3.3)


@pytest.mark.parametrize("kind, edge, offset, data_first", [
    ("setup", "rise", 0.2e-9, True),
    ("setup", "fall", -0.2e-9, False),
    ("hold", "rise", 0.2e-9, False),
    ("hold", "rise", -0.2e-9, True),
])
def test_capture_deck_orders_data_and_gate(cells, corner, kind, edge, offset, data_first):
    cell = cells["nelo_dlhq_1"]
    check = sequential.Check(kind, edge, 0.03e-9, 0.03e-9)
    deck, stop = sequential.capture_deck(cell, "cell.spice", corner, check, offset)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}

    def middle(line):
        values = line[line.index("(") + 1:line.index(")")].split()
        times = [float(value) for value in values[0::2]]
        return (times[-1] + times[-2]) / 2

    data_time, gate_time = middle(lines["VD"]), middle(lines["VGATE"])
    assert (data_time < gate_time) == data_first
    assert abs(abs(data_time - gate_time) - abs(offset)) < 1e-15
    assert stop == pytest.approx(max(data_time, gate_time) + 25e-12 + sequential.OBSERVE)


def test_capture_margin_refuses_a_wrong_start(cells, corner):
    cell = cells["nelo_dlhq_1"]
    check = sequential.Check("setup", "rise", 0.03e-9, 0.03e-9)
    wave = {"v(q)": [3.3, 3.3, 3.3]}
    with pytest.raises(sequential.SequentialError, match="starts at"):
        sequential.capture_margin(wave, cell, corner, check)


@pytest.mark.parametrize("kind, edge, final, margin", [
    ("setup", "rise", 3.3, 0.5), ("setup", "rise", 0.0, -0.5),
    ("hold", "rise", 0.0, 0.5), ("hold", "fall", 0.0, -0.5),
])
def test_capture_margin_sense(cells, corner, kind, edge, final, margin):
    cell = cells["nelo_dlhq_1"]
    start = 0.0 if edge == "rise" else 3.3
    wave = {"v(q)": [start, start, final]}
    found = sequential.capture_margin(wave, cell, corner, sequential.Check(kind, edge, 1, 1))
    assert found == pytest.approx(margin)


@pytest.mark.parametrize("peak, passes", [(1.6, True), (1.7, False), (2.5, False)])
def test_hold_margin_sees_a_pulse_that_recovers(cells, corner, peak, passes):
    """A hold run whose Q nears or crosses VDD/2 and returns before the end."""
    cell = cells["nelo_dlhq_1"]
    wave = {"v(q)": [0.0, peak, 0.0]}
    check = sequential.Check("hold", "rise", 0.03e-9, 0.03e-9)
    assert (sequential.capture_margin(wave, cell, corner, check) > 0) == passes


def test_setup_margin_takes_the_end_alone(cells, corner):
    cell = cells["nelo_dlhq_1"]
    wave = {"v(q)": [0.0, 0.2, 3.3]}
    check = sequential.Check("setup", "rise", 0.03e-9, 0.03e-9)
    assert sequential.capture_margin(wave, cell, corner, check) == pytest.approx(0.5)


# ----------------------------------------------------------------- setup ---

def liberty_setup(cell):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; make liberty writes it")
    group = [entry for entry in parse_liberty(LIBRARY.read_text()).get_groups("cell")
             if entry.args[0] == cell][0]
    pin = [entry for entry in group.get_groups("pin") if entry.args[0] == "D"][0]
    timing = [entry for entry in pin.get_groups("timing")
              if str(entry["timing_type"]) == "setup_falling"][0]
    table = timing.get_groups("rise_constraint")[0]
    return table.get_array("values")[0][0] * 1e-9


def test_setup_against_an_independent_scan(cells, corner, tmp_path):
    """Rising D at the least slews, against a 5 ps scan in ngspice's own loop.

    The falling D's setup is 57 % longer and twice the value is out of reach,
    so 10 ps catches a swapped edge or a factor of 2.
    """
    deck = case_deck("char_latch_setup.sp", corner, "nelo_dlhq_1")
    values, _, _ = spice.run(tmp_path, deck, ["captured"])
    assert values["captured"] > 0
    assert liberty_setup("nelo_dlhq_1") == pytest.approx(values["captured"], abs=10e-12)


# --------------------------------------------------------------- liberty ---

def latch_record(cell, corner):
    size = len(liberty.LATCH_SLEWS), len(liberty.LATCH_LOADS)

    def table(value):
        return [[value * (1 + i + j) for j in range(size[1])] for i in range(size[0])]

    arcs = []
    for pin, kind in (("D", "combinational"), ("GATE", "rising_edge")):
        for edge in ("rise", "fall"):
            arcs.append({"output": "Q", "pin": pin, "timing_type": kind,
                         "input_edge": "rise" if pin == "GATE" else edge, "output_edge": edge,
                         "tables": {"delay": table(400e-12), "transition": table(100e-12),
                                    "energy": table(1e-13), "capacitance": table(1e-14)}})
    constraints = []
    for kind, value in (("setup", 0.2e-9), ("hold", -0.2e-9)):
        for edge in ("rise", "fall"):
            constraints.append({"kind": kind, "edge": edge,
                                "values": [[value, value], [value, value]]})
    constraints.append({"kind": "width", "edge": "rise", "values": [0.3e-9, 0.1e-9]})
    constraints.append({"kind": "width", "edge": "fall", "values": [0.2e-9, 0.4e-9]})
    leakage = [{"state": state, "power": 1e-12 * (index + 1)}
               for index, state in enumerate(cell.states())]
    return {"cell": cell.name, "corner": corner.name, "arcs": arcs, "constraints": constraints,
            "leakage": leakage, "capacitance": {"GATE": {"fall": 2e-14}},
            "slews_ns": list(liberty.LATCH_SLEWS), "loads_pf": list(liberty.LATCH_LOADS),
            "constraint_slews_ns": list(liberty.CONSTRAINT_SLEWS)}


def test_latch_model_takes_the_greater_width_of_either_edge(cells, corner):
    cell = cells["nelo_dlhq_1"]
    record = latch_record(cell, corner)
    gate = [pin for pin in liberty.cell_model(cell, record, 10.0)["inputs"]
            if pin["name"] == "GATE"][0]
    assert gate["width"] == "0.3, 0.4"
    assert gate["clock"]
    assert gate["fall_capacitance"] == "0.02"

    record["constraints"][-2]["values"], record["constraints"][-1]["values"] = \
        record["constraints"][-1]["values"], record["constraints"][-2]["values"]
    gate = [pin for pin in liberty.cell_model(cell, record, 10.0)["inputs"]
            if pin["name"] == "GATE"][0]
    assert gate["width"] == "0.3, 0.4"


def test_latch_model_orders_its_groups(cells, corner):
    cell = cells["nelo_dlhq_1"]
    model = liberty.cell_model(cell, latch_record(cell, corner), 10.0)
    data = [pin for pin in model["inputs"] if pin["name"] == "D"][0]
    assert [check["type"] for check in data["constraints"]] == ["setup_falling", "hold_falling"]
    assert data["constraints"][1]["tables"][0]["rows"] == ["-0.2, -0.2", "-0.2, -0.2"]
    timing = model["outputs"][0]["timing"]
    assert [(entry["pin"], entry["type"], entry["sense"]) for entry in timing] == [
        ("D", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate")]
    assert model["latch"] == {"state": "IQ", "enable": "GATE", "data_in": "D"}
    assert model["leakage_mean"] == "3.5"


@pytest.mark.parametrize("damage, message", [
    (lambda record: record["constraints"].pop(0), "0 setup tables"),
    (lambda record: record["constraints"][2]["values"][1].__setitem__(0, None), "incomplete"),
    (lambda record: record["leakage"].pop(), "leakage states"),
    (lambda record: record["arcs"].pop(), "output edges"),
])
def test_latch_model_refuses_a_damaged_record(cells, corner, damage, message):
    cell = cells["nelo_dlhq_1"]
    record = copy.deepcopy(latch_record(cell, corner))
    damage(record)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.cell_model(cell, record, 10.0)


def test_rendered_latch_parses(cells, corner):
    cell = cells["nelo_dlhq_1"]
    text = liberty.render(corner, [liberty.cell_model(cell, latch_record(cell, corner), 10.0)])
    group = parse_liberty(text).get_groups("cell")[0]
    latch = group.get_groups("latch")[0]
    assert str(latch["enable"]).strip('"') == "GATE"
    assert "constraint_2x2" in text and "width_2" in text and "delay_3x3" in text
