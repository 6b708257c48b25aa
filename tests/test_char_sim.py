# ----------------------------------------------------------------------------
# test_char_sim.py    characteriser against second decks in ngspice
# ----------------------------------------------------------------------------

import dataclasses
import pathlib

import pytest

from char import benches, library, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extract writes it")
    return path


def second_deck(name, corner, cell):
    text = (CASES / name).read_text()
    return text.format(section=corner.section, netlist=netlist(cell), temp=f"{corner.temp:g}",
                       vdd=f"{corner.vdd:g}", half=f"{corner.vdd / 2:g}")


# ----------------------------------------------------------------- delay ---

def test_inverter_delay_against_a_second_deck(tmp_path):
    """Both edges at 0.3 ns and 20 fF, timed by ngspice's own .meas."""
    corner = library.read_corners()["tt"]
    cell = library.read_cells()["nelo_inv_1"]
    arc = cell.arcs()[0]
    deck = second_deck("char_inverter_delay.sp", corner, cell.name)
    second, _, _ = spice.run(tmp_path / "second", deck, ["delay_rise", "delay_fall"])

    for input_edge in ("rise", "fall"):
        point = benches.ArcPoint(0.3e-9, 20e-15, input_edge, arc.output_edge(input_edge))
        result = benches.run_arc(tmp_path / "char", cell, netlist(cell.name), corner, arc, point)
        expected = second[f"delay_{point.output_edge}"]
        assert result["delay"] == pytest.approx(expected, rel=0.01)

    # The two edges differ by far more than the tolerance, so a swap shows.
    assert abs(second["delay_rise"] / second["delay_fall"] - 1) > 0.1


# --------------------------------------------------------------- leakage ---

@pytest.mark.parametrize("corner_name, temperature", [("tt", None), ("ss", None), ("tt", -40.0)])
def test_leakage_against_a_settled_gear_transient(tmp_path, corner_name, temperature):
    """A LECTOR node settles as 1/t, so the transient runs out to 20 ms.

    At tt and -40 C the cell draws a few fA, far below the default abstol,
    so that point shows whether the operating point still resolves it.
    """
    corner = library.read_corners()[corner_name]
    if temperature is not None:
        corner = dataclasses.replace(corner, temp=temperature)
    cell = library.read_cells()["nelo_inv_lc_1"]
    deck = second_deck("char_settled_leakage.sp", corner, cell.name)
    settled, _, _ = spice.run(tmp_path / "settled", deck, ["power"])
    power, _ = benches.run_leakage(tmp_path / "op", cell, netlist(cell.name), corner, {"A": 1})
    assert power == pytest.approx(settled["power"], rel=0.02)


def test_failed_operating_point_fails(tmp_path):
    deck = (CASES / "char_failed_op.sp").read_text().format(netlist=netlist("nelo_inv_lc_1"))
    with pytest.raises(spice.SpiceError, match="transient operating point"):
        spice.run(tmp_path, deck, ["i_vdd"])


def test_missing_netlist_fails(tmp_path):
    corner = library.read_corners()["tt"]
    cell = library.read_cells()["nelo_inv_1"]
    with pytest.raises(spice.SpiceError):
        benches.run_leakage(tmp_path, cell, tmp_path / "none.spice", corner, {"A": 0})


# ------------------------------------------------------------ tie cells ---

@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("cell_name", ["nelo_tiehi", "nelo_tielo"])
def test_tie_leakage_against_a_hand_estimate(tmp_path, cell_name, corner_name):
    """Both devices of a tie cell conduct with no voltage from drain to source.

    No channel current flows and every junction sits at zero bias, so the
    estimate is zero. The operating point must give less than 1 fW, under 1 %
    of the least state of nelo_inv_1 at tt (0.32 pW), and put the output at
    its rail, which run_leakage checks.
    """
    corner = library.read_corners()[corner_name]
    cell = library.read_cells()[cell_name]
    power, _ = benches.run_leakage(tmp_path, cell, netlist(cell_name), corner, {})
    assert abs(power) < 1e-15
