# ----------------------------------------------------------------------------
# test_sizing_choose.py    Y choice and Iso-LCT search of the sizing study
# ----------------------------------------------------------------------------

import pytest

from study.sizing import choose


TEMPERATURES = (-40, 0, 25, 55, 85, 105, 125)


def record(delays, leakage, corner="tt", sweep=None):
    """A study record from (pin, input edge, output edge, delay) tuples.

    sweep maps tt temperatures to mean leakage, the 25 C value elsewhere.
    """
    arcs = [{"pin": pin, "input_edge": edge_in, "edge": edge_out, "delay": delay}
            for pin, edge_in, edge_out, delay in delays]
    sweep = sweep or {}
    points = {f"{value:g}": {"mean_leakage": sweep.get(value, leakage)}
              for value in TEMPERATURES}
    return {corner: {"arcs": arcs, "mean_leakage": leakage},
            "temperature": {"tt": points}}


def inverter(rise, fall, leakage, sweep=None):
    return record([("A", "fall", "rise", rise), ("A", "rise", "fall", fall)], leakage,
                  sweep=sweep)


TWIN = inverter(100e-12, 80e-12, 1.0e-12)


# --------------------------------------------------------------- Y choice ---

@pytest.mark.parametrize("order", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0)])
def test_y_choice_takes_the_least_product_in_both_orders(order):
    candidates = {1.0: inverter(400e-12, 200e-12, 0.5e-12),     # product 2.0e-22
                  2.0: inverter(300e-12, 150e-12, 0.6e-12),     # product 1.8e-22
                  3.0: inverter(250e-12, 140e-12, 0.9e-12)}     # product 2.25e-22
    chosen, rows = choose.choose_y({y: candidates[y] for y in order}, TWIN)
    assert chosen == 2.0
    assert [row["y"] for row in rows] == [1.0, 2.0, 3.0]


def test_y_choice_skips_a_variant_that_leaks_more_than_the_twin():
    candidates = {1.0: inverter(400e-12, 200e-12, 0.9e-12),
                  4.0: inverter(110e-12, 90e-12, 1.01e-12)}
    chosen, rows = choose.choose_y(candidates, TWIN)
    assert chosen == 1.0
    assert [row["below_twin"] for row in rows] == [True, False]
    assert [row["in_range"] for row in rows] == [True, False]


def test_y_that_saves_at_25_c_but_not_at_85_c_is_refused():
    """Y = 3 has the least product at 25 C but leaks 1 % above the twin at 85 C."""
    candidates = {1.0: inverter(400e-12, 200e-12, 0.6e-12, {85: 0.95e-12}),
                  3.0: inverter(250e-12, 140e-12, 0.6e-12, {85: 1.01e-12})}
    chosen, rows = choose.choose_y(candidates, TWIN)
    assert chosen == 1.0
    assert rows[1]["below_twin"] and not rows[1]["in_range"]
    assert rows[1]["worst_ratio"] == pytest.approx(1.01)


def test_y_that_loses_only_above_85_c_counts():
    candidates = {3.0: inverter(250e-12, 140e-12, 0.6e-12, {105: 1.5e-12, 125: 2e-12})}
    assert choose.choose_y(candidates, TWIN)[0] == 3.0


def test_y_that_loses_at_minus_40_c_is_refused():
    candidates = {3.0: inverter(250e-12, 140e-12, 0.6e-12, {-40: 1.001e-12})}
    assert choose.choose_y(candidates, TWIN)[0] is None


def test_y_choice_without_a_saving_keeps_none():
    chosen, rows = choose.choose_y({1.0: inverter(400e-12, 200e-12, 1.2e-12)}, TWIN)
    assert chosen is None
    assert rows[0]["worst_ratio"] == pytest.approx(1.2)


def test_record_without_a_temperature_fails():
    broken = inverter(400e-12, 200e-12, 0.5e-12)
    del broken["temperature"]["tt"]["85"]
    with pytest.raises(choose.ChooseError, match="85 C"):
        choose.choose_y({1.0: broken}, TWIN)


def test_record_with_a_failed_operating_point_fails():
    broken = inverter(400e-12, 200e-12, 0.5e-12)
    broken["temperature"]["tt"]["55"]["mean_leakage"] = None
    with pytest.raises(choose.ChooseError, match="55 C"):
        choose.choose_y({1.0: broken}, TWIN)


# ----------------------------------------------------------- edge ratios ---

def test_edge_ratios_take_the_worst_pin():
    twin = record([("A", "rise", "fall", 100e-12), ("B", "rise", "fall", 100e-12),
                   ("A", "fall", "rise", 100e-12), ("B", "fall", "rise", 100e-12)], 1e-12)
    cell = record([("A", "rise", "fall", 103e-12), ("B", "rise", "fall", 108e-12),
                   ("A", "fall", "rise", 99e-12), ("B", "fall", "rise", 97e-12)], 1e-12)
    assert choose.edge_ratios(cell, twin) == pytest.approx({"fall": 1.08, "rise": 0.99})


@pytest.mark.parametrize("slow, kept", [(1.029, True), (1.031, False)])
def test_target_just_past_three_percent(slow, kept):
    cell = inverter(100e-12 * slow, 80e-12, 1e-12)
    assert choose.meets(choose.edge_ratios(cell, TWIN)) is kept


@pytest.mark.parametrize("slow, kept", [(1.049, True), (1.051, False)])
def test_limit_just_past_five_percent(slow, kept):
    cell = inverter(100e-12 * slow, 80e-12, 1e-12)
    assert choose.meets(choose.edge_ratios(cell, TWIN), choose.ISO_LIMIT) is kept


def test_record_with_one_edge_fails():
    cell = record([("A", "rise", "fall", 90e-12)], 1e-12)
    with pytest.raises(choose.ChooseError, match="not both"):
        choose.edge_ratios(cell, TWIN)


def test_record_without_the_twin_arc_fails():
    cell = record([("B", "rise", "fall", 90e-12), ("B", "fall", "rise", 90e-12)], 1e-12)
    with pytest.raises(choose.ChooseError, match="the twin has no arc"):
        choose.edge_ratios(cell, TWIN)


# -------------------------------------------------------------- searches ---

def test_smallest_factor_meets_the_limit_on_the_grid():
    calls = []

    def ratio(factor):
        calls.append(factor)
        return 2.2 / factor            # meets 1.03 from 2.1359 up

    factor, value = choose.smallest_factor(ratio)
    assert factor == pytest.approx(2.15)
    assert value <= choose.ISO_TARGET
    assert len(calls) <= 2 + choose.SEARCH_RUNS


def test_smallest_factor_returns_none_when_out_of_reach():
    assert choose.smallest_factor(lambda factor: 20.0 / factor) is None


def test_smallest_factor_keeps_one_when_it_meets():
    assert choose.smallest_factor(lambda factor: 1.0 / factor) == (1.0, 1.0)


def model(pull_up, pull_down, lct):
    """Delays that fall with each factor and leakage that grows with them."""
    rise = 300e-12 / (0.6 * pull_up + 0.4 * lct)
    fall = 160e-12 / (0.6 * pull_down + 0.4 * lct)
    return inverter(rise, fall, 0.3e-12 * (pull_up + pull_down + lct))


@pytest.mark.parametrize("lct_factors", [(1.0, 2.0, 4.0), (4.0, 2.0, 1.0)])
def test_iso_search_keeps_the_least_leakage_in_both_orders(lct_factors):
    best, tried = choose.iso_search(model, TWIN, lct_factors)
    assert choose.meets(best["ratios"])
    leakages = [row["leakage"] for row in tried if row["result"] == "met"]
    assert best["leakage"] == min(leakages)
    assert len(leakages) == 3


def test_iso_search_refuses_a_candidate_just_slow():
    """A variant 3.1 % slow is refused, one 2.9 % slow is kept."""
    def stepped(pull_up, pull_down, lct):
        rise = 103.1e-12 if pull_up < 2.0 else 102.9e-12
        return inverter(rise, 80e-12, 0.1e-12 * pull_up)
    best, _ = choose.iso_search(stepped, TWIN, (1.0,))
    assert best["pull_up"] >= 2.0
    assert best["ratios"]["rise"] == pytest.approx(1.029)


def test_iso_search_without_any_solution_fails():
    def hopeless(pull_up, pull_down, lct):
        return inverter(1e-9, 1e-9, 1e-12)
    with pytest.raises(choose.ChooseError, match="no Iso-LCT factors meet the delay limit"):
        choose.iso_search(hopeless, TWIN, (1.0,))


def coupled(pull_up, pull_down, lct):
    """A larger pull-down slows the rising edge, as on the drawn inverter."""
    rise = 300e-12 * (1 + 0.05 * (pull_down - 1)) / (0.6 * pull_up + 0.4 * lct)
    fall = 160e-12 / (0.6 * pull_down + 0.4 * lct)
    return inverter(rise, fall, 0.3e-12 * (pull_up + pull_down + lct))


def test_iso_search_takes_turns_when_the_edges_interact():
    best, tried = choose.iso_search(coupled, TWIN, (3.0,))
    assert choose.meets(best["ratios"])
    assert best["pull_down"] > 1.0
    first_pull_up = choose.smallest_factor(
        lambda f: choose.edge_ratios(coupled(f, 1.0, 3.0), TWIN)["rise"])[0]
    assert best["pull_up"] > first_pull_up


def test_a_variant_that_fails_is_listed_and_the_search_goes_on():
    def fragile(pull_up, pull_down, lct):
        if lct == 1.0:
            raise RuntimeError("cannot be drawn")
        return model(pull_up, pull_down, lct)
    best, tried = choose.iso_search(fragile, TWIN, (1.0, 2.0), errors=(RuntimeError,))
    assert tried[0] == {"lct": 1.0, "result": "a variant failed: cannot be drawn"}
    assert best["lct"] == 2.0


# ------------------------------------------------------------- library Y ---

def rows(products, worst=None):
    """Y rows with a worst ratio over -40 C to 85 C, 0.9 unless given."""
    worst = worst or {}
    return [{"y": y, "product": value, "worst_ratio": worst.get(y, 0.9),
             "in_range": worst.get(y, 0.9) <= 1.0} for y, value in products.items()]


@pytest.mark.parametrize("order", [("inv", "nand2"), ("nand2", "inv")])
def test_library_y_takes_the_smaller_of_a_tie_in_both_orders(order):
    """Each cell prefers another Y by 0.4 %, inside the tie."""
    found = {"inv": rows({1.0: 1.485, 3.0: 1.1156, 4.0: 1.1195}),
             "nand2": rows({1.0: 2.117, 3.0: 1.5675, 4.0: 1.5609})}
    chosen = choose.choose_library_y({base: found[base] for base in order})
    assert chosen["y"] == 3.0 and chosen["met"]
    assert chosen["scores"][4.0] < chosen["scores"][3.0]


@pytest.mark.parametrize("order", [(0.5, 1.0, 3.0), (3.0, 1.0, 0.5)])
def test_library_y_outside_the_tie_takes_the_least_score_in_both_orders(order):
    products = {"inv": {0.5: 1.30, 1.0: 1.20, 3.0: 1.10},
                "nand2": {0.5: 1.70, 1.0: 1.60, 3.0: 1.50}}
    found = {base: rows({y: values[y] for y in order}) for base, values in products.items()}
    assert choose.choose_library_y(found)["y"] == 3.0


def test_library_y_needs_the_range_in_every_cell():
    """Y = 4 has the least product but leaks above the twin at 85 C in the NAND2."""
    found = {"inv": rows({3.0: 1.10, 4.0: 1.00}),
             "nand2": rows({3.0: 1.60, 4.0: 1.50}, worst={4.0: 1.0338})}
    chosen = choose.choose_library_y(found)
    assert chosen["y"] == 3.0 and chosen["met"]
    assert 4.0 not in chosen["scores"]


def test_library_y_just_at_the_twin_counts():
    found = {"inv": rows({1.0: 1.2, 3.0: 1.0}, worst={3.0: 1.0}),
             "nand2": rows({1.0: 1.6, 3.0: 1.5}, worst={3.0: 1.0})}
    assert choose.choose_library_y(found)["y"] == 3.0


@pytest.mark.parametrize("order", [(0.5, 1.0, 3.0), (3.0, 1.0, 0.5)])
def test_library_y_without_the_range_keeps_the_lowest_worst_ratio(order):
    worst = {"inv": {0.5: 1.02, 1.0: 1.05, 3.0: 1.20},
             "nand2": {0.5: 1.04, 1.0: 1.01, 3.0: 1.10}}
    found = {base: rows({y: 1.0 for y in order}, worst=values)
             for base, values in worst.items()}
    chosen = choose.choose_library_y(found)
    assert chosen["y"] == 0.5 and not chosen["met"]
    assert chosen["worst"] == {0.5: 1.04, 1.0: 1.05, 3.0: 1.20}


def test_library_y_without_a_common_y_fails():
    found = {"inv": rows({3.0: 1.10}), "nand2": rows({4.0: 1.60})}
    with pytest.raises(choose.ChooseError, match="no Y was measured in every base"):
        choose.choose_library_y(found)


def test_a_bracket_top_that_cannot_be_drawn_is_halved():
    def ratio(factor):
        if factor > 4.0:
            raise RuntimeError("cannot be drawn")
        return 2.2 / factor
    factor, value = choose.smallest_factor(ratio, errors=(RuntimeError,))
    assert factor == pytest.approx(2.15)
    assert value <= choose.ISO_TARGET


def test_a_bracket_that_never_draws_fails():
    def ratio(factor):
        if factor > 1.0:
            raise RuntimeError("cannot be drawn")
        return 2.0
    with pytest.raises(RuntimeError):
        choose.smallest_factor(ratio, errors=(RuntimeError,))


# ------------------------------------------------------------------ bumps ---

def slowed(pull_up, pull_down, lct):
    """A larger pull-down slows the rising edge by 3 % a step of 1."""
    rise = 200e-12 / pull_up * (1 + 0.03 * (pull_down - 1))
    fall = 160e-12 / pull_down
    return inverter(rise, fall, 0.3e-12 * (pull_up + pull_down + lct))


def test_bumps_raise_the_edge_left_over_the_target(monkeypatch):
    """One turn leaves the rising edge over the target, so the pull-up is bumped."""
    monkeypatch.setattr(choose, "ROUNDS", 1)
    first_pull_up = choose.smallest_factor(
        lambda f: choose.edge_ratios(slowed(f, 1.0, 1.0), TWIN)["rise"])[0]
    found = choose.search_lct(slowed, TWIN, 1.0, choose.ISO_TARGET)
    assert found["result"] == "met"
    assert found["pull_up"] == pytest.approx(first_pull_up + choose.FACTOR_STEP)
    assert found["ratios"]["rise"] <= choose.ISO_TARGET


def test_bumps_that_never_meet_give_up(monkeypatch):
    monkeypatch.setattr(choose, "ROUNDS", 1)
    monkeypatch.setattr(choose, "BUMPS", 0)
    found = choose.search_lct(slowed, TWIN, 1.0, choose.ISO_TARGET)
    assert found == {"lct": 1.0, "result": "no pair met both edges"}
