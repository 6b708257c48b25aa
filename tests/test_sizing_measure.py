# ----------------------------------------------------------------------------
# test_sizing_measure.py    drawing, extraction and runs of the sizing study
# ----------------------------------------------------------------------------

import dataclasses
import os
import pathlib

import numpy
import pytest

from char import characterise, library, spice
from study.sizing import measure, variants

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNER = library.Corner("tt", "tt", 3.3, 25.0)


@pytest.fixture(scope="module")
def one_variant():
    """One variant drawn, extracted and run at both corners, as make sizing does.

    signoff reads the study configuration relative to the project, so the
    run folder lies under build/.
    """
    folder = ROOT / "build" / "sizing" / "test"
    variant = variants.Variant("inv", lct=1.5)
    sites = measure.prepare([variant], folder, workers=2)
    records = measure.measure([variant], sites, folder / "run", ("tt", "ss"), workers=2,
                              temperature=True)
    return variant, records


# ----------------------------------------------------------------- bench ---

def test_fanout_lines_drive_twin_inputs():
    cells = library.read_cells()
    lines = measure.load_lines(cells["nelo_nand2_1"], "Y")
    assert lines[0] == "XF0 fan0 Y VDD VDD VSS nelo_nand2_1"
    assert len(lines) == measure.FANOUT


def wave(level_times, vdd=3.3):
    """A falling output after a rising input, at the given 50 %, 80 %, 20 % and 10 % times."""
    time = numpy.linspace(0, 2e-9, 2001)
    vin = numpy.clip((time - 0.1e-9) / 0.333e-9, 0, 1) * vdd
    half, high, low, settle = level_times
    points = [(0, vdd), (high, 0.8 * vdd), (half, 0.5 * vdd), (low, 0.2 * vdd),
              (settle, 0.1 * vdd), (2e-9, 0.0)]
    vout = numpy.interp(time, [p[0] for p in points], [p[1] for p in points])
    return {"time": time, "v(a)": vin, "v(y)": vout, "i(vin)": numpy.zeros_like(time)}


def test_figures_of_a_known_edge():
    cell = library.read_cells()["nelo_inv_1"]
    arc = cell.arcs()[0]
    found = measure.arc_figures(wave((0.5e-9, 0.4e-9, 0.7e-9, 0.9e-9)), CORNER, arc, "rise")
    input_half = 0.1e-9 + 0.333e-9 / 2
    assert found["delay"] == pytest.approx(0.5e-9 - input_half, rel=1e-3)
    assert found["slew"] == pytest.approx(0.3e-9, rel=1e-3)
    assert found["settle"] == pytest.approx(0.9e-9 - input_half, rel=1e-3)
    assert found["edge"] == "fall"


def test_unsettled_edge_gives_none():
    cell = library.read_cells()["nelo_inv_1"]
    data = wave((0.5e-9, 0.4e-9, 0.7e-9, 0.9e-9))
    data["v(y)"] = numpy.maximum(data["v(y)"], 0.5)
    assert measure.arc_figures(data, CORNER, cell.arcs()[0], "rise") is None


def test_missing_netlist_fails(tmp_path):
    variant = variants.Variant("inv", lct=7.5)
    with pytest.raises(characterise.CharError, match="no extracted netlist"):
        measure.measure([variant], {variant.name: 5}, tmp_path, ("tt",), workers=1)


def test_garbled_netlist_fails_the_run(tmp_path):
    cells = library.read_cells()
    cell = dataclasses.replace(cells["nelo_inv_lc_1"], name="nelo_inv_lc_garbled")
    netlist = tmp_path / "nelo_inv_lc_garbled.spice"
    netlist.write_text(".subckt nelo_inv_lc_garbled Y A VDD VSS\nX0 Y n1\n.ends\n")
    twin = cells["nelo_inv_1"]
    netlists = {cell.name: netlist, twin.name: ROOT / "build" / "extracted" / "nelo_inv_1.spice"}
    with pytest.raises(spice.SpiceError):
        measure.run_arc(tmp_path / "run", cell, twin, netlists, CORNER, cell.arcs()[0], "rise")


def test_config_names_the_variants(tmp_path):
    text = measure.config_text(["nelo_inv_lc_y2"], ROOT / "build" / "sizing")
    assert 'cells     = ["nelo_inv_lc_y2"]' in text
    assert 'layout    = "build/sizing/gds/{cell}.gds"' in text
    assert 'tap       = "nelo_tap"' in text


def test_kit_config_names_the_kit_library():
    text = measure.kit_config_text(["sg13g2_inv_1"])
    assert 'cells     = ["sg13g2_inv_1"]' in text
    assert 'schematic = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/' in text
    assert "tap" not in text


# ------------------------------------------------------------- end to end ---

def test_one_variant_end_to_end(one_variant):
    variant, records = one_variant
    record, twin = records[variant.name], records["nelo_inv_1"]
    assert record["sites"] == 7 and twin["sites"] == 3
    for corner in ("tt", "ss"):
        assert {arc["edge"] for arc in record[corner]["arcs"]} == {"rise", "fall"}
        assert len(record[corner]["leakage"]) == 2
        ours = max(arc["delay"] for arc in record[corner]["arcs"])
        theirs = max(arc["delay"] for arc in twin[corner]["arcs"])
        assert ours > theirs


def test_leakage_over_temperature_end_to_end(one_variant):
    variant, records = one_variant
    for name in (variant.name, "nelo_inv_1"):
        sweep = records[name]["temperature"]
        assert {corner: sorted(float(key) for key in points) for corner, points in
                sweep.items()} == {"tt": [-40, 0, 25, 55, 85, 105, 125],
                                   "ss": [-40, 25, 125], "ff": [25, 125]}
        # the sweep's tt 25 C and ss 125 C points are the corners themselves
        assert sweep["tt"]["25"]["mean_leakage"] == pytest.approx(
            records[name]["tt"]["mean_leakage"], rel=1e-9)
        assert sweep["ss"]["125"]["mean_leakage"] == pytest.approx(
            records[name]["ss"]["mean_leakage"], rel=1e-9)
        means = [sweep["tt"][key]["mean_leakage"] for key in
                 ("-40", "0", "25", "55", "85", "105", "125")]
        assert means == sorted(means)
    # ff runs at 3.6 V, so it leaks more than tt at the same temperature
    assert (records["nelo_inv_1"]["temperature"]["ff"]["125"]["mean_leakage"]
            > records["nelo_inv_1"]["temperature"]["tt"]["125"]["mean_leakage"])


def test_sweep_corners_hold_each_supply():
    points = measure.sweep_corners()
    assert points[("ff", 125.0)] == library.Corner("ff", "ff", 3.6, 125.0)
    assert points[("ss", -40.0)].vdd == 3.0
    assert points[("tt", 85.0)] == library.Corner("tt", "tt", 3.3, 85.0)
    assert len(points) == 7 + 3 + 2


def test_sweep_corners_refuse_a_missing_corner():
    with pytest.raises(measure.MeasureError, match="no corner ss"):
        measure.sweep_corners({"tt": CORNER})


def test_kit_cell_against_its_liberty():
    """The kit inverter at 1.2 V and 25 C against the kit's typical Liberty.

    The kit's figure comes from another extraction and set-up, so only a
    factor of 1.15 is asked, which still shows a wrong supply or model.
    """
    kit = measure.kit_leakage("inv", ROOT / "build" / "sizing" / "test" / "kit", workers=2)
    assert kit["cell"] == "sg13g2_inv_1"
    kit_root = measure.KIT_LIBRARY.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    liberty = pathlib.Path(kit_root) / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    text = liberty.read_text()
    group = text[text.index("cell (sg13g2_inv_1)"):]
    line = [row for row in group.splitlines() if "cell_leakage_power" in row][0]
    listed = float(line.split(":")[1].strip(" ;")) * 1e-12          # leakage unit 1 pW
    assert kit["mean_leakage"]["25"] == pytest.approx(listed, rel=0.15)


def test_delay_against_a_meas_deck(one_variant, tmp_path):
    """The study's falling delay against a .meas deck of its own, within 1 %."""
    variant, records = one_variant
    deck = (CASES / "sizing_delay_meas.sp").read_text().format(
        dut=(measure.EXTRACTED / f"{variant.name}.spice").resolve(),
        twin=(measure.EXTRACTED / "nelo_inv_1.spice").resolve(), cell=variant.name)
    values, _, _ = spice.run(tmp_path, deck, ["fall_delay"])
    study = [arc["delay"] for arc in records[variant.name]["tt"]["arcs"]
             if arc["edge"] == "fall"][0]
    assert study == pytest.approx(values["fall_delay"], rel=0.01)

    # the rising delay is far slower, so a swapped edge would show
    rise = [arc["delay"] for arc in records[variant.name]["tt"]["arcs"]
            if arc["edge"] == "rise"][0]
    assert rise / study > 1.3
