# ----------------------------------------------------------------------------
# test_views_twostage.py    two-stage bench, table lookup and error pick
# ----------------------------------------------------------------------------

import dataclasses
import pathlib

import numpy
import pytest

from char import benches, library, spice
from views import twostage
from views.liberty_file import Library, Table, ViewError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "build" / "lib"

CORNER = library.Corner("tt", "tt", 3.3, 25.0)
NAMES = {name: f"{name}.spice" for name in ("nelo_inv_lc_1", "nelo_nand2_lc_1", "nelo_inv_1")}

# Slews 1, 2, 4 and loads 10, 20, far from a plane, so a wrong cell or share shows.
TABLE = Table((1.0, 2.0, 4.0), (10.0, 20.0), ((1.0, 3.0), (2.0, 7.0), (5.0, 6.0)))


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extract writes it")
    return path


def case(driver="nelo_inv_lc_1", load="fo4", driver_edge="rise", pin="A", side=(),
         capacitor=None):
    input_edge = twostage.opposite(driver_edge)
    if capacitor is None:
        capacitor = twostage.MAX_LOAD if load == "max" else 0.0
    return twostage.Case("tt", driver, "LECTOR", pin, side, load, input_edge, driver_edge,
                         twostage.opposite(driver_edge), capacitor)


# ---------------------------------------------------------------- lookup ---

def test_lookup_inside_is_bilinear():
    # Along load 12.5: 1.5 at slew 1 and 3.25 at slew 2, halfway between.
    assert TABLE.lookup(1.5, 12.5) == pytest.approx(2.375)


def test_lookup_at_grid_points_gives_the_entries():
    for i, slew in enumerate(TABLE.slews):
        for j, load in enumerate(TABLE.loads):
            assert TABLE.lookup(slew, load) == TABLE.values[i][j]


@pytest.mark.parametrize("slew, load, expected", [
    (0.0, 10.0,  0.0),           # slew below, from the slews 1 and 2
    (6.0, 10.0,  8.0),           # slew above, from the slews 2 and 4
    (1.0, 0.0,  -1.0),           # load below
    (4.0, 30.0,  7.0),           # load above
    (6.0, 30.0,  2.0),           # both above: 8 at load 10, 5 at load 20
])
def test_lookup_extrapolates_linearly(slew, load, expected):
    assert TABLE.lookup(slew, load, extrapolate=True) == pytest.approx(expected)
    with pytest.raises(ViewError, match="outside the table"):
        TABLE.lookup(slew, load)


@pytest.mark.parametrize("table", [
    Table((1.0, 2.0), (10.0, 20.0), ((1.0, 3.0), (2.0,))),
    Table((1.0,), (10.0, 20.0), ((1.0, 3.0),)),
    Table((2.0, 1.0), (10.0, 20.0), ((1.0, 3.0), (2.0, 7.0))),
    Table((1.0, 2.0), (10.0, 20.0), ((1.0, 3.0), (2.0, float("nan")))),
])
def test_lookup_refuses_a_garbled_table(table):
    with pytest.raises(ViewError):
        table.lookup(1.5, 15.0)


# ----------------------------------------------------------- worst error ---

@pytest.mark.parametrize("errors, expected", [
    ([0.02, 0.09], 0.09),
    ([0.09, 0.02], 0.09),
    ([0.08, -0.12, 0.01], -0.12),
])
def test_worst_takes_the_largest_magnitude(errors, expected):
    rows = [{"error": value} for value in errors]
    assert twostage.worst(rows)["error"] == expected


@pytest.mark.parametrize("errors, expected", [([0.01, -0.07], -0.07), ([-0.07, 0.01], -0.07)])
def test_worst_by_the_derated_error(errors, expected):
    rows = [{"error": 0.5 - index, "derated": value} for index, value in enumerate(errors)]
    assert twostage.worst(rows, "derated")["derated"] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(twostage.TwoStageError):
        twostage.worst([])


# --------------------------------------------------------------- liberty ---

def liberty():
    return Library(CASES / "twostage_tt.lib")


def test_liberty_stage_delay_follows_the_driver_edge():
    cells = library.read_cells()
    rise = twostage.liberty_figures(liberty(), cells, case(driver_edge="rise"))
    # rise_transition 1 + 2 * 0.3 + 50 * 0.02, then nelo_inv_1 cell_fall at that slew
    assert rise["driver_slew"] == pytest.approx(2.6e-9)
    assert rise["stage_delay"] == pytest.approx(0.56e-9)
    assert rise["extrapolated"] == ["stage slew"]

    fall = twostage.liberty_figures(liberty(), cells, case(load="max", driver_edge="fall"))
    # fall_transition at 0.125 pF, then nelo_inv_1 cell_rise
    assert fall["driver_slew"] == pytest.approx(2.95e-9)
    assert fall["stage_delay"] == pytest.approx(0.9975e-9)
    assert fall["extrapolated"] == ["driver load", "stage slew"]


def limited_library(tmp_path, limit):
    text = (CASES / "twostage_tt.lib").read_text()
    marker = '      function : "!A";'
    text = text.replace(marker, f"{marker}\n      max_capacitance : {limit};")
    path = tmp_path / "nelo_tt_3p30V_25C.lib"
    path.write_text(text)
    return Library(path)


def test_limit_capacitor_tops_up_the_next_stage(tmp_path):
    cells = library.read_cells()
    capacitor = twostage.limit_capacitor(limited_library(tmp_path, 0.03), cells,
                                         "nelo_inv_lc_1")
    assert capacitor == pytest.approx(0.025e-12)


@pytest.mark.parametrize("limit, expected", [(0.12, None), (0.1199, pytest.approx(0.1149e-12))])
def test_limit_case_only_below_the_top_load(tmp_path, limit, expected):
    cells = library.read_cells()
    assert twostage.limit_capacitor(limited_library(tmp_path, limit), cells,
                                    "nelo_inv_lc_1") == expected


def test_limit_below_one_input_fails(tmp_path):
    cells = library.read_cells()
    with pytest.raises(twostage.TwoStageError, match="below one"):
        twostage.limit_capacitor(limited_library(tmp_path, 0.004), cells, "nelo_inv_lc_1")


def test_missing_max_capacitance_fails():
    with pytest.raises(ViewError):
        twostage.limit_capacitor(liberty(), library.read_cells(), "nelo_inv_lc_1")


# ------------------------------------------------------------- selection ---

def test_drivers_and_twins_are_combinational():
    cells = library.read_cells()
    chosen = twostage.drivers(cells)
    assert [name for name, kind in chosen if kind == "LECTOR"] == list(twostage.LECTOR_DRIVERS)
    assert [name for name, kind in chosen if kind == "plain"] == \
        [cells[name].twin for name in twostage.LECTOR_DRIVERS]
    assert not any(cells[name].sequential for name, _ in chosen)


def test_latch_driver_fails(monkeypatch):
    monkeypatch.setattr(twostage, "LECTOR_DRIVERS", ("nelo_inv_lc_1", "nelo_dlhq_lc_1"))
    with pytest.raises(twostage.TwoStageError, match="nelo_dlhq_lc_1 is a latch"):
        twostage.drivers(library.read_cells())


def test_latch_twin_fails():
    cells = library.read_cells()
    cells["nelo_inv_lc_1"] = dataclasses.replace(cells["nelo_inv_lc_1"], twin="nelo_dlhq_1")
    with pytest.raises(twostage.TwoStageError, match="nelo_dlhq_1 is a latch"):
        twostage.drivers(cells)


@pytest.mark.parametrize("fanout, message", [("nelo_dlhq_1", "is a latch"),
                                             ("nelo_tap", "is a physical cell"),
                                             ("nelo_nokit_1", "no cell nelo_nokit_1")])
def test_fanout_that_is_not_combinational_fails(monkeypatch, fanout, message):
    monkeypatch.setattr(twostage, "NEXT_STAGE", fanout)
    with pytest.raises(twostage.TwoStageError, match=message):
        twostage.drivers(library.read_cells())


# ---------------------------------------------------------------- derate ---

def test_derate_follows_the_lector_driver_edge():
    fall = case(driver_edge="fall")
    rise = case(driver_edge="rise")
    plain = twostage.Case("tt", "nelo_inv_1", "plain", "A", (), "fo4", "rise", "fall", "rise")
    assert twostage.derate(fall) == twostage.DERATE[fall.driver]["fall"]
    assert twostage.derate(rise) == twostage.DERATE[rise.driver]["rise"]
    assert twostage.DERATE[fall.driver]["fall"] != twostage.DERATE[rise.driver]["rise"]
    assert twostage.derate(plain) == 0.0


def test_every_lector_driver_has_a_derate():
    assert set(twostage.DERATE) == set(twostage.LECTOR_DRIVERS)


@pytest.mark.parametrize("corner, driver, pin, load, edge, kept", [
    ("ss", "nelo_nand2_lci_1", "A", "limit", "rise", True),
    ("tt", "nelo_nand2_lci_1", "A", "limit", "rise", False),
    ("ss", "nelo_nand2_lci_1", "A", "limit", "fall", False),
    ("ss", "nelo_nand2_lci_1", "A", "fo4",   "rise", False),
    ("ss", "nelo_inv_lci_1",   "A", "limit", "rise", False),
    ("ss", "nelo_nand2_lci_1", "C", "limit", "rise", False),
])
def test_listed_misses_name_one_case_exactly(monkeypatch, corner, driver, pin, load, edge,
                                            kept):
    monkeypatch.setattr(twostage, "LISTED_MISSES",
                        {("ss", "nelo_nand2_lci_1", "A", "limit", "rise")})
    row = {"corner": corner, "driver": driver, "pin": pin, "load": load, "driver_edge": edge}
    assert twostage.listed(row) is kept


def row(corner, pin, derated, driver="nelo_nand2_lci_1", load="limit", edge="rise"):
    return {"corner": corner, "driver": driver, "kind": "LECTOR", "pin": pin, "load": load,
            "driver_edge": edge, "derated": derated}


LISTED = {("ss", "nelo_nand2_lci_1", "A", "limit", "rise"),
          ("tt", "nelo_nand2_lci_1", "A", "limit", "rise")}


def test_listing_matches_the_failing_set():
    record = {"corners": ["tt", "ss"], "cases": [row("ss", "A", 0.12), row("tt", "A", -0.06),
                                                 row("ss", "B", 0.049)]}
    assert twostage.listing_errors(record, LISTED) == ([], [])


def test_extra_failing_case_shows():
    # the same case at ss is listed, which must not excuse B there
    record = {"corners": ["tt", "ss"], "cases": [row("ss", "A", 0.12), row("tt", "A", 0.06),
                                                 row("ss", "B", 0.0501)]}
    unlisted, passed = twostage.listing_errors(record, LISTED)
    assert unlisted == [("ss", "nelo_nand2_lci_1", "B", "limit", "rise")]
    assert passed == []


def test_listed_case_that_passes_shows():
    record = {"corners": ["tt", "ss"], "cases": [row("ss", "A", 0.12), row("tt", "A", 0.05)]}
    unlisted, passed = twostage.listing_errors(record, LISTED)
    assert unlisted == []
    assert passed == [("tt", "nelo_nand2_lci_1", "A", "limit", "rise")]


def test_listing_of_a_corner_not_run_is_not_looked_for():
    record = {"corners": ["ss"], "cases": [row("ss", "A", 0.12)]}
    assert twostage.listing_errors(record, LISTED) == ([], [])


def test_listing_of_a_garbled_record_fails():
    with pytest.raises(twostage.TwoStageError, match="two-stage record"):
        twostage.listing_errors({"cases": [row("ss", "A", 0.12)]}, LISTED)
    with pytest.raises(twostage.TwoStageError, match="two-stage record"):
        twostage.listing_errors({"corners": ["ss"], "cases": [{"kind": "LECTOR"}]}, LISTED)


def test_listed_misses_are_keyed_by_corner_and_pin():
    for miss in twostage.LISTED_MISSES:
        corner, driver, pin, load, edge = miss
        assert corner in twostage.CORNERS
        assert driver in twostage.LECTOR_DRIVERS
        assert pin in library.read_cells()[driver].inputs
        assert load in twostage.WITHIN_LIMITS
        assert edge in ("rise", "fall")


@pytest.mark.parametrize("kind, load, derated, counted", [
    ("LECTOR", "fo4",   0.0501, True),
    ("LECTOR", "limit", -0.0501, True),
    ("LECTOR", "fo4",   0.05,   False),
    ("LECTOR", "max",   0.5,    False),
    ("plain",  "fo4",   0.09,   False),
])
def test_over_counts_lector_cases_within_the_limits(kind, load, derated, counted):
    record = {"cases": [{"kind": kind, "load": load, "derated": derated}]}
    assert len(twostage.over(record)) == (1 if counted else 0)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(ViewError, match="cannot read the Liberty file"):
        twostage.open_library(tmp_path, CORNER)


def test_missing_cell_fails():
    cells = library.read_cells()
    with pytest.raises(ViewError, match="no cell nelo_nand2_lc_1"):
        twostage.liberty_figures(liberty(), cells, case("nelo_nand2_lc_1", side=(("B", 1),)))


# ----------------------------------------------------------------- bench ---

def test_deck_holds_the_side_pin_high():
    cells = library.read_cells()
    text = twostage.deck(case("nelo_nand2_lc_1", side=(("B", 1),)), cells, NAMES, CORNER, 10e-9)
    assert "VB side_b 0 3.3" in text.splitlines()
    assert "XDRIVER drive_out drive_in side_b VDD VSS nelo_nand2_lc_1" in text.splitlines()


def fake_run(columns, stage_moves=True):
    """ngspice stand-in that writes a clean driver edge and counts its runs."""
    calls = []

    def run(folder, deck, names=(), program="ngspice"):
        calls.append(deck)
        time = numpy.linspace(0, 40e-9, 4001)
        vin = 3.3 - numpy.clip((time - 0.1e-9) / 0.5e-9, 0, 1) * 3.3
        drive = numpy.clip((time - 0.4e-9) / 1e-9, 0, 1) * 3.3
        stage = 3.3 - numpy.clip((time - 0.8e-9) / 0.5e-9, 0, 1) * 3.3
        if not stage_moves:
            stage = numpy.full_like(time, 3.3)
        waves = {"v(drive_in)": vin, "v(drive_out)": drive, "v(stage_out)": stage}
        lines = [" ".join(["time"] + columns)]
        lines += [" ".join(f"{value:.6e}" for value in [t] + [waves[c][k] for c in columns])
                  for k, t in enumerate(time)]
        (pathlib.Path(folder) / "wave.txt").write_text("\n".join(lines) + "\n")
        return {}, "", 0.0

    return run, calls


def test_fake_run_is_measured(tmp_path, monkeypatch):
    run, _ = fake_run(twostage.COLUMNS)
    monkeypatch.setattr(spice, "run", run)
    result = twostage.run_case(tmp_path, case(), library.read_cells(), NAMES, CORNER)
    assert result["stage_delay"] == pytest.approx(0.15e-9, rel=1e-3)
    assert result["driver_slew"] == pytest.approx(0.6e-9, rel=1e-3)


def test_missing_wave_column_fails(tmp_path, monkeypatch):
    run, _ = fake_run(twostage.COLUMNS[:-1])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(benches.BenchError, match="columns"):
        twostage.run_case(tmp_path, case(), library.read_cells(), NAMES, CORNER)


def test_stage_that_never_crosses_fails(tmp_path, monkeypatch):
    run, calls = fake_run(twostage.COLUMNS, stage_moves=False)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(twostage.TwoStageError, match="did not settle"):
        twostage.run_case(tmp_path, case(), library.read_cells(), NAMES, CORNER)
    assert len(calls) == twostage.ATTEMPTS


# ------------------------------------------------------------ simulation ---

def test_stage_delay_against_a_second_deck(tmp_path):
    """LECTOR inverter at fo4 and tt, timed by ngspice's own .meas."""
    corner = library.read_corners()["tt"]
    cells = library.read_cells()
    netlists = {name: netlist(name) for name in ("nelo_inv_lc_1", "nelo_inv_1")}
    deck = (CASES / "twostage_inv_lc_fo4.sp").read_text().format(
        section=corner.section, driver=netlists["nelo_inv_lc_1"], stage=netlists["nelo_inv_1"],
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", half=f"{corner.vdd * 0.5:g}",
        low=f"{corner.vdd * 0.2:g}", high=f"{corner.vdd * 0.8:g}")
    names = ["stage_after_rise", "stage_after_fall", "slew_rise", "slew_fall"]
    second, _, _ = spice.run(tmp_path / "second", deck, names)

    for edge in ("rise", "fall"):
        result = twostage.run_case(tmp_path / "bench", case(driver_edge=edge), cells,
                                   netlists, corner)
        assert result["stage_delay"] == pytest.approx(second[f"stage_after_{edge}"], rel=0.01)
        assert result["driver_slew"] == pytest.approx(second[f"slew_{edge}"], rel=0.01)

    # At Y = 2 the stage delays after the two edges differ by only 2.4 %, so
    # the driver slews, which differ by more than half, are what show a
    # swapped edge; the stage delays must still differ by twice the tolerance.
    assert abs(second["slew_rise"] / second["slew_fall"] - 1) > 0.5
    assert abs(second["stage_after_rise"] / second["stage_after_fall"] - 1) > 0.02


def test_lector_stages_within_the_tolerance_after_the_derate(tmp_path):
    """Every LECTOR case within the limits, on the Liberty files of the build.

    The Liberty files and the netlists come from the same build, because the
    limit cases follow each driver's max_capacitance.
    """
    cells = library.read_cells()
    corners = library.read_corners()
    for name in twostage.CORNERS:
        if not (LIBERTY / f"{corners[name].library_name}.lib").is_file():
            pytest.fail(f"{LIBERTY} holds no {name} Liberty file; make liberty writes it")
    libraries = {name: twostage.open_library(LIBERTY, corners[name])
                 for name in twostage.CORNERS}
    cases = [item for item in twostage.cases_of(cells, libraries)
             if item.kind == "LECTOR" and item.load in twostage.WITHIN_LIMITS]
    names = {item.driver for item in cases} | {twostage.NEXT_STAGE}
    netlists = {name: netlist(name) for name in names}
    results = twostage.run_all(cases, cells, corners, netlists, tmp_path,
                               spice.worker_count())
    rows = [twostage.row_of(item, results[item],
                            twostage.liberty_figures(libraries[item.corner], cells, item))
            for item in cases]
    assert {row["load"] for row in rows} == set(twostage.WITHIN_LIMITS)

    # the listed misses fail, and nothing else
    record = {"corners": list(twostage.CORNERS), "cases": rows}
    assert twostage.listing_errors(record) == ([], [])
