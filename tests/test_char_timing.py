# ----------------------------------------------------------------------------
# test_char_timing.py    CPU record, run model and option choice
# ----------------------------------------------------------------------------

import json

import pytest

from char import characterise, library, timing


def row(cell, corner, seconds, runs=50):
    return {"cell": cell, "corner": corner, "arc_seconds": seconds, "arc_runs": runs,
            "leakage_seconds": seconds / runs, "leakage_runs": 2}


# ----------------------------------------------------------------- model ---

def test_line_fit():
    offset, slope = timing.fit_line([(4, 0.3), (8, 0.5), (16, 0.9)])
    assert slope == pytest.approx(0.05)
    assert offset == pytest.approx(0.1)


def test_line_needs_two_abscissae():
    with pytest.raises(timing.TimingError):
        timing.fit_line([(4, 0.3), (4, 0.5)])


def test_run_model_passes_through_the_cells_on_average():
    rows = [row("nelo_inv_1", "tt", 50 * 0.2), row("nelo_inv_lc_1", "tt", 50 * 0.4)]
    offset, slope = timing.per_run_model(rows, {"nelo_inv_1": 2, "nelo_inv_lc_1": 4}, 0.05)
    assert slope == 0.05
    assert offset == pytest.approx(((0.2 - 0.1) + (0.4 - 0.2)) / 2)


def test_chain_deck_holds_every_stage(tmp_path):
    corner = library.read_corners()["tt"]
    deck = timing.chain_deck(tmp_path / "cell.spice", corner, 4)
    assert [line.split()[0] for line in deck.splitlines() if line.startswith("X")] == [
        "X1", "X2", "X3", "X4"]
    assert "CLOAD n4 0 20f" in deck


def test_unplanned_cell_fails():
    rows = [row("nelo_inv_1", "tt", 10), row("nelo_nokit_1", "tt", 12)]
    with pytest.raises(timing.TimingError):
        timing.library_estimate(rows, 2, 0.04)


# ---------------------------------------------------------------- choice ---

def cost_rows(per_run):
    return [row("nelo_inv_1", "tt", 50 * per_run), row("nelo_inv_lc_1", "tt", 50 * per_run * 1.5)]


def test_first_option_within_the_share_is_taken():
    options = [(5, 3, "secant", 5), (3, 2, "secant", 3)]
    estimates, chosen, fits = timing.choose(cost_rows(0.01), 2, 0.0, options)
    assert fits and chosen == options[0]
    estimates, chosen, fits = timing.choose(cost_rows(0.01), 2, 0.0, list(reversed(options)))
    assert fits and chosen == options[1]


def test_cheapest_option_when_none_fits_in_both_orders():
    options = [(5, 3, "secant", 5), (3, 2, "secant", 3)]
    for order in (options, list(reversed(options))):
        estimates, chosen, fits = timing.choose(cost_rows(50.0), 2, 0.04, order)
        assert not fits and chosen == (3, 2, "secant", 3)


def test_share_limit_just_past():
    options = [(5, 3, "secant", 5)]
    estimate = timing.library_estimate(cost_rows(0.1), 2, 0.0, 5, 3, 5)
    scale = timing.SHARE_MINUTES / estimate["minutes_on_cores"]
    _, _, fits = timing.choose(cost_rows(0.1 * scale * 0.999), 2, 0.0, options)
    assert fits
    _, _, fits = timing.choose(cost_rows(0.1 * scale * 1.01), 2, 0.0, options)
    assert not fits


# --------------------------------------------------------------- records ---

def test_missing_record_fails(tmp_path):
    with pytest.raises(timing.TimingError):
        timing.measured(tmp_path, ["tt"], ["nelo_inv_1"])


def test_record_without_runs_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nelo_inv_1.json").write_text(json.dumps(
        {"seconds": {"arcs": 0.0, "leakage": 0.0}, "runs": {"arcs": 0, "leakage": 0}}))
    with pytest.raises(timing.TimingError):
        timing.measured(tmp_path, ["tt"], ["nelo_inv_1"])


def test_garbled_record_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nelo_inv_1.json").write_text('{"seconds": ')
    with pytest.raises(timing.TimingError):
        timing.measured(tmp_path, ["tt"], ["nelo_inv_1"])


def test_stage_section_reads(tmp_path):
    path = tmp_path / "two_stage.md"
    path.write_text("## 4. Stage delay\n")
    assert timing.stage_section(path) == "## 4. Stage delay\n"


@pytest.mark.parametrize("text", ["Stage delay\n", ""])
def test_stage_section_without_title_fails(tmp_path, text):
    path = tmp_path / "two_stage.md"
    path.write_text(text)
    with pytest.raises(timing.TimingError):
        timing.stage_section(path)


def test_missing_stage_section_fails(tmp_path):
    with pytest.raises(timing.TimingError):
        timing.stage_section(tmp_path / "two_stage.md")


# ------------------------------------------------------------ characterise ---

def test_jobs_cover_the_grid_and_every_state():
    cell = library.read_cells()["nelo_inv_1"]
    corner = library.read_corners()["tt"]
    jobs = characterise.jobs_of(cell, corner)
    assert sum(1 for job in jobs if job[0] == "arc") == 2 * 25
    assert [job[3] for job in jobs if job[0] == "leakage"] == [(("A", 0),), (("A", 1),)]


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharError):
        characterise.netlist(tmp_path, library.read_cells()["nelo_inv_1"])


def test_netlist_of_another_cell_fails(tmp_path):
    (tmp_path / "nelo_inv_1.spice").write_text(".subckt nelo_inv_lc_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(characterise.CharError, match="no subcircuit"):
        characterise.netlist(tmp_path, library.read_cells()["nelo_inv_1"])


def test_netlist_in_the_cdl_port_order_reads(tmp_path):
    (tmp_path / "nelo_inv_1.spice").write_text(".subckt nelo_inv_1 Y A VDD VSS\n.ends\n")
    cell = library.read_cells()["nelo_inv_1"]
    assert characterise.netlist(tmp_path, cell) == tmp_path / "nelo_inv_1.spice"


def test_netlist_with_other_port_order_fails(tmp_path):
    (tmp_path / "nelo_inv_1.spice").write_text(".subckt nelo_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(characterise.CharError, match="ports"):
        characterise.netlist(tmp_path, library.read_cells()["nelo_inv_1"])


def test_chain_takes_the_least_of_its_repeats_in_both_orders(tmp_path, monkeypatch):
    corner = library.read_corners()["tt"]
    for order in ([0.5, 0.3, 0.4], [0.3, 0.5, 0.4]):
        times = iter(order * len(timing.CHAIN_STAGES))
        monkeypatch.setattr(timing.spice, "run", lambda folder, deck: ({}, "", next(times)))
        _, points = timing.chain_slope(tmp_path / "cell.spice", corner, tmp_path)
        assert [seconds for _, seconds in points] == [0.3] * len(timing.CHAIN_STAGES)


def test_report_takes_the_cells_of_its_own_run(tmp_path):
    summary = {"workers": 4, "wall_seconds": 1.0, "jobs": 2, "cells": ["nelo_inv_lc_1", "nelo_inv_1"]}
    assert timing.report_cells(summary, tmp_path) == ["nelo_inv_1", "nelo_inv_lc_1"]


@pytest.mark.parametrize("summary", [{"workers": 4}, {"cells": []}, {"cells": "nelo_inv_1"},
                                     {"cells": ["nelo_inv_1", ""]}, []])
def test_summary_without_its_cells_fails(tmp_path, summary):
    with pytest.raises(timing.TimingError):
        timing.report_cells(summary, tmp_path)
