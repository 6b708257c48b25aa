# ----------------------------------------------------------------------------
# test_char_nand2.py    NAND2 leakage states and sizing
# ----------------------------------------------------------------------------

import pathlib

import pytest

from char import benches, library, spice
from char import liberty
from views import twostage
from views.liberty_file import Library, attribute, number, single

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
CELL = "nelo_nand2_1"
TOLERANCE = 0.02


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extract writes it")
    return path


def deck(name, corner, **values):
    text = (CASES / name).read_text()
    return text.format(section=corner.section, netlist=netlist(CELL), temp=f"{corner.temp:g}",
                       vdd=f"{corner.vdd:g}", **values)


def second_power(folder, corner, vector):
    """Leakage of one state from the hand-written deck, in pW."""
    text = deck("char_nand2_states.sp", corner,
                va=f"{corner.vdd * vector['A']:g}", vb=f"{corner.vdd * vector['B']:g}")
    values, _, _ = spice.run(folder, text, ["power"])
    return values["power"] * 1e12


def states_by_condition(groups, inputs):
    """Input vector of each when condition, as a reader of the Liberty file finds it."""
    found = {}
    for group in groups:
        function = library.Function(group["when"])
        matches = [vector for vector in library.states(inputs) if function.evaluate(vector)]
        assert len(matches) == 1, group["when"]
        found[tuple(matches[0].items())] = float(group["value"])
    return found


def mismatches(groups, inputs, second):
    found = states_by_condition(groups, inputs)
    return [state for state, value in found.items()
            if abs(value / second[state] - 1) > TOLERANCE]


# ------------------------------------------------------------ when states ---

@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_states_land_on_their_when(tmp_path, corner_name):
    corner = library.read_corners()[corner_name]
    cell = library.read_cells()[CELL]
    record = {"leakage": []}
    second = {}
    for index, vector in enumerate(library.states(cell.inputs)):
        power, _ = benches.run_leakage(tmp_path / f"char{index}", cell, netlist(CELL),
                                       corner, vector)
        record["leakage"].append({"state": vector, "power": power})
        second[tuple(vector.items())] = second_power(tmp_path / f"second{index}", corner, vector)
    assert mismatches(liberty.leakage_groups(cell, record), cell.inputs, second) == []

    # A and B swapped in the state table must show, so the two one-high
    # states have to differ by more than the tolerance.
    one_high = second[(("A", 0), ("B", 1))] / second[(("A", 1), ("B", 0))]
    assert abs(one_high - 1) > 3 * TOLERANCE
    swapped = {"leakage": [{"state": {"A": entry["state"]["B"], "B": entry["state"]["A"]},
                            "power": entry["power"]} for entry in record["leakage"]]}
    wrong = mismatches(liberty.leakage_groups(cell, swapped), cell.inputs, second)
    assert sorted(wrong) == [(("A", 0), ("B", 1)), (("A", 1), ("B", 0))]


# --------------------------------------------------------------- NMOS stack ---

@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_both_inputs_low_against_the_bare_stack(tmp_path, corner_name):
    """The plain NAND2 with A = B = 0 leaks through its two-device NMOS stack."""
    corner = library.read_corners()[corner_name]
    cell = library.read_cells()[CELL]
    power, _ = benches.run_leakage(tmp_path / "cell", cell, netlist(CELL), corner,
                                   {"A": 0, "B": 0})
    stack, _, _ = spice.run(tmp_path / "stack", deck("char_nmos_stack.sp", corner), ["power"])
    assert power == pytest.approx(stack["power"], rel=0.1)

    # a single off device leaks several times the stack, so a lost stack shows
    single, _ = benches.run_leakage(tmp_path / "single", cell, netlist(CELL), corner,
                                    {"A": 0, "B": 1})
    assert single > 2 * power


# ----------------------------------------------------------------- sizing ---

@pytest.mark.parametrize("pin", ["A", "B"])
def test_falling_delay_within_a_fifth_of_the_inverter(pin):
    """Committed tt Liberty, four nelo_inv_1 inputs, 0.3 ns input slew."""
    corner = library.read_corners()["tt"]
    found = Library(ROOT / "lib" / f"{corner.library_name}.lib")

    pin_load = number(attribute(single(found.cell("nelo_inv_1"), "pin", "A", "inv"),
                                "capacitance", "inv"), "inv")
    slew, load = liberty.SLEWS[liberty.REFERENCE_SLEW], 4 * pin_load
    inverter = twostage.arc_table(found, "nelo_inv_1", "A", "Y", "cell_fall").lookup(slew, load)
    nand = twostage.arc_table(found, CELL, pin, "Y", "cell_fall").lookup(slew, load)
    assert abs(nand / inverter - 1) <= 0.2
