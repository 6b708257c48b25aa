# ----------------------------------------------------------------------------
# test_char_sweep.py    leakage runs over temperature and their record
# ----------------------------------------------------------------------------

import json
import math
import pathlib
import re

import pytest

from char import benches, library, spice, temperature
from views.liberty_file import Library, attribute, number, text

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "build" / "lib"

INVERTER = {"Y": library.Function("!A")}
PORTS = ["Y", "A", "VDD", "VSS"]
DIRECTIONS = {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}


def cell(name, twin=""):
    return library.Cell(name, name, PORTS, DIRECTIONS, INVERTER, twin=twin)


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extract writes it")
    return path


# ----------------------------------------------------------------- pairs ---

def test_pairs_of_the_cell_table():
    pairs = temperature.pairs(library.read_cells())
    assert pairs == [("nelo_inv_lc_1", "nelo_inv_1"), ("nelo_nand2_lc_1", "nelo_nand2_1"),
                     ("nelo_inv_lci_1", "nelo_inv_1"), ("nelo_nand2_lci_1", "nelo_nand2_1"),
                     ("nelo_dlhq_lc_1", "nelo_dlhq_1")]


def test_both_sizings_are_swept():
    assert temperature.swept("nelo_inv_lc_1")
    assert temperature.swept("nelo_inv_lci_1")
    assert not temperature.swept("nelo_inv_1")
    assert not temperature.swept("nelo_tap")


def test_cell_without_a_twin_fails():
    cells = {"nelo_inv_lc_1": cell("nelo_inv_lc_1")}
    with pytest.raises(temperature.TemperatureError, match="no plain twin"):
        temperature.pairs(cells)


def test_table_without_a_lector_cell_fails():
    cells = {"nelo_inv_1": cell("nelo_inv_1"), "nelo_nand2_1": cell("nelo_nand2_1")}
    with pytest.raises(temperature.TemperatureError, match="no cell named"):
        temperature.pairs(cells)


def test_one_cell_state_and_temperature_a_job():
    cells = library.read_cells()
    names = ["nelo_inv_lc_1", "nelo_inv_1", "nelo_nand2_lc_1", "nelo_nand2_1"]
    jobs = temperature.jobs_of(names, cells)
    assert len(jobs) == len(set(jobs)) == (2 + 2 + 4 + 4) * len(temperature.TEMPERATURES)
    assert ("nelo_nand2_lc_1", (("A", 1), ("B", 0)), -40) in jobs


def test_corner_keeps_all_but_the_temperature():
    tt = library.read_corners()["tt"]
    cold = temperature.corner_at(tt, -40)
    assert cold.temp == -40.0
    assert (cold.name, cold.process, cold.vdd) == (tt.name, tt.process, tt.vdd)
    assert tt.temp == 25.0


# ---------------------------------------------------------------- record ---

def results_of(powers):
    """Pool results from {(cell, A, temperature): W}."""
    return {(name, (("A", level),), degrees): {"power": power, "seconds": 0.1}
            for (name, level, degrees), power in powers.items()}


def sample(hot_excess=(2.0, 1.0)):
    """LECTOR leaks half its twin at 0 C and twice at 100 C, crossing at 50 C."""
    powers = {}
    for degrees, factor in ((0, 0.5), (100, 2.0)):
        powers["nelo_inv_1", 0, degrees] = 1e-12
        powers["nelo_inv_1", 1, degrees] = 3e-12
        powers["nelo_inv_lc_1", 0, degrees] = factor * 1e-12
        powers["nelo_inv_lc_1", 1, degrees] = factor * 3e-12
    # unequal excess over the twin at 100 C, in the order given
    powers["nelo_inv_lc_1", 0, 100] = 1e-12 + hot_excess[0] * 1e-12
    powers["nelo_inv_lc_1", 1, 100] = 3e-12 + hot_excess[1] * 1e-12
    return results_of(powers)


def test_pair_record_from_hand_values():
    found = temperature.pair_record(cell("nelo_inv_lc_1", "nelo_inv_1"), cell("nelo_inv_1"),
                                    sample((2.0, 4.0)), (0, 100), 100)
    cold, hot = found["rows"]
    assert cold["cell"] == pytest.approx(1e-12) and cold["twin"] == pytest.approx(2e-12)
    assert cold["ratio"] == pytest.approx(0.5)
    assert hot["cell"] == pytest.approx(5e-12) and hot["ratio"] == pytest.approx(2.5)
    # log ratio -ln 2 at 0 C and ln 2.5 at 100 C
    assert found["crossing"] == pytest.approx(100 * math.log(2) / math.log(5))
    assert hot["cell_states"] == {"!A": pytest.approx(3e-12), "A": pytest.approx(7e-12)}


@pytest.mark.parametrize("excess, state", [((2.0, 1.0), "!A"), ((1.0, 2.0), "A")])
def test_hot_state_in_both_orders(excess, state):
    found = temperature.pair_record(cell("nelo_inv_lc_1", "nelo_inv_1"), cell("nelo_inv_1"),
                                    sample(excess), (0, 100), 100)
    assert found["hot_state"] == state


def test_crossing_between_the_hand_values():
    # ratio 0.5 at 0 C and 2.0 at 100 C: the log crosses 0 halfway
    powers = {("nelo_inv_1", level, degrees): 1e-12 for level in (0, 1) for degrees in (0, 100)}
    powers.update({("nelo_inv_lc_1", level, 0): 0.5e-12 for level in (0, 1)})
    powers.update({("nelo_inv_lc_1", level, 100): 2e-12 for level in (0, 1)})
    found = temperature.pair_record(cell("nelo_inv_lc_1", "nelo_inv_1"), cell("nelo_inv_1"),
                                    results_of(powers), (0, 100), 100)
    assert found["crossing"] == pytest.approx(50.0)


def test_missing_run_fails():
    results = sample()
    del results[("nelo_inv_1", (("A", 1),), 100)]
    with pytest.raises(temperature.TemperatureError, match="no run of nelo_inv_1 A at 100 C"):
        temperature.pair_record(cell("nelo_inv_lc_1", "nelo_inv_1"), cell("nelo_inv_1"),
                                results, (0, 100), 100)


def test_sweep_without_the_hot_temperature_fails():
    with pytest.raises(temperature.TemperatureError, match="125 C"):
        temperature.pair_record(cell("nelo_inv_lc_1", "nelo_inv_1"), cell("nelo_inv_1"),
                                sample(), (0, 100), 125)


# --------------------------------------------------------------- command ---

def fake_netlists(folder, cells):
    folder.mkdir()
    for name in ("nelo_inv_1", "nelo_inv_lc_1", "nelo_nand2_1", "nelo_nand2_lc_1",
                 "nelo_inv_lci_1", "nelo_nand2_lci_1", "nelo_dlhq_1", "nelo_dlhq_lc_1"):
        ports = " ".join(cells[name].ports)
        (folder / f"{name}.spice").write_text(
            f".subckt {name} {ports}\nX0 q_int qn_int VSS VSS sg13_hv_nmos\n.ends\n")
    return folder


def latch_values(cells, corner, deck, names, power):
    """Printed figures of a latch's settling transient or held operating point."""
    if names and names[0].startswith("n_"):
        return {name: 0.0 for name in names}
    title = deck.splitlines()[0]
    name = title.split()[3]
    state = dict((pin.lstrip("!"), 0 if pin.startswith("!") else 1)
                 for pin in title.split()[5].split("&"))
    values = {"i_vdd": -power / corner.vdd, "i_d": 0.0, "i_gate": 0.0,
              "v_q": state["Q"] * corner.vdd, "s_q_int": state["Q"] * corner.vdd,
              "s_qn_int": (1 - state["Q"]) * corner.vdd}
    assert sorted(values) == sorted(names), name
    return values


def fake_run(cells, corner, fault=None):
    """ngspice stand-in for leakage decks, leaking more with temperature.

    The LECTOR cells leak a third of their twin at -40 C and grow faster,
    so every pair crosses 1. fault names the deck title text whose run fails.
    """
    def run(folder, deck, names=(), program="ngspice"):
        title = deck.splitlines()[0]
        degrees = float(re.search(r"^\.temp (\S+)$", deck, re.M).group(1))
        name = title.split()[3]
        if "_dlhq_" in name:
            lector = "_lc_" in name
            power = 4e-12 * math.exp((0.06 if lector else 0.04) * (degrees + 40)) * (
                1 / 3 if lector else 1)
            values = latch_values(cells, corner, deck, list(names), power)
            if fault == "state" and lector and degrees == 85 and "s_q_int" in values:
                values["s_q_int"] = corner.vdd - values["s_q_int"]
            return values, "", 0.01
        vector = dict((pin, int(level)) for pin, level in
                      (item.split("=") for item in title.split()[5:]))
        if fault == "op" and name == "nelo_nand2_lc_1" and degrees == 85:
            raise spice.SpiceError("transient operating point (log line 40)")
        lector = "_lc_" in name
        power = (1 + sum(vector.values())) * 1e-12 * math.exp(
            (0.06 if lector else 0.04) * (degrees + 40)) * (1 / 3 if lector else 1)
        values = {"i_vdd": -power / corner.vdd}
        values.update({f"i_{pin.lower()}": 0.0 for pin in vector})
        output = cells[name].functions["Y"].evaluate(vector) * corner.vdd
        if fault == "rail" and name == "nelo_inv_1" and degrees == -40:
            output = 0.5 * corner.vdd
        values["v_y"] = output
        return values, "", 0.01
    return run


def test_command_writes_the_record(tmp_path, monkeypatch):
    cells = library.read_cells()
    corner = library.read_corners()["tt"]
    monkeypatch.setattr(spice, "run", fake_run(cells, corner))
    out = tmp_path / "temperature.json"
    status = temperature.main(["--extracted", str(fake_netlists(tmp_path / "net", cells)),
                               "--out", str(out), "--run", str(tmp_path / "run"),
                               "--workers", "1"])
    assert status == 0
    record = json.loads(out.read_text())
    assert record["corner"] == "tt" and record["vdd"] == corner.vdd
    # states: 2 + 2 + 4 + 4 of the Y-LCT pairs, 2 + 4 of the Iso-LCT cells and
    # 6 + 6 of the latch pair
    assert record["runs"] == 30 * len(temperature.TEMPERATURES)
    assert [pair["cell"] for pair in record["pairs"]] == ["nelo_inv_lc_1", "nelo_nand2_lc_1",
                                                          "nelo_inv_lci_1", "nelo_nand2_lci_1",
                                                          "nelo_dlhq_lc_1"]
    latch = record["pairs"][4]
    assert sorted(latch["rows"][0]["cell_states"]) == sorted(
        library.when(state) for state in cells["nelo_dlhq_lc_1"].states())
    assert latch["rows"][0]["ratio"] == pytest.approx(1 / 3)
    inverter = record["pairs"][0]
    assert [row["temperature"] for row in inverter["rows"]] == list(temperature.TEMPERATURES)
    # mean of 1 and 2 pW at -40 C for the twin, a third of it for the LECTOR cell
    assert inverter["rows"][0]["twin"] == pytest.approx(1.5e-12)
    assert inverter["rows"][0]["ratio"] == pytest.approx(1 / 3)
    # log ratio -ln 3 + 0.02 (T + 40) crosses 0 at 14.93 C
    assert inverter["crossing"] == pytest.approx(math.log(3) / 0.02 - 40, abs=1e-6)
    assert inverter["hot_state"] == "A"
    nand = record["pairs"][1]
    assert nand["hot_state"] == "A&B"


@pytest.mark.parametrize("fault, message", [
    ("op", "nelo_nand2_lc_1 !A&!B at 85 C: transient operating point"),
    ("rail", "nelo_inv_1 .* Y at 1.65 V"),
    ("state", "nelo_dlhq_lc_1 !D&!GATE&!Q at 85 C: .*q_int at 3.3 V"),
])
def test_failed_run_fails_the_command(tmp_path, monkeypatch, capsys, fault, message):
    cells = library.read_cells()
    corner = library.read_corners()["tt"]
    monkeypatch.setattr(spice, "run", fake_run(cells, corner, fault))
    out = tmp_path / "temperature.json"
    status = temperature.main(["--extracted", str(fake_netlists(tmp_path / "net", cells)),
                               "--out", str(out), "--run", str(tmp_path / "run"),
                               "--workers", "1"])
    assert status == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    status = temperature.main(["--extracted", str(tmp_path), "--out",
                               str(tmp_path / "temperature.json"), "--workers", "1"])
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err


# ------------------------------------------------------------ simulation ---

def liberty_states(path, name):
    """Leakage of each when condition of one cell, pW."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; make liberty writes it")
    group = Library(path).cell(name)
    return {text(attribute(entry, "when", name)): number(attribute(entry, "value", name), name)
            for entry in group.get_groups("leakage_power")}


def test_state_run_against_the_tt_liberty(tmp_path):
    """nelo_inv_1 at 25 C on the extracted netlist, against the characteriser."""
    corner = library.read_corners()["tt"]
    inverter = library.read_cells()["nelo_inv_1"]
    expected = liberty_states(LIBERTY / f"{corner.library_name}.lib", inverter.name)
    found = {}
    for vector in library.states(inverter.inputs):
        power, _ = temperature.run_state(tmp_path / library.when(vector), inverter,
                                         netlist(inverter.name), corner, vector, 25)
        found[library.when(vector)] = power * 1e12
    assert set(found) == set(expected)
    for state, value in expected.items():
        assert found[state] == pytest.approx(value, rel=0.01), state

    # The two states differ by far more than 1 %, so a swap shows, and the
    # hot run leaks many times more, so a lost temperature shows.
    assert abs(expected["A"] / expected["!A"] - 1) > 0.1
    hot, _ = temperature.run_state(tmp_path / "hot", inverter, netlist(inverter.name), corner,
                                   {"A": 1}, 125)
    assert hot * 1e12 > 10 * expected["A"]
    deck = benches.leakage_deck(inverter, netlist(inverter.name),
                                temperature.corner_at(corner, 125), {"A": 1})
    assert ".temp 125" in deck.splitlines()
