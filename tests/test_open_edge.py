# ----------------------------------------------------------------------------
# test_open_edge.py    latch open-edge bench at fs and -40 C
# ----------------------------------------------------------------------------

import pathlib

import pytest

from char import open_edge

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


def values(**changes):
    found = {name: 1.0 for name in open_edge.CASES}
    found.update(changes)
    found[open_edge.FIGURE] = max(found[name] for name in open_edge.CASES)
    return found


def log_of(found):
    return "\n".join(f"{name:<24}=  {value:.6e}" for name, value in found.items())


# ----------------------------------------------------------------- judge ---

def test_limit_holds_just_inside():
    assert open_edge.judge(values(q_lc_d0_fast_mv=49.99)) == pytest.approx(49.99)


@pytest.mark.parametrize("name", ["q_plain_d1_fast_mv", "q_lc_d0_slow_mv"])
def test_limit_fails_just_past(name):
    with pytest.raises(open_edge.OpenEdgeError, match=name):
        open_edge.judge(values(**{name: 50.01}))


@pytest.mark.parametrize("first, second", [(30.0, 20.0), (20.0, 30.0)])
def test_worst_figure_must_be_the_worst_case(first, second):
    found = values(q_plain_d1_fast_mv=first, q_lc_d1_fast_mv=second)
    assert open_edge.judge(found) == 30.0
    found[open_edge.FIGURE] = 20.0
    with pytest.raises(open_edge.OpenEdgeError, match="not the worst"):
        open_edge.judge(found)


def test_log_figures_are_read():
    found = values(q_plain_d0_fast_mv=21.03)
    assert open_edge.figures(log_of(found)) == found


def test_missing_figure_fails():
    found = values()
    del found["q_lc_d1_slow_mv"]
    with pytest.raises(open_edge.OpenEdgeError, match="not measured: q_lc_d1_slow_mv"):
        open_edge.figures(log_of(found))


def test_figure_measured_twice_fails():
    text = log_of(values()) + "\nq_pulse_mv = 2.0e+00"
    with pytest.raises(open_edge.OpenEdgeError, match="twice"):
        open_edge.figures(text)


# ------------------------------------------------------------------ deck ---

def test_deck_keeps_the_title_first(tmp_path):
    netlists = {cell: tmp_path / f"{cell}.spice" for cell in open_edge.CELLS}
    lines = open_edge.deck(netlists).splitlines()
    assert lines[0] == open_edge.DECK.read_text().splitlines()[0]
    assert lines[1] == ".lib cornerMOShv.lib mos_fs"
    assert ".temp -40" in lines and ".param vdd = 3.3" in lines


def test_latches_at_fs_and_minus_40(tmp_path):
    netlists = {}
    for cell in open_edge.CELLS:
        netlists[cell] = EXTRACTED / f"{cell}.spice"
        if not netlists[cell].is_file():
            pytest.fail(f"{netlists[cell]} is missing; make extract writes it")
    assert open_edge.run(tmp_path, netlists) < open_edge.LIMIT_MV
