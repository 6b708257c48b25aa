# ----------------------------------------------------------------------------
# test_leakage_bench.py    held latch states of the leakage bench
# ----------------------------------------------------------------------------

import dataclasses
import json
import pathlib
import re

import pytest

from char import library, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
DECK = ROOT / "signoff" / "benches" / "leakage.sp"
SWEEP = ROOT / "build" / "char" / "temperature.json"
CELLS = ("nelo_inv_1", "nelo_inv_lc_1", "nelo_nand2_1", "nelo_nand2_lc_1", "nelo_dlhq_1",
         "nelo_dlhq_lc_1")
LATCHES = {"nelo_dlhq_1": "dlhq", "nelo_dlhq_lc_1": "dlhq_lc"}


def netlists():
    paths = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; make extract writes them")
    return paths


def run(folder, temperature, text=None):
    """Printed figures of the deck at tt and the given temperature."""
    corner = dataclasses.replace(library.read_corners()["tt"], temp=float(temperature))
    path = DECK
    if text is not None:
        path = pathlib.Path(folder) / "leakage.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    _, log, _ = spice.run(folder, spice.bench_deck(path, netlists(), corner))
    found = [spice.FIGURE.match(line) for line in log.splitlines()]
    return {match.group(1).lower(): float(match.group(2)) for match in found if match}, log


def state_name(label):
    """The when condition of a deck label such as 010 (D, GATE, Q)."""
    return library.when(dict(zip(("D", "GATE", "Q"), map(int, label))))


def swept_states(temperature):
    """Per-state leakage of both latches at tt from char/temperature.py, pW."""
    if not SWEEP.is_file():
        pytest.fail(f"{SWEEP} is missing; make temperature writes it")
    record = json.loads(SWEEP.read_text())
    pair = next(pair for pair in record["pairs"] if pair["cell"] == "nelo_dlhq_lc_1")
    row = next(row for row in pair["rows"] if row["temperature"] == temperature)
    return {"nelo_dlhq_lc_1": {state: 1e12 * value for state, value in row["cell_states"].items()},
            pair["twin"]: {state: 1e12 * value for state, value in row["twin_states"].items()}}


@pytest.mark.parametrize("temperature", [-40, 85])
def test_held_states_against_their_operating_points(tmp_path, temperature):
    """Every held state within 2 % of the per-state operating point."""
    found, _ = run(tmp_path, temperature)
    expected = swept_states(temperature)
    misses = []
    for cell, prefix in LATCHES.items():
        labels = [name[len(prefix) + 1:-3] for name in found
                  if re.fullmatch(rf"{prefix}_[01]{{3}}_pw", name)]
        assert sorted(state_name(label) for label in labels) == sorted(expected[cell])
        for label in labels:
            held, point = found[f"{prefix}_{label}_pw"], expected[cell][state_name(label)]
            if abs(held / point - 1) > 0.02:
                misses.append(f"{cell} {state_name(label)} {held:.4g} against {point:.4g} pW")
    assert misses == []

    # The pair's ratio joins the rows, and ratio_max is the worst of three.
    assert found["dlhq_ratio"] == pytest.approx(found["dlhq_lc_pw"] / found["dlhq_pw"])
    assert found["ratio_max"] == pytest.approx(max(found["inv_ratio"], found["nand2_ratio"],
                                                   found["dlhq_ratio"]))
    assert found["hold_s"] == pytest.approx(5.0)


def test_lost_state_prints_no_ratio(tmp_path):
    """GATE closes before any write, so the closed states meant to hold 0 keep 1."""
    text = DECK.read_text().replace(".param tclose  = 25n", ".param tclose  = 3n")
    assert text != DECK.read_text()
    found, log = run(tmp_path, 25, text)
    assert found["state_error_mv"] > 330
    assert "ratio_max" not in found and "saving_pct_min" not in found
    assert "a held latch state was lost" in log


def test_latch_ratio_can_be_the_worst(tmp_path):
    """With the two latches swapped the latch ratio is the largest of the three."""
    text = DECK.read_text()
    swapped = re.sub(r"nelo_dlhq_(lc_)?1$", lambda match: "nelo_dlhq_1" if match.group(1)
                     else "nelo_dlhq_lc_1", text, flags=re.M)
    assert swapped != text
    found, _ = run(tmp_path, 25, swapped)
    assert found["dlhq_ratio"] > max(found["inv_ratio"], found["nand2_ratio"])
    assert found["ratio_max"] == pytest.approx(found["dlhq_ratio"])
